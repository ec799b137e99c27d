core : drawn core driven by the predriver into the load networks
* =============================================================================
*  core.spice : drawn core, saturated drive, 50 ohm load
* =============================================================================

* Drawn blocks load their extraction (make layout). signoff drops the copy
* of any block that the configuration supplies itself.
.include build/extract/pa_core.spice
.include build/extract/pa_predriver.spice
.include pa/pa_bias.spice
.include pa/pa_inductor.spice
.include pa/pa_network.spice
.include pa/pa_input.spice
.include pa/pa_top.spice

.param period    = 416.6667p
.param t_carrier = {36*period}
.param t_ramp    = {48*period}
.param ramp      = 20n

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
* The run starts parked, and en rises at once. The top gate charges more
* slowly than the divider's 2.2 ns alone, because M2 is in inversion with its
* drains at zero, and is within 1 % of its level after about 14 ns.
ven     en_s   0       pwl(0 0 100p {vdd})
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Source, 50 ohm and 30 ps edges
* -----------------------------------------------------------------------------
vsrc    src    0       pulse(0 1.2 {t_carrier} 30p 30p {period/2 - 30p} {period})
rsrc    src    in      50

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
* Both drain supplies ramp from zero once the carrier runs, as in a burst.
* A 5 ns ramp pumps the top gate and lifts M2's drain-source peak by about
* 0.2 V at fast_cold, so the ramp is the datasheet's shortest, 20 ns.
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vbot})
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vtopsrc vtop_s 0       pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vtop})
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Amplifier and load
* -----------------------------------------------------------------------------
xpa     in     en      out     vdd12   vbot   vtop   0   pa_top
rload   out    0       50

* ramp ends at cycle 96, then 30 settling cycles and 10 measured
.tran 1p 56.66667n 0 2p

.control
save all @r.xpa.rwgnd[i]
run

* inductor power, taken before vbot and vtop are renamed below
let p_lfb = (v(xpa.midn) - v(vbot)) * i(l.xpa.xnet.xlfb.l1)
let p_lft = (v(xpa.dtopn) - v(vtop)) * i(l.xpa.xnet.xlft.l1)
let p_la1 = (v(xpa.midn) - v(xpa.xnet.na)) * i(l.xpa.xnet.xla1.l1)
let p_lb1 = (v(xpa.dtopn) - v(xpa.xnet.nb)) * i(l.xpa.xnet.xlb1.l1)
let p_la2 = v(out) * i(l.xpa.xnet.xla2.l1)

let vsrc  = v(src)
let ven   = v(en)
let vin   = v(in)
let vout  = v(out)
let vgbot = v(xpa.gbot)
let vmid  = v(xpa.mid)
let vdtop = v(xpa.dtop)
let vgtop = v(xpa.gtop)
let vgnd  = v(xpa.vssc)
let vdrv  = v(xpa.drv)
let vpre  = v(xpa.drvp)
let va2   = v(xpa.xpre.a2)
let vrail = v(vdd12)
* current in the switch ground wire of pa_top
let im1   = @r.xpa.rwgnd[i]
let ibot  = -i(vbotsrc)
let itop  = -i(vtopsrc)
let idd   = -i(vddsrc)
let vbot  = v(vbot_s)
let vtop  = v(vtop_s)
let vdd   = v(vdd_s)

set wr_singlescale
set wr_vecnames
wrdata core.dat vsrc ven vin vout vgbot vmid vdtop vgtop vgnd vdrv vpre va2 vrail im1 ibot itop idd
+ vbot vtop vdd p_lfb p_lft p_la1 p_lb1 p_la2
.endc

.end
