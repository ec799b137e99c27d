threshold : sg13_lv_nmos threshold at the corner, constant current
* =============================================================================
*  threshold.spice : threshold of sg13_lv_nmos at the corner
* =============================================================================

* The threshold is taken where the drain current reaches 100 nA times W/L at
* 50 mV of drain-source voltage, with the source at the bulk and 0.3 V
* above it. The upper switches' least gate-source voltage over a cycle is
* judged against it.


vdd     vdd    0       {vdd}
rdd     vdd    0       1k
vd      d      0       0.05
vg      g      0       0
vs      s      0       0
xm      d      g       s      0      sg13_lv_nmos  w=10u  l=0.13u

.control
dc vg 0 1.2 0.001
let id = -i(vd)
* 100 nA times 10 / 0.13
meas dc vth0 find v(g) when id=7.6923e-6
echo "vth_v = $&vth0"

alter vs dc = 0.3
alter vd dc = 0.35
dc vg 0.3 1.5 0.001
let id3 = -i(vd)
meas dc vth3 find v(g) when id3=7.6923e-6
let vgs3 = vth3 - 0.3
echo "vth_body_v = $&vgs3"
.endc

.end
