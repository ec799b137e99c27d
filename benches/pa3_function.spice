function : three-device stack, drain supplies step from 50 to 100 %
* =============================================================================
*  pa3_function.spice : supply step from half to full scale
* =============================================================================

.include pa/pa3_top.spice

.param period = 416.6667p
.param t_step = {40*period}

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
* The run starts parked and en rises at once.
ven     en_s   0       pwl(0 0 100p {vdd})
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Source, 50 ohm and 30 ps edges
* -----------------------------------------------------------------------------
vsrc    src    0       pulse(0 1.2 0 30p 30p {period/2 - 30p} {period})
rsrc    src    in      50

* The input termination and the first stage's enable filter start where a
* long run leaves them, because their 4.9 and 11 ns time constants would
* otherwise still be settling in the measured cycles.
.ic v(xpa.xpre.term) = 0.6 v(xpa.xpre.enf) = {vdd}

* -----------------------------------------------------------------------------
*  Supplies, drain supplies ramp 50 to 100 % in 5 ns
* -----------------------------------------------------------------------------
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       pwl(0 {vbot/2} {t_step} {vbot/2} {t_step + 5n} {vbot})
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vmidsrc vmid_s 0       pwl(0 {vmid/2} {t_step} {vmid/2} {t_step + 5n} {vmid})
rmid    vmid_s vmid_b  0.1
lmid    vmid_b vmid    1n
vtopsrc vtop_s 0       pwl(0 {vtop/2} {t_step} {vtop/2} {t_step + 5n} {vtop})
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Amplifier and load
* -----------------------------------------------------------------------------
xpa     in     en      out     vdd12   vbot   vmid   vtop   0   pa3_top
rload   out    0       50

* 100 cycles
.tran 1p 41.66667n 0 2p

.control
run
let vsrc = v(src)
let vout = v(out)
let vbot = v(vbot_s)
let vmid = v(vmid_s)
let vtop = v(vtop_s)
set wr_singlescale
set wr_vecnames
wrdata function.dat vsrc vout vbot vmid vtop
.endc

.end
