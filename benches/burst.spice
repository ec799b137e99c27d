burst : burst sequence, en edges with the carrier running, wake from park
* =============================================================================
*  burst.spice : burst sequence and en edges, stress from rest
* =============================================================================

.include pa/pa_top.spice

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
vtopsrc vtop_s 0       pwl(0 {rest*vtop} {up*period} {rest*vtop} {up*period + ramp} {vtop}
+                          {down*period} {vtop} {down*period + ramp} {rest*vtop})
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

* Run sequence is the datasheet's burst: en, carrier, supplies up, hold,
* supplies down, carrier off, en low. Run wake parks with the carrier and
* both supplies already up, then raises en. Runs fall and toggle start
* with en high and the carrier, ramp both supplies up as in the burst, and
* after 30 settled cycles lower en for good or for 12 cycles. The envelope
* floor is read in the sequence, after the supplies are down and before the
* carrier stops.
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
*   the top gate parks up to 33 ns after en falls at cycle 90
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
* the ground wire's current is saved again after every reset
  save all @r.xpa.rwgnd[i]
  tran 1p $stop 0 2p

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
  let im1   = @r.xpa.rwgnd[i]
  let vbot  = v(vbot_s)
  let vtop  = v(vtop_s)
  wrdata burst_{$run}.dat vsrc ven vout vgbot vmid vdtop vgtop vgnd vdrv vpre va2 vrail vdd
+ vbot vtop im1
end
.endc

.end
