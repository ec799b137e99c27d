* =============================================================================
*  pa_predriver.spice : input termination and inverter taper
* =============================================================================

.subckt pa_predriver in drv vdd12 vss

* -----------------------------------------------------------------------------
*  Input termination
* -----------------------------------------------------------------------------
* The series capacitor blocks DC, so the pad rests at the source level and a
* pad at 0 V leaves the output switch off.
xrterm   in    term  vss   rppd      w=8u   l=1.28u         $ 260*1.28/8 + 70/8 = 50 ohm
xcterm   term  vss         cap_cmim  w=52u  l=52u   m=2     $ 8.1 pF, 8 ohm at 2.4 GHz

* -----------------------------------------------------------------------------
*  Inverter taper
* -----------------------------------------------------------------------------
* The first stage sees only 0.27 to 0.93 V at the pad, so its NMOS overdrive
* is fixed by the pad while its PMOS overdrive follows the rail. Its rising
* edge is therefore early at the high rail, and the duty cycle falls from the
* slow corners to fast_cold. The later stages are set so that their skew,
* which grows with the corner's delay, pulls the slow corners down by more
* than the fast ones.
xn1      a1    in    vss   vss   sg13_lv_nmos  w=39u   l=0.13u  ng=4   $ threshold lowered, centres duty between ss and ff
xp1      a1    in    vdd12 vdd12 sg13_lv_pmos  w=82u   l=0.13u  ng=9   $ Wp/Wn 2.1, fanout 0.6 into stage 2

xn2      a2    a1    vss   vss   sg13_lv_nmos  w=29u   l=0.13u  ng=3   $ fanout 6.6 into stage 3
xp2      a2    a1    vdd12 vdd12 sg13_lv_pmos  w=41u   l=0.13u  ng=5   $ Wp/Wn 1.4, late a2 rise holds the slow corners down

xn3      drv   a2    vss   vss   sg13_lv_nmos  w=210u  l=0.13u  ng=21  $ fast drv fall sets the 68 ps gbot rise at ss 85 C, extracted
xp3      drv   a2    vdd12 vdd12 sg13_lv_pmos  w=245u  l=0.13u  ng=25  $ Wp/Wn 1.2, fanout 1.8 into the last inverter

* -----------------------------------------------------------------------------
*  Rail decoupling
* -----------------------------------------------------------------------------
* The direct bank carries the carrier-rate gate charge. With the 1 nH bond
* wire it resonates near 380 MHz, and the damped bank holds that peak near
* 4 ohm with Rdamp = sqrt(1 nH / 100 pF).
xcrail   vdd12 vss         cap_cmim  w=75u  l=75u   m=12    $ 101 pF direct
xrdamp   vdd12 damp  vss   rppd      w=10u  l=0.5u  m=6     $ 20 ohm / 6 = 3.3 ohm
xcdamp   damp  vss         cap_cmim  w=75u  l=75u   m=24    $ 203 pF, twice the direct bank

.ends pa_predriver
