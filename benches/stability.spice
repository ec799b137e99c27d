stability : S-parameters 0.1 to 12 GHz at the switching threshold
* =============================================================================
*  stability.spice : two-port mu with the input at threshold
* =============================================================================

.include pa/pa_top.spice

.param vbias = 0.6

* -----------------------------------------------------------------------------
*  Ports, 50 ohm each
* -----------------------------------------------------------------------------
vport1  pin    0       dc {vbias} ac 1 portnum 1 z0 50
vtrim   pin    in      dc 0
vport2  out    0       dc 0       ac 0 portnum 2 z0 50

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       {vbot}
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vtopsrc vtop_s 0       {vtop}
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

xpa     in     out     vdd12   vbot   vtop   0   pa_top

.control

* threshold by bisection on the bottom gate
* The chain gain is near 1e4, so a plain sweep steps over the threshold and
* leaves the switch at a rail. The port takes a coarse level and vtrim a fine
* one, because echoed values carry only six digits. vtrim lowers the pad.
option reltol=1e-6 vntol=1e-9
op
let halfway = v(vdd_s)/2
set half = "$&halfway"

set low = 0
set high = 1.2
repeat 14
  let middle = ($low + $high)/2
  set level = "$&middle"
  alter vport1 dc = $level
  op
  let gate = v(xpa.gbot)
  if gate > $half
    set high = "$level"
  else
    set low = "$level"
  end
end

set low = -1e-3
set high = 1e-3
repeat 30
  let middle = ($low + $high)/2
  set trim = "$&middle"
  alter vtrim dc = $trim
  op
  let gate = v(xpa.gbot)
  if gate > $half
    set low = "$trim"
  else
    set high = "$trim"
  end
end

let offset = 1000*abs(gate - $half)
let threshold = $level - $trim
echo "vin_threshold_v = $&threshold"
echo "gbot_op_v = $&gate"
echo "gbot_offset_mv = $&offset"

sp lin 120 0.1g 12g
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
set wr_singlescale
set wr_vecnames
wrdata stability.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
.endc

.end
