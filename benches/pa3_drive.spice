drive : three-device stack, saturated drive at 2.4 GHz into 50 ohm, burst order from rest
* =============================================================================
*  pa3_drive.spice : saturated drive, steady state, 50 ohm load
* =============================================================================

.include pa/pa3_top.spice

.param period    = 416.6667p
.param t_carrier = {36*period}
.param t_ramp    = {48*period}
.param ramp      = 20n

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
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
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vbot})
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vmidsrc vmid_s 0       pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vmid})
rmid    vmid_s vmid_b  0.1
lmid    vmid_b vmid    1n
vtopsrc vtop_s 0       pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vtop})
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Amplifier and load
* -----------------------------------------------------------------------------
xpa     in     en      out     vdd12   vbot   vmid   vtop   0   pa3_top
rload   out    0       50

* ramp ends at cycle 96, then 30 settling cycles and 10 measured
.tran 1p 56.66667n 0 2p

.control
save all @r.xpa.rwgnd[i] @r.xpa.rwn1[i] @r.xpa.rwn2[i] @r.xpa.rwdtop[i]
run

* inductor power, taken before the supplies are renamed below
let p_lfb = (v(xpa.n1n) - v(vbot)) * i(l.xpa.xnet.xlfb.l1)
let p_lfm = (v(xpa.n2n) - v(vmid)) * i(l.xpa.xnet.xlfm.l1)
let p_lft = (v(xpa.dtopn) - v(vtop)) * i(l.xpa.xnet.xlft.l1)
let p_la1 = (v(xpa.n1n) - v(xpa.xnet.na)) * i(l.xpa.xnet.xla1.l1)
let p_lb1 = (v(xpa.n2n) - v(xpa.xnet.nb)) * i(l.xpa.xnet.xlb1.l1)
let p_lc1 = (v(xpa.dtopn) - v(xpa.xnet.nc)) * i(l.xpa.xnet.xlc1.l1)
let p_la2 = v(out) * i(l.xpa.xnet.xla2.l1)

let vsrc  = v(src)
let ven   = v(en)
let vin   = v(in)
let vout  = v(out)
let vgbot = v(xpa.gbot)
let vn1   = v(xpa.n1)
let vn2   = v(xpa.n2)
let vdtop = v(xpa.dtop)
let vg2   = v(xpa.g2)
let vg3   = v(xpa.g3)
let vgnd  = v(xpa.vssc)
let vdrv  = v(xpa.drv)
let vpre  = v(xpa.drvp)
let va2   = v(xpa.xpre.a2)
let vrail = v(vdd12)
let im1   = @r.xpa.rwgnd[i]
let in1   = @r.xpa.rwn1[i]
let in2   = @r.xpa.rwn2[i]
let idtop = @r.xpa.rwdtop[i]
let ibot  = -i(vbotsrc)
let imid  = -i(vmidsrc)
let itop  = -i(vtopsrc)
let idd   = -i(vddsrc)
let vbot  = v(vbot_s)
let vmid  = v(vmid_s)
let vtop  = v(vtop_s)
let vdd   = v(vdd_s)

set wr_singlescale
set wr_vecnames
wrdata drive.dat vsrc ven vin vout vgbot vn1 vn2 vdtop vg2 vg3 vgnd vdrv vpre va2 vrail
+ im1 in1 in2 idtop ibot imid itop idd vbot vmid vtop vdd
+ p_lfb p_lfm p_lft p_la1 p_lb1 p_lc1 p_la2
.endc

.end
