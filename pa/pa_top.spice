* =============================================================================
*  pa_top.spice : stacked class-E driver, blocks and wire loads
* =============================================================================

.subckt pa_top in en out vdd12 vbot vtop vss

* -----------------------------------------------------------------------------
*  Blocks
* -----------------------------------------------------------------------------
xpre    in    en    drvp   vdd12  vss                 pa_predriver
xcore   drv   gbot  mid    dtop  gtop  vdd12  vssc    pa_core
xbias   gtopb en    vdd12  vss                        pa_bias
xnet    midn  dtopn out    vbot  vtop  vss            pa_network

* -----------------------------------------------------------------------------
*  Pads and routes
* -----------------------------------------------------------------------------
* The kit's bondpad model holds no capacitance, so both pads get an estimate.
xlinks   in    drvp  drv    gtopb gtop  en     vss    pa_links
cpadout  out   vss   100f

* -----------------------------------------------------------------------------
*  Wires outside the drawn blocks
* -----------------------------------------------------------------------------
* The extractions hold each block's own wire capacitance. These are the routes
* between the blocks, estimated as 10 um wide TopMetal2 at 0.011 ohm a square.
cwmid    mid   vss   20f      $ core to Lfb and M_A, 100 um
cwdtop   dtop  vss   20f      $ core to Lft and M_B, 100 um

* Series resistance is the drawn strap's (layout scripts) plus the route's.
rwmid    mid   midn  0.065    $ strap 0.054 ohm, 10 squares of route
rwdtop   dtop  dtopn 0.202    $ strap 0.191 ohm, 10 squares
rwgnd    vssc  vss   0.047    $ strap 0.036 ohm, 10 squares

.ends pa_top

* -----------------------------------------------------------------------------
*  Input pad and the routes from the predriver and bias block
* -----------------------------------------------------------------------------
* Kept apart so that the block benches, which leave out the networks, load
* the same wiring as pa_top.

.subckt pa_links in drvp drv gtopb gtop en vss
xinput   in    drvp  drv   en    vss  pa_input
cwgtop   gtop  vss   5f       $ bias divider to the top gate, 40 um
rwgtop   gtopb gtop  5.14     $ strap from the divider's tap 5.1 ohm, 4 squares
.ends pa_links
