* =============================================================================
*  pa_input.spice : input pad, enable and the drawn predriver's output route
* =============================================================================

* Both variants load the drawn predriver through these. The last stage's
* rail and ground straps sit inside the predriver, where a capacitance-only
* extraction leaves them out, so rwdrv carries the larger of its pull-up
* path (rail 0.257 and drain 0.251 ohm) and pull-down path (0.200 and 0.266
* ohm) in series with drv.

.subckt pa_input in drvp drv en vss
cpadin   in    vss   100f     $ input pad
cwdrv    drv   vss   15f      $ predriver to last inverter, 60 um
cwen     en    vss   10f      $ enable to the first stage and the bias block, 100 um
rwdrv    drvp  drv   0.574    $ last stage 0.508 ohm, 6 squares
.ends pa_input
