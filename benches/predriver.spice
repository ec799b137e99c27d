predriver : bottom gate edges and duty cycle at 2.4 GHz
* =============================================================================
*  predriver.spice : predriver into the last inverter and M1's gate
* =============================================================================

* pad estimate and the routes of pa_top
.include pa/pa_input.spice
.include pa/pa_top.spice

.param period = 416.6667p

* -----------------------------------------------------------------------------
*  Source, 50 ohm and 30 ps edges
* -----------------------------------------------------------------------------
vsrc    src    0       pulse(0 1.2 0 30p 30p {period/2 - 30p} {period})
rsrc    src    in      50

* The input termination and the enable filter start where a long run leaves
* them, because their 4.9 and 11 ns time constants would otherwise still be
* settling in the measured cycles.
.ic v(xpre.term) = 0.6 v(xpre.enf) = {vdd}

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
ven     en_s   0       pwl(0 0 100p {vdd})
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
* The drains hang on their bond wires with no load network, so mid flies up
* to about 1.5 V when M1 opens. That keeps a Miller swing on M1's gate
* similar to the drive bench's.
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       {vbot}
rbot    vbot_s vbot_b  0.1
lbot    vbot_b mid     1n
vtopsrc vtop_s 0       {vtop}
rtop    vtop_s vtop_b  0.1
ltop    vtop_b dtop    1n

* The rail is shared as in pa_top. Zero-volt sources split its current into
* the predriver's own share and the last inverter's.
vipre   vdd12  vdd_pre  0
vicore  vdd12  vdd_core 0

* -----------------------------------------------------------------------------
*  Predriver, core and top gate bias
* -----------------------------------------------------------------------------
xpre    in     en      drvp      vdd_pre   0                 pa_predriver
xcore   drv    gbot    mid       dtop  gtop  vdd_core  0   pa_core
xbias   gtopb  en      vdd12     0                         pa_bias

xlinks  in     drvp    drv       gtopb gtop  en  0          pa_links

* 20 settling cycles, then 5 measured and one spare
.tran 1p 10.83333n 0 2p

.control
save v(gbot) v(mid) v(vdd_s) i(vddsrc) i(vipre) i(vicore)
run

let rail  = v(vdd_s)[0]
let half  = rail/2
let low   = 0.1*rail
let high  = 0.9*rail
let quart = 416.6667p/4
let start = 20*416.6667p

* first rising edge after the settling cycles
meas tran t_rise_1 when v(gbot)=$&half rise=1 td=$&start
let early = t_rise_1 - quart

* five whole cycles from that edge
meas tran t_rise_6 when v(gbot)=$&half rise=6 td=$&start
let span = t_rise_6 - t_rise_1
let cycles = span/416.6667p

* An undefined vector is an ngspice error, which voids the run.
if abs(cycles - 5) > 0.05
  echo "predriver: gbot has $&cycles cycles where 5 were expected"
  let void = no_such_vector
end

* 10-90 % edges, one name each so that a failed measure is never stale
meas tran rise_1 trig v(gbot) val=$&low rise=1 td=$&early targ v(gbot) val=$&high rise=1 td=$&early
meas tran rise_2 trig v(gbot) val=$&low rise=2 td=$&early targ v(gbot) val=$&high rise=2 td=$&early
meas tran rise_3 trig v(gbot) val=$&low rise=3 td=$&early targ v(gbot) val=$&high rise=3 td=$&early
meas tran rise_4 trig v(gbot) val=$&low rise=4 td=$&early targ v(gbot) val=$&high rise=4 td=$&early
meas tran rise_5 trig v(gbot) val=$&low rise=5 td=$&early targ v(gbot) val=$&high rise=5 td=$&early

meas tran t_fall_1 when v(gbot)=$&half fall=1 td=t_rise_1
let late = t_fall_1 - quart
meas tran fall_1 trig v(gbot) val=$&high fall=1 td=$&late targ v(gbot) val=$&low fall=1 td=$&late
meas tran fall_2 trig v(gbot) val=$&high fall=2 td=$&late targ v(gbot) val=$&low fall=2 td=$&late
meas tran fall_3 trig v(gbot) val=$&high fall=3 td=$&late targ v(gbot) val=$&low fall=3 td=$&late
meas tran fall_4 trig v(gbot) val=$&high fall=4 td=$&late targ v(gbot) val=$&low fall=4 td=$&late
meas tran fall_5 trig v(gbot) val=$&high fall=5 td=$&late targ v(gbot) val=$&low fall=5 td=$&late

* time above half the rail over the five cycles
let hightime = 0
let k = 1
while k <= 5
  meas tran up_$&k when v(gbot)=$&half rise=$&k td=$&early
  meas tran down_$&k when v(gbot)=$&half fall=$&k td=$&t_rise_1
  let hightime = hightime + down_$&k - up_$&k
  let k = k + 1
end

* supply power over the same five cycles
let prail = v(vdd_s)*(-i(vddsrc))
let ppre  = v(vdd_s)*i(vipre)
let plast = v(vdd_s)*i(vicore)
meas tran prail_avg avg prail from=$&t_rise_1 to=$&t_rise_6
meas tran ppre_avg  avg ppre  from=$&t_rise_1 to=$&t_rise_6
meas tran plast_avg avg plast from=$&t_rise_1 to=$&t_rise_6

let gbot_rise = 1e12*(rise_1 + rise_2 + rise_3 + rise_4 + rise_5)/5
let gbot_fall = 1e12*(fall_1 + fall_2 + fall_3 + fall_4 + fall_5)/5
let gbot_edge = gbot_rise
if gbot_fall > gbot_rise
  let gbot_edge = gbot_fall
end
let gbot_duty = 100*hightime/span
meas tran mid_peak max v(mid) from=$&t_rise_1 to=$&t_rise_6
let prail_mw  = 1e3*prail_avg
let ppre_mw   = 1e3*ppre_avg
let plast_mw  = 1e3*plast_avg

echo "gbot_rise_ps = $&gbot_rise"
echo "gbot_fall_ps = $&gbot_fall"
echo "gbot_edge_ps = $&gbot_edge"
echo "gbot_duty_pct = $&gbot_duty"
echo "prail_mw = $&prail_mw"
echo "ppre_mw = $&ppre_mw"
echo "plast_mw = $&plast_mw"
echo "mid_peak_v = $&mid_peak"
.endc

.end
