* =============================================================================
*  pa3_network.spice : three class-E load networks and combiner
* =============================================================================

* Design point: w0 = 2 pi 2.4 GHz, equal tuning n = 1.412, drains driven in
* phase at 1 : 2 : 3. Real loads R1 = 10 ohm at n1, R2 = 80 ohm at n2 and
* R3 = 100 ohm at dtop share the output about 0.42, 0.21 and 0.38. The upper
* switches conduct less than M1, because their gate biases are held low
* enough that the stack does not oscillate at rest, so the bottom branch
* takes the larger share. Lower upper loads oscillated with the output open
* at fast_cold on an earlier cut.

.subckt pa3_network n1 n2 dtop out vbot vmid vtop vss

* -----------------------------------------------------------------------------
*  DC feeds
* -----------------------------------------------------------------------------
xlfb   n1    vbot  pa_inductor l=0.586n             $ C1 = 4.54 pF, 0.49 nH + 0.1 nH
xlfm   n2    vmid  pa_inductor l=4.090n             $ C2 = 0.57 pF, 3.89 nH + 0.2 nH
xlft   dtop  vtop  pa_inductor l=5.063n             $ C3 = 0.45 pF, 4.86 nH + 0.2 nH

* -----------------------------------------------------------------------------
*  Class-E shunt trims
* -----------------------------------------------------------------------------
* Each node is held above its C so that the drains peak at 2.3 to 2.9 times
* their supply at 105 % (drive bench), against 3.65 times untrimmed. At dtop this holds M3's gate-drain, and at n2 the
* trim books the isolbox junctions from dtop, which take about 0.25 pF from
* n2. A larger n1 trim keeps the gate drive's feedthrough small against the
* bottom branch at low supply, where it sets the phase movement.
xctrim_n1     n1    vss  cap_cmim w=54.7u l=54.7u     $ 4.50 pF
xctrim_n2     n2    vss  cap_cmim w=18.2u l=18.2u     $ 0.50 pF
xctrim_dtop   dtop  vss  cap_cmim w=18.2u l=18.2u     $ 0.50 pF

* -----------------------------------------------------------------------------
*  M_A, bottom path (T section)
* -----------------------------------------------------------------------------
xla1   n1    na    pa_inductor l=1.0n                $ +j15 ohm at w0, the series resonator of M_A
xca2   na    vss   cap_cmim w=54.8u l=54.8u          $ 4.51 pF
xca3   na    out   cap_cmim w=37.5u l=37.5u          $ 2.12 pF

* -----------------------------------------------------------------------------
*  M_B, middle path (T section)
* -----------------------------------------------------------------------------
xlb1   n2    nb    pa_inductor l=6n
xcb2   nb    vss   cap_cmim w=17.7u l=17.7u          $ 0.47 pF
xcb3   nb    out   cap_cmim w=24.4u l=24.4u          $ 0.89 pF

* -----------------------------------------------------------------------------
*  M_C, top path (series section)
* -----------------------------------------------------------------------------
* Two series sections into one node leave no freedom for both real parts, so
* M_B is a T section like M_A and M_C alone is a series section.
xlc1   dtop  nc    pa_inductor l=6n
xcc1   nc    out   cap_cmim w=34.3u l=34.3u          $ 1.77 pF

* Joined node
xla2   out   vss   pa_inductor l=4.13n

* -----------------------------------------------------------------------------
*  Supply decoupling
* -----------------------------------------------------------------------------
* vbot
xcdec_bot   vbot      vss  cap_cmim w=74u l=75u m=6      $ 50 pF
xrdamp_bot  vbot      damp_bot  vss  rppd w=20u l=0.5u  $ 10 ohm
xcdamp_bot  damp_bot  vss  cap_cmim w=74u l=75u m=6      $ 50 pF

* vmid
xcdec_mid   vmid      vss  cap_cmim w=66u l=67u m=3      $ 20 pF
xrdamp_mid  vmid      damp_mid  vss  rppd w=30u l=0.55u $ 7 ohm
xcdamp_mid  damp_mid  vss  cap_cmim w=73u l=73u m=5      $ 40 pF

* vtop
xcdec_top   vtop      vss  cap_cmim w=66u l=67u m=3      $ 20 pF
xrdamp_top  vtop      damp_top  vss  rppd w=30u l=0.55u $ 7 ohm
xcdamp_top  damp_top  vss  cap_cmim w=73u l=73u m=5      $ 40 pF

.ends pa3_network
