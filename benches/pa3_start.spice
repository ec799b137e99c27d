start : three-device stack, carrier start with the drain supplies up
* =============================================================================
*  pa3_start.spice : carrier start with the drain supplies up
* =============================================================================

.include pa/pa3_top.spice

.param period    = 416.6667p
.param t_carrier = {36*period}

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
* en rises at once, so both upper gates are at their bias when the carrier
* starts 15 ns later.
ven     en_s   0       pwl(0 0 100p {vdd})
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Source, 50 ohm and 30 ps edges
* -----------------------------------------------------------------------------
vsrc    src    0       pulse(0 1.2 {t_carrier} 30p 30p {period/2 - 30p} {period})
rsrc    src    in      50

* -----------------------------------------------------------------------------
*  Supplies through bond wires, drain supplies up from the start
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

* -----------------------------------------------------------------------------
*  Amplifier and load
* -----------------------------------------------------------------------------
xpa     in     en      out     vdd12   vbot   vmid   vtop   0   pa3_top
rload   out    0       50

* The isolbox's junctions leave the operating point stuck at slow_cold with
* the drain supplies up, so the drains start from their supplies.
.nodeset v(xpa.n1)={vbot} v(xpa.n2)={vmid} v(xpa.dtop)={vtop}

* the peaks fall in the first ten carrier cycles
.tran 1p 31.66667n 0 2p

.control
save v(src) v(en) v(in) v(out) v(vdd12) v(vdd_s) v(vbot_s) v(vmid_s) v(vtop_s)
+ v(xpa.gbot) v(xpa.n1) v(xpa.n2) v(xpa.dtop) v(xpa.g2) v(xpa.g3) v(xpa.vssc)
+ v(xpa.drv) v(xpa.drvp) v(xpa.xpre.a2)
+ @r.xpa.rwgnd[i] @r.xpa.rwn1[i] @r.xpa.rwn2[i] @r.xpa.rwdtop[i]
+ i(vbotsrc) i(vmidsrc) i(vtopsrc) i(vddsrc)
run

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
wrdata start.dat vsrc ven vin vout vgbot vn1 vn2 vdtop vg2 vg3 vgnd vdrv vpre va2
+ vrail im1 in1 in2 idtop ibot imid itop idd vbot vmid vtop vdd
.endc

.end
