* =============================================================================
*  pa_core.spice : stacked class-E switch pair and last inverter
* =============================================================================

.subckt pa_core drv gbot mid dtop gtop vdd12 vss

* -----------------------------------------------------------------------------
*  Last inverter
* -----------------------------------------------------------------------------
XMN1  gbot  drv   vss    vss    sg13_lv_nmos  w=230u   l=0.13u  ng=23   $ 69 ps fall at ss against M1's Miller charge
XMP1  gbot  drv   vdd12  vdd12  sg13_lv_pmos  w=500u   l=0.13u  ng=50   $ 68 ps rise into 2.9 pC of gate at ss 85 C

* -----------------------------------------------------------------------------
*  Switch pair
* -----------------------------------------------------------------------------
XM1   mid   gbot  vss    vss    sg13_lv_nmos  w=1800u  l=0.13u  ng=180  $ placeholder
XM2   dtop  gtop  mid    vss    sg13_lv_nmos  w=360u   l=0.13u  ng=36   $ placeholder

* Cg from the top gate to ground sets how far gtop follows mid. The series
* rppd adds loss in the gate, because without it the loop through M2 and the
* two matches oscillates near 2.4 GHz with the output open and no drive.
XCG   gtop  gcap  cap_cmim  w=31.6u  l=31.6u                             $ 1.5 pF, follow 0.28 at tt
XRG   gcap  vss   vss       rppd     w=4u     l=0.5u                     $ 50 ohm against 44 ohm of Cg at w0

.ends pa_core
