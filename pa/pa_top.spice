* =============================================================================
*  pa_top.spice : stacked class-E driver, blocks and wire loads
* =============================================================================

.subckt pa_top in out vdd12 vbot vtop vss

* -----------------------------------------------------------------------------
*  Blocks
* -----------------------------------------------------------------------------
xpre    in    drv   vdd12  vss                        pa_predriver
xcore   drv   gbot  mid    dtop  gtop  vdd12  vssc    pa_core
xbias   gtop  vdd12 vss                               pa_bias
xnet    midn  dtopn out    vbot  vtop  vss            pa_network

* -----------------------------------------------------------------------------
*  Pads
* -----------------------------------------------------------------------------
* The kit's bondpad model holds no capacitance, so both pads get an estimate.
cpadin   in    vss   100f
cpadout  out   vss   100f

* -----------------------------------------------------------------------------
*  Core wire loads (estimates, dropped once the core is extracted)
* -----------------------------------------------------------------------------
cwdrv    drv   vss   15f      $ predriver to last inverter, 60 um
cwgbot   gbot  vss   30f      $ gate bus along 180 fingers
cwgtop   gtop  vss   15f      $ gate bus along 36 fingers
cwmid    mid   vss   50f      $ strap between the switches and route out
cwdtop   dtop  vss   40f      $ top drain bus and route out
rwmid    mid   midn  0.05     $ two squares of thick top metal
rwdtop   dtop  dtopn 0.05     $ two squares of thick top metal
rwgnd    vssc  vss   0.05     $ switch source bus to the ground pad

.ends pa_top
