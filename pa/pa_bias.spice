* =============================================================================
*  pa_bias.spice : top gate bias divider with delayed park gating
* =============================================================================

.subckt pa_bias gtop en vdd12 vss

* -----------------------------------------------------------------------------
*  Park delay
* -----------------------------------------------------------------------------
* The top gate must stay at its bias until the drains are quiet. After en
* falls, the enable filter halves the output within 8 to 11 ns, and it is
* under 1 % of its settled level 10 to 22 ns after the edge (13 ns at tt,
* 22 ns at fast_cold). dly then charges through xrdly, and the top gate is
* parked 22 to 33 ns after en falls over the corners (27 ns at tt), at
* fast_cold 0.8 ns before the output's last 1 % has died. The delay uses the same rppd and cap_cmim as the
* enable filter, so both move together with the passive corners. en high
* resets dly in under 1 ns, so a short en low leaves the top gate up.
xpdly    chg   en    vdd12 vdd12 sg13_lv_pmos  w=2u    l=0.13u        $ 1 kohm, 3 % of xrdly
xrdly    chg   dly   vss   rppd  w=1u  l=122.8u  $ 260*122.8 + 70 = 32 kohm, 32 ns with xcdly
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
xrtop    head  tap   vss   rppd  w=2u  l=13.62u  $ 260*13.62/2 + 70/2 = 1.8 kohm
xrbot1   tap   bot1  vss   rppd  w=2u  l=13.62u  $ 1.8 kohm
xrbot2   bot1  bot2  vss   rppd  w=2u  l=13.62u  $ 1.8 kohm
xrbot3   bot2  vss   vss   rppd  w=2u  l=13.62u  $ 1.8 kohm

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
