amlin : three-device stack, output against drain supply scale at 2.4 GHz
* =============================================================================
*  pa3_amlin.spice : drive at 25, 50, 75 and 100 % of all three drain supplies
* =============================================================================

.include pa/pa3_top.spice

.param period = 416.6667p
.param scale  = 1

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
* The run starts parked and en rises at once, so both upper gates charge from
* their tracking biases early in the run, well ahead of the measured cycles
* (12.5 to 16.7 ns).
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
*  Supplies through bond wires
* -----------------------------------------------------------------------------
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       {vbot*scale}
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vmidsrc vmid_s 0       {vmid*scale}
rmid    vmid_s vmid_b  0.1
lmid    vmid_b vmid    1n
vtopsrc vtop_s 0       {vtop*scale}
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Amplifier and load
* -----------------------------------------------------------------------------
xpa     in     en      out     vdd12   vbot   vmid   vtop   0   pa3_top
rload   out    0       50

.control
set wr_singlescale
set wr_vecnames

foreach percent 25 50 75 100
  let fraction = $percent/100
  alterparam scale = $&fraction
  reset
  tran 1p 16.66667n 0 2p
  let vsrc = v(src)
  let vout = v(out)
  let vn1  = v(xpa.n1)
  let vn2  = v(xpa.n2)
  let vg2  = v(xpa.g2)
  let vg3  = v(xpa.g3)
  let ibot = -i(vbotsrc)
  let imid = -i(vmidsrc)
  let itop = -i(vtopsrc)
  let vbot = v(vbot_s)
  let vmid = v(vmid_s)
  let vtop = v(vtop_s)
  wrdata amlin_{$percent}.dat vsrc vout vn1 vn2 vg2 vg3 ibot imid itop vbot vmid vtop
end
.endc

.end
