* =============================================================================
*  pa_predriver.spice : input termination and inverter taper
* =============================================================================

.subckt pa_predriver in en drv vdd12 vss

* -----------------------------------------------------------------------------
*  Input termination
* -----------------------------------------------------------------------------
* The series capacitor blocks DC, so the pad rests at the source level and a
* pad at 0 V leaves the output switch off. The capacitor is also the soft
* start for a carrier that begins with the drain supplies up. While it
* charges (4.9 ns with the source's 50 ohm) the pad swings about a threshold
* that moves to its settled place, so the first gate pulses are short and the
* networks ring up gently. With the 8 pF first cut the carrier start peaked
* at 1.44 V on M2 at fast_cold and 105 %.
xrterm   in    term  vss   rppd      w=8u   l=1.28u         $ 260*1.28/8 + 70/8 = 50 ohm
xcterm   term  vss         cap_cmim  w=52u  l=52u   m=12    $ 49 pF, 1.4 ohm at 2.4 GHz, M2 peaks at 1.28 V at carrier start

* -----------------------------------------------------------------------------
*  Inverter taper
* -----------------------------------------------------------------------------
* The first stage sees only 0.27 to 0.93 V at the pad, so its NMOS overdrive
* is fixed by the pad while its PMOS overdrive follows the rail. Its rising
* edge is therefore early at the high rail, and the duty cycle falls from the
* slow corners to fast_cold. The later stages are set so that their skew,
* which grows with the corner's delay, pulls the slow corners down by more
* than the fast ones.

* Enable filter
* en reaches the first stage through an R-C of about 11 ns. When en rises
* with the carrier already running, the stack's pull-down then grows over a
* few cycles instead of at once, and the rail's ring from the predriver's
* current step does not add to drv's overshoot.
xrenf    en    enf   vss   rppd      w=1u   l=19u           $ 260*19 + 70 = 5 kohm
xcenf    enf   vss         cap_cmim  w=36.5u  l=36.5u       $ 2 pF, with the en gates 11 ns

* First stage, NAND of pad and en
* With en low a1 is held at the rail whatever the pad does, so drv rests high
* and the last inverter holds M1 off. The en device sits at the bottom of the
* stack, because it is static and its width only adds source degeneration.
xn1      a1    in    st1   vss   sg13_lv_nmos  w=50u   l=0.13u  ng=5   $ offsets the en device's degeneration, duty up at ss
xn1en    st1   enf   vss   vss   sg13_lv_nmos  w=120u  l=0.13u  ng=12  $ 2.4x the pad device, keeps the stack near one device
xp1      a1    in    vdd12 vdd12 sg13_lv_pmos  w=82u   l=0.13u  ng=9   $ Wp/Wn 1.6, fanout 0.55 into stage 2
xp1en    a1    enf   vdd12 vdd12 sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ holds a1 in park, static

* Second stage
xn2      a2    a1    vss   vss   sg13_lv_nmos  w=29u   l=0.13u  ng=3   $ fanout 6.9 into stage 3
xp2      a2    a1    vdd12 vdd12 sg13_lv_pmos  w=41u   l=0.13u  ng=5   $ Wp/Wn 1.4, late a2 rise holds the slow corners down

* Last stage
* drv is kicked about 30 mV above the rail at fast_cold as a2 starts to rise,
* because the last stage's gate capacitance couples a2 into drv while xp3
* weakens and before xn3 conducts. A wider xp3 lowers the kick only by
* loading a2, which slows the gbot rise at ss, so the margin on the last
* inverter's gate to drain comes from the rail decoupling below.
xn3      drv   a2    vss   vss   sg13_lv_nmos  w=240u  l=0.13u  ng=24  $ early drv fall lifts fast_cold's duty most, 67 ps gbot rise at ss 85 C
xp3      drv   a2    vdd12 vdd12 sg13_lv_pmos  w=245u  l=0.13u  ng=25  $ Wp/Wn 1.0, fanout 1.7 into the last inverter

* -----------------------------------------------------------------------------
*  Rail decoupling
* -----------------------------------------------------------------------------
* The direct bank carries the carrier-rate gate charge. Its ripple peaks just
* before gbot rises, when drv is kicked above the rail, so the bank is set by
* the last inverter's gate to drain stress rather than by the ripple alone.
* With the 1 nH bond wire the rail peaks near 220 MHz, and the damped bank
* holds that peak near 2.3 ohm with Rdamp = sqrt(1 nH / 300 pF).
*
* Both banks are thick-oxide NMOS, gate on the rail and channel on ground.
* The SG13G2 Layout Rules (section 6.11, MIM.gR) recommend at most
* 174800 um^2 of MIM on a chip, and the load networks and the input
* termination already take 150000 um^2 of it. A thin-oxide bank would leak
* about 46 uA through its gate at tt against the 5 uA park row, while the
* thick oxide holds 4.4 fF/um^2 with no gate current in the kit's model. The
* units are single fingers in m so that the model's per-device series
* resistance divides as it does in the extraction.
xcrail   vss   vdd12 vss   vss   sg13_hv_nmos  w=10u  l=2u  m=3408   $ 89.2 fF each at tt 1.2 V, 304 pF direct, l short for the carrier
xrdamp   vdd12 damp  vss   rppd      w=10u  l=0.5u  m=11               $ 20 ohm / 11 = 1.8 ohm
xcdamp   vss   damp  vss   vss   sg13_hv_nmos  w=10u  l=4u  m=3527   $ 172.4 fF each, 608 pF, twice the direct bank

.ends pa_predriver
