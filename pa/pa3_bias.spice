* =============================================================================
*  pa3_bias.spice : tracking biases of both upper gates, park gating
* =============================================================================

.subckt pa3_bias g2 g3 en vbot vmid vdd12 vss

* -----------------------------------------------------------------------------
*  Park delay
* -----------------------------------------------------------------------------
* As in the pair, both gates stay at their bias until the drains have rung
* down after en falls, and en rising releases them at once.
xpdly    chg   en    vdd12 vdd12 sg13_lv_pmos  w=2u    l=0.13u        $ 1 kohm, 3 % of xrdly
xrdly1   chg   dly1  vss   rppd  w=1u  l=24.34u  $ 32 kohm in five, 32 ns with xcdly
xrdly2   dly1  dly2  vss   rppd  w=1u  l=24.34u  $ 6.3 kohm each
xrdly3   dly2  dly3  vss   rppd  w=1u  l=24.34u
xrdly4   dly3  dly4  vss   rppd  w=1u  l=24.34u
xrdly5   dly4  dly   vss   rppd  w=1u  l=24.34u
xcdly    dly   vdd12       cap_cmim  w=25.8u  l=25.8u               $ 1.0 pF, to the rail

* xndly also sets the length of the wake kick below, so it is a quarter of
* the pair's width.
xndly    dly   en    vss   vss   sg13_lv_nmos  w=1u    l=0.13u        $ kick of 2.2 ns at fast_cold

* Threshold inverter
xnthr    dlyb  dly   vss   vss   sg13_lv_nmos  w=1u    l=0.13u        $ minimum, its crowbar current is short
xpthr    dlyb  dly   vdd12 vdd12 sg13_lv_pmos  w=2u    l=0.13u

* park = not en and dly
xnen     park  en    vss   vss   sg13_lv_nmos  w=3u    l=0.13u        $ park falls within 0.5 ns of en
xnpk     park  dlyb  vss   vss   sg13_lv_nmos  w=1u    l=0.13u        $ holds park low through the delay, static
xpen     pmid  en    vdd12 vdd12 sg13_lv_pmos  w=8u    l=0.13u        $ series pair, twice the 4 um of one device
xppk     park  dlyb  pmid  vdd12 sg13_lv_pmos  w=8u    l=0.13u

* -----------------------------------------------------------------------------
*  Tracking bias, middle gate
* -----------------------------------------------------------------------------
* b2 is the gate-source voltage of a threshold replica standing on vbot, so
* g2 falls with the envelope and M2 turns off at low supply. The replica runs
* at a low current density, because M2 conducts at rest (en high, no drive)
* from vmid into vbot, and above about 0.55 V of rest Vgs the stack
* oscillates near 1.9 GHz with the output open at fast_cold. The replica
* current flows into vbot, which is decoupled on chip.
xphead   head  park  vdd12 vdd12 sg13_lv_pmos  w=20u   l=0.13u  ng=2   $ 15 mV drop at fast_cold
xrf2     head  b2    vss   rppd  w=1u  l=5.6u                          $ 1.5 kohm, 0.2 to 0.4 mA
xrep2    b2    b2    vbot  vss   sg13_lv_nmos  w=100u  l=0.13u  ng=10  $ 0.77 V at tt and full supply, 0.53 V at 25 %
xpd2     b2    park  vss   vss   sg13_lv_nmos  w=4u    l=0.13u         $ g2 90 to 10 % in 2.5 to 4.2 ns
xrs2     b2    g2    vss   rppd  w=2u  l=0.5u                          $ 0.1 kohm, 1 ns into Cg2
xcb2     b2    vss         cap_cmim  w=25u  l=25u                      $ 0.94 pF, keeps the carrier off the replica

* -----------------------------------------------------------------------------
*  Tracking bias, top gate
* -----------------------------------------------------------------------------
* b3 stands on vmid in the same way. Only M3 and Cg3 touch g3, because g3
* rises above the rail while M3 is off, so the pull-down sits at b3, behind
* xrs3.
xrf3     head  b3    vss   rppd  w=1u  l=5.6u                          $ 1.5 kohm
xrep3    b3    b3    vmid  vss   sg13_lv_nmos  w=80u   l=0.13u  ng=8   $ 1.07 V at tt and full supply, 0.62 V at 25 %
xpd3     b3    park  vss   vss   sg13_lv_nmos  w=4u    l=0.13u         $ g3 90 to 10 % in 2.1 to 3.6 ns, with xcb3

* The carrier ripple on g3 must not reach b3, because the replica rectifies
* it and pulls the running level about 6 % under the quiet one at
* fast_cold. xcb3 holds b3 still at the carrier, and xrs3 is as large as
* the wake allows.
xrs3     b3    g3    vss   rppd  w=2u  l=2.4u                          $ 260*1.2 + 35 = 0.35 kohm
xcb3     b3    vss         cap_cmim  w=25u  l=25u                      $ 0.94 pF, 70 ohm at the carrier

* -----------------------------------------------------------------------------
*  Wake kick
* -----------------------------------------------------------------------------
* While en is high and dly still holds its park charge, kickb is low and
* both gates are pulled towards the rail, until xndly has discharged dly.
* The replicas clamp b2 and b3 during the kick, and both settle within about
* 1 ns of its end, so g3 is up before the first drive pulse (about 6 ns
* after en). A short en low leaves dly near 0 V and gives no kick. xcdly
* returns to the rail, so dly also starts high when the rails come up with
* en high, and Cg2 is charged at power-up as at a wake.
xkn1     kickb en    kn    vss   sg13_lv_nmos  w=2u    l=0.13u         $ as xkn2, kickb falls with park
xkn2     kn    dly   vss   vss   sg13_lv_nmos  w=2u    l=0.13u         $ ends the kick as dly falls through about 0.55 V
xkp1     kickb en    vdd12 vdd12 sg13_lv_pmos  w=1u    l=0.13u         $ static
xkp2     kickb dly   vdd12 vdd12 sg13_lv_pmos  w=1u    l=0.13u         $ kickb loads only the two kick gates
xkick3   b3    kickb vdd12 vdd12 sg13_lv_pmos  w=10u   l=0.13u         $ b3 and Cg3 near their level in 1.5 ns
xkick2   b2    kickb vdd12 vdd12 sg13_lv_pmos  w=30u   l=0.13u  ng=3   $ 10 pF of Cg2 within a kick of about 2 ns

.ends pa3_bias
