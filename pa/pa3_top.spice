* =============================================================================
*  pa3_top.spice : three-device stacked driver, blocks and wire loads
* =============================================================================

.subckt pa3_top in en out vdd12 vbot vmid vtop vss

* -----------------------------------------------------------------------------
*  Blocks
* -----------------------------------------------------------------------------
xpre    in    en    drvp   vdd12  vss                           pa_predriver
xcore   drv   gbot  n1     n2     dtop  g2    g3   vdd12  vssc   pa3_core
xbias   g2    g3    en     vbot   vmid  vdd12 vss               pa3_bias
xnet    n1n   n2n   dtopn  out    vbot  vmid  vtop vss          pa3_network

* M3's isolation, p-well on n2 and deep n-well on dtop, around the 24 x 14 um
* well of its 36 fingers. signoff's LVS does not take the isolbox inside a
* drawn block, so it sits here beside the core.
xiso    n2    dtop  vss    isolbox  w=24u  l=14u

* -----------------------------------------------------------------------------
*  Pads and routes
* -----------------------------------------------------------------------------
xinput   in    drvp  drv   en    vss  pa_input
cpadout  out   vss   100f     $ output pad

* -----------------------------------------------------------------------------
*  Core wire estimates
* -----------------------------------------------------------------------------
* pa3_core is not drawn yet, so its straps are estimated here from each
* switch's own current (drive bench, fast_cold at 105 %): M1 63 mA mean and
* 151 mA peak, M2 12 mA and 36 mA, M3 5 mA and 17 mA. Metal
* widths follow the kit's 2 mA/um for Metal2 to Metal5 and 15 mA/um for
* TopMetal1 at 85 C, and the capacitance is about 0.1 fF a square um of
* strap.
cwgbot   gbot  vss   100f     $ M1's gate bus, as the pair's drawn bus
cwn1     n1    vss   60f      $ 20 um TopMetal1 band for 151 mA peak, and the route to Lfb and M_A
cwn2     n2    vss   30f      $ 20 um of Metal5 for 36 mA peak, and the route to Lfm and M_B
cwdtop   dtop  vss   30f      $ 10 um of Metal5 for 17 mA peak, and the route to Lft and M_C
cwg2     g2    vss   10f      $ bias block to the middle gate, 80 um
cwg3     g3    vss   10f      $ bias block to the top gate, 80 um

rwn1     n1    n1n   0.065    $ the pair's band, 0.054 ohm, and 10 squares of TopMetal2 route
rwn2     n2    n2n   0.10     $ strap 0.09 ohm, and 10 squares of 10 um TopMetal2 route
rwdtop   dtop  dtopn 0.20     $ the pair's 0.191 ohm strap of a 360 um switch, and 10 squares of route
rwgnd    vssc  vss   0.047    $ the pair's ground band

.ends pa3_top
