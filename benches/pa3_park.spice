park : three-device stack, supply current and stress with en low
* =============================================================================
*  pa3_park.spice : park current and stress, pad low, at the rail or driven
* =============================================================================

.include pa/pa3_top.spice

.param period  = 416.6667p
.param scale   = 1
.param at_rail = 0
.param driven  = 0
.param enable  = 0
.param pad_low = {at_rail*vdd}
.param pad_top = {at_rail*vdd + driven*1.2}

* -----------------------------------------------------------------------------
*  Enable, 1 kohm
* -----------------------------------------------------------------------------
* en stays low in park. The held case raises it with a 100 ps edge to show
* the current that a pad at the rail draws through M1.
ven     en_s   0       pwl(0 0 100p {enable*vdd})
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Source, 50 ohm and 30 ps edges
* -----------------------------------------------------------------------------
vsrc    src    0       pulse({pad_low} {pad_top} 0 30p 30p {period/2 - 30p} {period})
rsrc    src    in      50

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

* The isolbox's junctions leave the operating point stuck at slow_cold with
* the drain supplies up, so the drains start from their supplies.
.nodeset v(xpa.n1)={vbot*scale} v(xpa.n2)={vmid*scale} v(xpa.dtop)={vtop*scale}

.control
set wr_singlescale
set wr_vecnames

* Cases 0 to 5 park with the pad at 0 V, at the rail and driven, at 100 and
* 105 % of the drain supplies that the row sets. Case 6 raises en with the
* pad held at the rail.
foreach case 0 1 2 3 4 5 6
  alterparam scale = 1
  alterparam at_rail = 0
  alterparam driven = 0
  alterparam enable = 0
  set name = park_low_100
  if $case = 1
    alterparam at_rail = 1
    set name = park_rail_100
  end
  if $case = 2
    alterparam driven = 1
    set name = park_carrier_100
  end
  if $case = 3
    alterparam scale = 1.05
    set name = park_low_105
  end
  if $case = 4
    alterparam scale = 1.05
    alterparam at_rail = 1
    set name = park_rail_105
  end
  if $case = 5
    alterparam scale = 1.05
    alterparam driven = 1
    set name = park_carrier_105
  end
  if $case = 6
    alterparam at_rail = 1
    alterparam enable = 1
    set name = held_100
  end
  reset

  save v(src) v(en) v(in) v(out) v(vdd12) v(vdd_s) v(vbot_s) v(vmid_s) v(vtop_s)
+ v(xpa.gbot) v(xpa.n1) v(xpa.n2) v(xpa.dtop) v(xpa.g2) v(xpa.g3) v(xpa.vssc)
+ v(xpa.drv) v(xpa.drvp) v(xpa.xpre.a2)
+ @r.xpa.rwgnd[i] @r.xpa.rwn1[i] @r.xpa.rwn2[i] @r.xpa.rwdtop[i]
+ i(vbotsrc) i(vmidsrc) i(vtopsrc) i(vddsrc)
  tran 2p 25n 0 5p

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
  wrdata {$name}.dat vsrc ven vin vout vgbot vn1 vn2 vdtop vg2 vg3 vgnd vdrv vpre va2
+ vrail im1 in1 in2 idtop ibot imid itop idd vbot vmid vtop vdd
end
.endc

.end
