stability : three-device stack, S-parameters 0.1 to 12 GHz at the switching threshold
* =============================================================================
*  pa3_stability.spice : two-port mu with the input at threshold
* =============================================================================

.include pa/pa3_top.spice

* -----------------------------------------------------------------------------
*  Ports, 50 ohm each
* -----------------------------------------------------------------------------
vport1  in     0       dc 0 ac 1 portnum 1 z0 50
vport2  out    0       dc 0 ac 0 portnum 2 z0 50

* -----------------------------------------------------------------------------
*  Enable held high through 1 kohm
* -----------------------------------------------------------------------------
* An operating point and a small-signal sweep have no edges, so en sits at
* the rail.
ven     en_s   0       {vdd}
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  DC servo on the pad
* -----------------------------------------------------------------------------
* The four inverters latch at their threshold through the rail's bond wire,
* so no fixed pad level puts gbot near half the rail. The servo drives the
* pad's DC level until gbot sits at half the rail. Its 1 kH choke is open
* at every frequency of the sweep, so the two-port sees only the amplifier.
vhalf   half   0       {vdd/2}
vguess  guess  0       {vdd/2}
eservo  servo  guess   xpa.gbot  half  -10
lservo  servo  in      1k

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       {vbot}
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vmidsrc vmid_s 0       {vmid}
rmid    vmid_s vmid_b  0.1
lmid    vmid_b vmid    1n
vtopsrc vtop_s 0       {vtop}
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

xpa     in     en      out     vdd12   vbot   vmid   vtop   0   pa3_top

* The isolbox's junctions leave the operating point stuck at fast_cold, so
* the drains start from their supplies.
.nodeset v(xpa.n1)={vbot} v(xpa.n2)={vmid} v(xpa.dtop)={vtop}

.control
op
let gate = v(xpa.gbot)
let pad = v(in)
let offset = 1000*abs(gate - v(half))
echo "vin_threshold_v = $&pad"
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
