burst : burst sequence and wake from park at 2.4 GHz
* =============================================================================
*  burst.spice : burst sequence and wake, stress from rest
* =============================================================================

.include pa/pa_top.spice

.param period = 416.6667p
.param ramp   = 20n
.param late   = 1

* Run 1 (wake = 0) is the datasheet's burst: en, carrier, supplies up, hold,
* supplies down, carrier off, en low. Run 2 (wake = 1) parks with the
* carrier and both supplies already up, then raises en.
.param wake      = 0
.param t_en_on   = {100p + wake*60*period}
.param t_en_off  = {232*period + wake*late}
.param t_car_on  = {36*period*(1 - wake)}
.param t_car_off = {220*period + wake*late}
.param t_up      = {48*period}
.param t_down    = {148*period + wake*late}
.param rest      = {wake}

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
ven     en_s   0       pwl(0 0 {t_en_on} 0 {t_en_on + 100p} {vdd} {t_en_off} {vdd} {t_en_off + 100p} 0)
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Source, 50 ohm and 30 ps edges
* -----------------------------------------------------------------------------
* The gate opens and closes on cycle boundaries, where the square wave is
* low, so it adds no edge of its own.
vclock  clock  0       pulse(0 1.2 0 30p 30p {period/2 - 30p} {period})
bsrc    src    0       v = v(clock)*(time > {t_car_on} - 1p)*(time < {t_car_off} - 1p)
rsrc    src    in      50

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       pwl(0 {rest*vbot} {t_up} {rest*vbot} {t_up + ramp} {vbot} {t_down} {vbot} {t_down + ramp} {rest*vbot})
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vtopsrc vtop_s 0       pwl(0 {rest*vtop} {t_up} {rest*vtop} {t_up + ramp} {vtop} {t_down} {vtop} {t_down + ramp} {rest*vtop})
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

foreach mode 0 1
  if $mode = 1
    set run = wake
    alterparam wake = 1
    reset
*   en rises at cycle 60 and the last 10 of 204 cycles are the settled output
    tran 1p 85n 0 2p
  else
    set run = sequence
*   en low at cycle 232, then 24 cycles of park
    tran 1p 106.6667n 0 2p
  end
  let vsrc  = v(src)
  let ven   = v(en)
  let vout  = v(out)
  let vgbot = v(xpa.gbot)
  let vmid  = v(xpa.mid)
  let vdtop = v(xpa.dtop)
  let vgtop = v(xpa.gtop)
  let vgnd  = v(xpa.vssc)
  let vdrv  = v(xpa.drv)
  let va2   = v(xpa.xpre.a2)
  let vrail = v(vdd12)
  let vdd   = v(vdd_s)
  let vbot  = v(vbot_s)
  let vtop  = v(vtop_s)
  wrdata burst_{$run}.dat vsrc ven vout vgbot vmid vdtop vgtop vgnd vdrv va2 vrail vdd
+ vbot vtop
end
.endc

.end
