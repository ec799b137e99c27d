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
* The first stage sees only 0.27 to 0.93 V at the pad, so its PMOS has the
* least overdrive at the slow corner. It is sized wide against a light load
* to keep its edges short, because a slow first edge skews the duty cycle
* of every later stage.
xn1      a1    in    vss   vss   sg13_lv_nmos  w=27u   l=0.13u  ng=3   $ 0.21 pF input, fanout 0.4 into stage 2
xp1      a1    in    vdd12 vdd12 sg13_lv_pmos  w=100u  l=0.13u  ng=10  $ Wp/Wn 3.7 centres duty at ss and ff

xn2      a2    a1    vss   vss   sg13_lv_nmos  w=15u   l=0.13u  ng=2   $ drives 0.4 pF of stage 3
xp2      a2    a1    vdd12 vdd12 sg13_lv_pmos  w=32u   l=0.13u  ng=4   $ Wp/Wn 2.1

xn3      drv   a2    vss   vss   sg13_lv_nmos  w=75u   l=0.13u  ng=8   $ fanout 3.6 into 1.4 pF of the last inverter
xp3      drv   a2    vdd12 vdd12 sg13_lv_pmos  w=150u  l=0.13u  ng=15  $ Wp/Wn 2.0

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
