* =============================================================================
*  pa_top.spice : stacked class-E driver, blocks and wire loads
* =============================================================================

.subckt pa_top in en out vdd12 vbot vtop vss

* -----------------------------------------------------------------------------
*  Blocks
* -----------------------------------------------------------------------------
xpre    in    en    drv    vdd12  vss                 pa_predriver
xcore   drv   gbot  mid    dtop  gtop  vdd12  vssc    pa_core
xbias   gtop  en    vdd12  vss                        pa_bias
xnet    midn  dtopn out    vbot  vtop  vss            pa_network

* -----------------------------------------------------------------------------
*  Pads
* -----------------------------------------------------------------------------
* The kit's bondpad model holds no capacitance, so both pads get an estimate.
cpadin   in    vss   100f
cpadout  out   vss   100f

* -----------------------------------------------------------------------------
*  Wires outside the drawn core
* -----------------------------------------------------------------------------
* The extraction holds the core's own wire capacitance. These are the routes
* between the blocks, estimated as 10 um wide TopMetal2 at 0.011 ohm a square.
cwdrv    drv   vss   15f      $ predriver to last inverter, 60 um
cwgtop   gtop  vss   5f       $ bias divider to the top gate, 40 um
cwen     en    vss   10f      $ enable to the first stage and the divider, 100 um
cwmid    mid   vss   20f      $ core to Lfb and M_A, 100 um
cwdtop   dtop  vss   20f      $ core to Lft and M_B, 100 um

* Series resistance is the drawn strap's (layout script) plus 10 squares of
* route, 0.011 ohm.
rwmid    mid   midn  0.065    $ strap 0.054 ohm
rwdtop   dtop  dtopn 0.202    $ strap 0.191 ohm
rwgnd    vssc  vss   0.047    $ strap 0.036 ohm

.ends pa_top
