* =============================================================================
*  pa_core.spice : stacked class-E switch pair and last inverter
* =============================================================================

.subckt pa_core drv gbot mid dtop gtop vdd12 vss

* -----------------------------------------------------------------------------
*  Last inverter
* -----------------------------------------------------------------------------
XMN1  gbot  drv   vss    vss    sg13_lv_nmos  w=300u   l=0.13u  ng=30   $ 65 ps fall at ss 85 C against M1's Miller charge, extracted
XMP1  gbot  drv   vdd12  vdd12  sg13_lv_pmos  w=680u   l=0.13u  ng=68   $ 68 ps rise into 4.3 pF of gate at ss 85 C, extracted

* -----------------------------------------------------------------------------
*  Switch pair
* -----------------------------------------------------------------------------
XM1   mid   gbot  vss    vss    sg13_lv_nmos  w=2160u  l=0.13u  ng=216  $ 0.36 ohm at ss 85 C (788 ohm um), 4.3 pF of gate
XM2   dtop  gtop  mid    vss    sg13_lv_nmos  w=360u   l=0.13u  ng=36   $ 0.29 pF of drain (0.81 fF/um) inside C2 = 0.44 pF

* Cg from the top gate to ground sets how far gtop follows mid. The series
* rppd adds loss in the gate, because without it the loop through M2 and the
* two matches oscillates near 2.4 GHz with the output open and no drive.
XCG   gtop  gcap  cap_cmim  w=31.6u  l=31.6u                             $ 1.5 pF, gtop follows mid by 0.47 at ss 105 %
XRG   gcap  vss   vss       rppd     w=4u     l=0.5u                     $ 50 ohm against 44 ohm of Cg at w0

.ends pa_core
