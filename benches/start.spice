start : carrier start with both drain supplies up
* =============================================================================
*  start.spice : carrier start with the drain supplies up
* =============================================================================

.include pa/pa_top.spice

.param period    = 416.6667p
.param t_carrier = {36*period}

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
* en rises at once, and the top gate is within 1 % of its level when the
* carrier starts.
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
vtopsrc vtop_s 0       {vtop}
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Amplifier and load
* -----------------------------------------------------------------------------
xpa     in     en      out     vdd12   vbot   vtop   0   pa_top
rload   out    0       50

* the peaks fall in the first ten carrier cycles
.tran 1p 31.66667n 0 2p

.control
save all @r.xpa.rwgnd[i]
run
let vsrc  = v(src)
let ven   = v(en)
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
let vdd   = v(vdd_s)
* current in the switch ground wire of pa_top
let im1   = @r.xpa.rwgnd[i]
set wr_singlescale
set wr_vecnames
wrdata start.dat vsrc ven vout vgbot vmid vdtop vgtop vgnd vdrv vpre va2 vrail vdd im1
.endc

.end
