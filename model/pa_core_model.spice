* =============================================================================
*  pa_core_model.spice : switch model of the drawn core
* =============================================================================

* The bottom gate follows a trapezoid of the design's edge and duty cycle,
* never the predriver's waveform, so a weak predriver shows up as a model
* error. The trapezoid's 50 % points sit where the predriver puts them at tt.
.param model_period = 416.6667p
.param model_edge   = 62.5p                       $ 50 ps from 10 to 90 %
.param model_delay  = {188p - model_edge/2}       $ source mid-rise to gbot mid-rise, 173 ps

.subckt pa_core drv gbot mid dtop gtop vdd12 vss

* -----------------------------------------------------------------------------
*  Bottom gate drive
* -----------------------------------------------------------------------------
vedge   edge  vss   pulse(0 1 {model_delay} {model_edge} {model_edge}
+                         {model_period/2 - model_edge} {model_period})
bgate   gbot  vss   v = v(edge, vss) * v(vdd12, vss)
cdrv    drv   vss   {model_cdrv}                  $ last inverter's input

* -----------------------------------------------------------------------------
*  Switch pair
* -----------------------------------------------------------------------------
nm1     mid   gbot  vss   vss   pa_m1
nm2     dtop  gtop  mid   vss   pa_m2
cmid    mid   vss   {model_cmid}                  $ constant part of the node, mostly wiring
cdtop   dtop  vss   {model_cdtop}                 $ the same on the top drain
cmutual mid   dtop  {model_cmutual}               $ M2's drain-source and strap overlap
cgtop   gtop  vss   {model_cgtop}                 $ extracted wiring

* -----------------------------------------------------------------------------
*  Top gate capacitor, as drawn
* -----------------------------------------------------------------------------
XCG     gtop  gcap  cap_cmim  w=31.6u  l=31.6u
XRG     gcap  vss   vss       rppd     w=4u     l=0.5u

.ends pa_core
