amlin : output against drain supply scale at 2.4 GHz
* =============================================================================
*  amlin.spice : drive at 25, 50, 75 and 100 % of both drain supplies
* =============================================================================

.include pa/pa_top.spice

.param period = 416.6667p
.param scale  = 1

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
* The run starts parked and en rises at once. The top gate comes within 1 %
* of its level about 14 ns after en at tt, early in the measured cycles
* (12.5 to 16.7 ns), and measuring 20 cycles later moved the amlin phase by
* 0.05 deg at tt.
ven     en_s   0       pwl(0 0 100p {vdd})
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Source, 50 ohm and 30 ps edges
* -----------------------------------------------------------------------------
vsrc    src    0       pulse(0 1.2 0 30p 30p {period/2 - 30p} {period})
rsrc    src    in      50

* The input termination and the first stage's enable filter start where a
* long run leaves them, because their 4.9 and 11 ns time constants would
* otherwise still be settling in the measured cycles. Both are judged from
* rest on the drive and burst benches.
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
vtopsrc vtop_s 0       {vtop*scale}
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Amplifier and load
* -----------------------------------------------------------------------------
xpa     in     en      out     vdd12   vbot   vtop   0   pa_top
rload   out    0       50

.control
set wr_singlescale
set wr_vecnames

foreach percent 25 50 75 100
  let fraction = $percent/100
  alterparam scale = $&fraction
  reset
  tran 1p 16.66667n 0 2p
  let vsrc  = v(src)
  let vout  = v(out)
  let vmid  = v(xpa.mid)
  let vgtop = v(xpa.gtop)
  let ibot  = -i(vbotsrc)
  let itop  = -i(vtopsrc)
  let vbot  = v(vbot_s)
  let vtop  = v(vtop_s)
  wrdata amlin_{$percent}.dat vsrc vout vmid vgtop ibot itop vbot vtop
end
.endc

.end
