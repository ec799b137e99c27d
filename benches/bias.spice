bias : top gate level and settling after en rises
* =============================================================================
*  bias.spice : top gate bias into the core, wake from park
* =============================================================================

* Drawn blocks load their extraction (make layout). signoff drops the copy
* of any block that the configuration supplies itself.
.include build/extract/pa_core.spice
.include build/extract/pa_predriver.spice
.include pa/pa_bias.spice
.include pa/pa_input.spice
.include pa/pa_top.spice

.param t_step = 2n
.param t_stop = 42n

* -----------------------------------------------------------------------------
*  Source at rest through 50 ohm
* -----------------------------------------------------------------------------
* A pad at 0 V holds drv high through the predriver, so the last inverter
* keeps M1 off as it is in pa_top with no drive.
vsrc    src    0       0
rsrc    src    in      50

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
ven     en_s   0       pwl(0 0 {t_step} 0 {t_step + 100p} {vdd})
ren     en_s   en      1k

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       {vbot}
rbot    vbot_s vbot_b  0.1
lbot    vbot_b mid     1n
vtopsrc vtop_s 0       {vtop}
rtop    vtop_s vtop_b  0.1
ltop    vtop_b dtop    1n

* -----------------------------------------------------------------------------
*  Bias, core and predriver on one rail
* -----------------------------------------------------------------------------
xbias   gtopb  en      vdd12   0                        pa_bias
xcore   drv    gbot    mid     dtop  gtop  vdd12  0     pa_core
xpre    in     en      drvp    vdd12   0                pa_predriver

xlinks  in     drvp    drv       gtopb gtop  en  0          pa_links

.tran 10p {t_stop} 0 10p

.control
save v(gtop) v(vdd_s) v(gbot) v(en) v(vdd12)
run

* waveforms for the readiness figure (benches/post.py bias)
let ven   = v(en)
let vgtop = v(gtop)
let vrail = v(vdd12)
let vdd   = v(vdd_s)
set wr_singlescale
set wr_vecnames
wrdata bias.dat ven vgtop vrail vdd

let t_step = 2n
let t_stop = 42n
let rail   = v(vdd_s)[0]

* parked level and bottom gate before en rises
meas tran gtop_park max v(gtop) from=1n to=$&t_step
meas tran gbot_rest max v(gbot) from=1n to=$&t_stop

* level over the last 2 ns
let t_tail = t_stop - 2n
meas tran gtop_level avg v(gtop) from=$&t_tail to=$&t_stop

* last sample outside 1 % of the level
let band    = 0.01*gtop_level
let outside = abs(v(gtop) - gtop_level) gt band
let t_last  = vecmax(time*outside)
let settle  = 1e9*(t_last - t_step)

* An undefined vector is an ngspice error, which voids the run. A top gate
* that never left the band, or never came back inside it, has no settling
* time.
if t_last < t_step
  echo "bias: gtop stayed within 1 % of its level"
  let void = no_such_vector
end
if t_last > t_tail
  echo "bias: gtop is still outside 1 % of its level in the last 2 ns"
  let void = no_such_vector
end

let gtop_frac = gtop_level/rail
echo "gtop_v = $&gtop_level"
echo "gtop_frac = $&gtop_frac"
echo "gtop_park_v = $&gtop_park"
echo "gtop_settle_ns = $&settle"
echo "gbot_rest_v = $&gbot_rest"
.endc

.end
