quiet : three-device stack, no drive, open output, rails ramped from zero
* =============================================================================
*  pa3_quiet.spice : rest state and oscillation with no drive
* =============================================================================

.include pa/pa3_top.spice

* -----------------------------------------------------------------------------
*  Source at rest through 50 ohm
* -----------------------------------------------------------------------------
vsrc    src    0       0
rsrc    src    in      50

* -----------------------------------------------------------------------------
*  Enable, 1 kohm, ramped with the rail
* -----------------------------------------------------------------------------
ven     en_s   0       pwl(0 0 1n {vdd})
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Supplies ramped from zero in 1 ns
* -----------------------------------------------------------------------------
vddsrc  vdd_s  0       pwl(0 0 1n {vdd})
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       pwl(0 0 1n {vbot})
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vmidsrc vmid_s 0       pwl(0 0 1n {vmid})
rmid    vmid_s vmid_b  0.1
lmid    vmid_b vmid    1n
vtopsrc vtop_s 0       pwl(0 0 1n {vtop})
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Amplifier, output open
* -----------------------------------------------------------------------------
xpa     in     en      out     vdd12   vbot   vmid   vtop   0   pa3_top

* every node starts at zero, so the ramp is a real power-up
.tran 2p 40n 0 5p uic

.control
save all @r.xpa.rwgnd[i]
run
let vout  = v(out)
let vn1   = v(xpa.n1)
let vn2   = v(xpa.n2)
let vdtop = v(xpa.dtop)
let vg2   = v(xpa.g2)
let vg3   = v(xpa.g3)
let vgbot = v(xpa.gbot)
* current in the switch ground wire of pa3_top
let im1   = @r.xpa.rwgnd[i]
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
wrdata quiet.dat vout vn1 vn2 vdtop vg2 vg3 vgbot im1 ibot imid itop idd vbot vmid vtop vdd
.endc

.end
