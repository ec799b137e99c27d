burst : three-device stack, burst sequence, en edges with the carrier running, wake from park
* =============================================================================
*  pa3_burst.spice : burst sequence and en edges, stress from rest
* =============================================================================

.include pa/pa3_top.spice

.param period = 416.6667p
.param ramp   = 20n

* Event times are in carrier cycles and are set for each run below, with
* 1e9 for an event that never comes. en starts at en_start and flips at each
* of its two edges.
.param en_start  = 0
.param en_first  = 0.24
.param en_second = 232
.param car_on    = 36
.param car_off   = 220
.param rest      = 0
.param up        = 48
.param down      = 148

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
.param en_a = {en_start*vdd}
.param en_b = {(1 - en_start)*vdd}
ven     en_s   0       pwl(0 {en_a} {en_first*period} {en_a} {en_first*period + 100p} {en_b}
+                          {en_second*period} {en_b} {en_second*period + 100p} {en_a})
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Source, 50 ohm and 30 ps edges
* -----------------------------------------------------------------------------
* The gate opens and closes on cycle boundaries, where the square wave is
* low, so it adds no edge of its own.
vclock  clock  0       pulse(0 1.2 0 30p 30p {period/2 - 30p} {period})
bsrc    src    0       v = v(clock)*(time > {car_on*period - 1p})*(time < {car_off*period - 1p})
rsrc    src    in      50

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       pwl(0 {rest*vbot} {up*period} {rest*vbot} {up*period + ramp} {vbot}
+                          {down*period} {vbot} {down*period + ramp} {rest*vbot})
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vmidsrc vmid_s 0       pwl(0 {rest*vmid} {up*period} {rest*vmid} {up*period + ramp} {vmid}
+                          {down*period} {vmid} {down*period + ramp} {rest*vmid})
rmid    vmid_s vmid_b  0.1
lmid    vmid_b vmid    1n
vtopsrc vtop_s 0       pwl(0 {rest*vtop} {up*period} {rest*vtop} {up*period + ramp} {vtop}
+                          {down*period} {vtop} {down*period + ramp} {rest*vtop})
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Amplifier and load
* -----------------------------------------------------------------------------
xpa     in     en      out     vdd12   vbot   vmid   vtop   0   pa3_top
rload   out    0       50

* The isolbox's junctions leave the operating point stuck at slow_cold with
* the drain supplies up, so the drains start from their supplies.
.nodeset v(xpa.n1)={rest*vbot} v(xpa.n2)={rest*vmid} v(xpa.dtop)={rest*vtop}

.control
set wr_singlescale
set wr_vecnames

* Run sequence is the datasheet's burst: en, carrier, supplies up, hold,
* supplies down, carrier off, en low. Run wake parks with the carrier and
* all three supplies already up, then raises en. Runs fall and toggle start
* with en high and the carrier, ramp the supplies up as in the burst, and
* after 30 settled cycles lower en for good or for 12 cycles.
foreach case 0 1 2 3
  alterparam en_start = 0
  alterparam en_first = 0.24
  alterparam en_second = 232
  alterparam car_on = 36
  alterparam car_off = 220
  alterparam rest = 0
  alterparam up = 48
  alterparam down = 148
  set run = sequence
  set stop = 106.6667n
  if $case = 1
    alterparam en_first = 60.24
    alterparam en_second = 1e9
    alterparam car_on = 0
    alterparam car_off = 1e9
    alterparam rest = 1
    alterparam down = 1e9
    set run = wake
*   the last 10 of 204 cycles are the settled output
    set stop = 85n
  end
  if $case = 2
    alterparam en_start = 1
    alterparam en_first = 90
    alterparam en_second = 1e9
    alterparam car_on = 0
    alterparam car_off = 1e9
    alterparam up = 12
    alterparam down = 1e9
    set run = fall
*   both gates park up to 40 ns after en falls at cycle 90
    set stop = 80n
  end
  if $case = 3
    alterparam en_start = 1
    alterparam en_first = 90
    alterparam en_second = 102
    alterparam car_on = 0
    alterparam car_off = 1e9
    alterparam up = 12
    alterparam down = 1e9
    set run = toggle
*   48 cycles after en rises again
    set stop = 62.5n
  end
  reset

* the strap currents are saved again after every reset
  save v(src) v(en) v(in) v(out) v(vdd12) v(vdd_s) v(vbot_s) v(vmid_s) v(vtop_s)
+ v(xpa.gbot) v(xpa.n1) v(xpa.n2) v(xpa.dtop) v(xpa.g2) v(xpa.g3) v(xpa.vssc)
+ v(xpa.drv) v(xpa.drvp) v(xpa.xpre.a2)
+ @r.xpa.rwgnd[i] @r.xpa.rwn1[i] @r.xpa.rwn2[i] @r.xpa.rwdtop[i]
+ i(vbotsrc) i(vmidsrc) i(vtopsrc) i(vddsrc)
  tran 1p $stop 0 2p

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
  wrdata burst_{$run}.dat vsrc ven vin vout vgbot vn1 vn2 vdtop vg2 vg3 vgnd vdrv vpre va2
+ vrail im1 in1 in2 idtop ibot imid itop idd vbot vmid vtop vdd
end
.endc

.end
