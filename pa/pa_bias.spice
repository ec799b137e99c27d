* =============================================================================
*  pa_bias.spice : top gate bias divider with delayed park gating
* =============================================================================

.subckt pa_bias gtop en vdd12 vss

* -----------------------------------------------------------------------------
*  Park delay
* -----------------------------------------------------------------------------
* The top gate must stay at its bias until the drains are quiet. After en
* falls, the enable filter halves the output within 8 to 11 ns. dly then
* charges through xrdly, and the top gate is parked 22 to 34 ns after en
* falls over the corners (27 ns at tt, 22 ns at fast_cold), once the output
* has rung down. The delay uses the same rppd and cap_cmim as the enable
* filter, so both move together with the passive corners. en high resets
* dly in under 1 ns, so a short en low leaves the top gate up.
xpdly    chg   en    vdd12 vdd12 sg13_lv_pmos  w=2u    l=0.13u        $ 1 kohm, 3 % of xrdly
* xrdly is drawn as five series strips beside xcdly, because one 122.8 um
* strip would make the block four times the capacitor's height. The kit's
* model gives 256.9 ohm a um at 1 um (260 ohm/sq over 1.012 um) and 70 ohm
* for the two heads of a strip, so each strip is 24.34 um:
* 5*(256.9*24.34 + 70) = 31.62 kohm, one 122.8 um strip within 0.01 %.
xrdly1   chg   dly1  vss   rppd  w=1u  l=24.34u  $ 32 kohm in five, 32 ns with xcdly
xrdly2   dly1  dly2  vss   rppd  w=1u  l=24.34u  $ 6.3 kohm each
xrdly3   dly2  dly3  vss   rppd  w=1u  l=24.34u  $ 6.3 kohm
xrdly4   dly3  dly4  vss   rppd  w=1u  l=24.34u  $ 6.3 kohm
xrdly5   dly4  dly   vss   rppd  w=1u  l=24.34u  $ 6.3 kohm
xcdly    dly   vss         cap_cmim  w=25.8u  l=25.8u               $ 1.0 pF, far above the inverter's gate
xndly    dly   en    vss   vss   sg13_lv_nmos  w=4u    l=0.13u        $ dly to 10 % in 0.9 ns at ss -40 C

* Threshold inverter
* dly crosses it slowly, so it draws up to 0.3 mA for a few ns at each park.
xnthr    dlyb  dly   vss   vss   sg13_lv_nmos  w=1u    l=0.13u        $ minimum, its crowbar current is short
xpthr    dlyb  dly   vdd12 vdd12 sg13_lv_pmos  w=2u    l=0.13u

* -----------------------------------------------------------------------------
*  Park, NOR of en and the delay
* -----------------------------------------------------------------------------
* en rising pulls park low through xnen alone, so the divider comes up at
* once and the rising path has no delay of its own.
xnen     park  en    vss   vss   sg13_lv_nmos  w=3u    l=0.13u        $ 0.2 pF of gates, gtop up no later than with a 2 um inverter
xnpk     park  dlyb  vss   vss   sg13_lv_nmos  w=1u    l=0.13u        $ holds park low through the delay, static
xpen     pmid  en    vdd12 vdd12 sg13_lv_pmos  w=8u    l=0.13u        $ series pair, twice the 4 um of one device
xppk     park  dlyb  pmid  vdd12 sg13_lv_pmos  w=8u    l=0.13u

* -----------------------------------------------------------------------------
*  Divider, four equal units
* -----------------------------------------------------------------------------
* Equal units set the ratio at exactly 0.75 of the rail, whatever the sheet
* and head resistance at the corner. The header opens the divider in park,
* and its on-resistance is in series with the whole divider, so it lowers
* gtop by 0.75 of its own drop.
xphead   head  park  vdd12 vdd12 sg13_lv_pmos  w=160u  l=0.13u  ng=16  $ 17 ohm at ss 85 C, gtop 2 mV low

* Each unit is two series halves, drawn mirror-wise about the centre of one
* row (dummy, B1 B2 B3 T T B3 B2 B1, dummy), so a linear gradient of sheet
* resistance along the row moves every unit alike. At 2 um the kit's model
* gives 129.2 ohm a um (260 ohm/sq over 2.012 um) and 35 ohm for the two
* heads of a strip. A half is 6.675 um, so that the extra pair of heads
* leaves the unit's value: 2*(129.2*6.675 + 35) = 1795.2 ohm, against
* 129.2*13.62 + 35 = 1795.1 ohm for one 13.62 um strip. The dummies at both
* ends of the row are shorted to vss.
xrtopa   head  topm  vss   rppd  w=2u  l=6.675u  $ 1.8 kohm a unit, 0.9 kohm a half
xrtopb   topm  tap   vss   rppd  w=2u  l=6.675u  $ 0.9 kohm
xrbot1a  tap   bot1m vss   rppd  w=2u  l=6.675u  $ 0.9 kohm
xrbot1b  bot1m bot1  vss   rppd  w=2u  l=6.675u  $ 0.9 kohm
xrbot2a  bot1  bot2m vss   rppd  w=2u  l=6.675u  $ 0.9 kohm
xrbot2b  bot2m bot2  vss   rppd  w=2u  l=6.675u  $ 0.9 kohm
xrbot3a  bot2  bot3m vss   rppd  w=2u  l=6.675u  $ 0.9 kohm
xrbot3b  bot3m vss   vss   rppd  w=2u  l=6.675u  $ 0.9 kohm

* -----------------------------------------------------------------------------
*  Series resistor to the gate
* -----------------------------------------------------------------------------
* The Thevenin resistance at gtop is 1.8k || 5.4k + 100 = 1.45 kohm, which
* with Cg of 1.5 pF gives a 2.2 ns time constant. Halving the divider power
* to 0.1 mW would double it to about 4 ns, so the divider takes 0.2 mW at
* 1.2 V instead and the gate settles in about 30 carrier cycles.
xrseries tap   gtop  vss   rppd  w=2u  l=0.5u    $ 260*0.5/2 + 70/2 = 100 ohm

* -----------------------------------------------------------------------------
*  Park pull-down
* -----------------------------------------------------------------------------
xnpull   gtop  park  vss   vss   sg13_lv_nmos  w=4u    l=0.13u        $ gtop 90 to 10 % in 1.0 ns at tt, 1.4 ns at ss 85 C

.ends pa_bias
