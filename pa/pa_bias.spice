* =============================================================================
*  pa_bias.spice : top gate bias divider
* =============================================================================

.subckt pa_bias gtop vdd12 vss

* -----------------------------------------------------------------------------
*  Divider, four equal units
* -----------------------------------------------------------------------------
* Equal units set the ratio at exactly 0.75 of the rail, whatever the sheet
* and head resistance at the corner.
xrtop    vdd12 tap   vss   rppd  w=2u  l=13.62u  $ 260*13.62/2 + 70/2 = 1.8 kohm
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

.ends pa_bias
