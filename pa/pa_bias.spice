* =============================================================================
*  pa_bias.spice : top gate bias divider with park gating
* =============================================================================

.subckt pa_bias gtop en vdd12 vss

* -----------------------------------------------------------------------------
*  Enable
* -----------------------------------------------------------------------------
xnen     enb   en    vss   vss   sg13_lv_nmos  w=2u    l=0.13u        $ header and pull-down gates, 0.2 pF
xpen     enb   en    vdd12 vdd12 sg13_lv_pmos  w=4u    l=0.13u

* -----------------------------------------------------------------------------
*  Divider, four equal units
* -----------------------------------------------------------------------------
* Equal units set the ratio at exactly 0.75 of the rail, whatever the sheet
* and head resistance at the corner. The header opens the divider in park,
* and its on-resistance is in series with the whole divider, so it lowers
* gtop by 0.75 of its own drop.
xphead   head  enb   vdd12 vdd12 sg13_lv_pmos  w=160u  l=0.13u  ng=16  $ 17 ohm at ss 85 C, gtop 2 mV low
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
xnpull   gtop  enb   vss   vss   sg13_lv_nmos  w=4u    l=0.13u        $ gtop to 10 % in 1.9 ns at tt, 2.6 ns at ss 85 C

.ends pa_bias
