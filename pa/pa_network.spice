* =============================================================================
*  pa_network.spice : class-E load networks, combiner and supply decoupling
* =============================================================================

* -----------------------------------------------------------------------------
*  Load networks and combiner
* -----------------------------------------------------------------------------
* Design point: w0 = 2 pi 2.4 GHz, equal tuning n = 1.412 with real loads
* R1 = 8.8 ohm at mid and R2 = 70 ohm at dtop, driven in phase with the top
* fundamental twice the bottom one. The bottom path carries about 67 % of the
* output, so the 50 ohm load splits near 75 ohm (bottom) and 149 ohm (top).
* The pad capacitance (0.1 pF, placed one level up) is part of the match.
* The loads are set for 8.6 dBm at slow_hot_bcs with 95 % supplies, which
* leaves 0.1 dB above 8.5 dBm for the drawn core, and for an amlin phase
* spread under 18 degrees at slow_cold. A lower load raises the output power
* and lowers the phase spread, but more than half of the drain power that it
* adds is lost in the switches, so each step down costs drain efficiency and
* raises M1's current. R2 is held near 8 R1 rather than 9.4 R1, because the
* top drain's phase moves less with the supplies than mid's, so a larger top
* share lowers the spread (by 0.4 degrees at slow_cold from 82 to 70 ohm).

.subckt pa_network mid dtop out vbot vtop vss

* DC feeds
* Each feed is raised by the reactance that its supply decoupling and bond wire
* show at the carrier, so that the drain sees the class-E feed inductance with
* the supply in place.
xlfb   mid   vbot  pa_inductor l=0.527n             $ 1/((1.412 w0)^2 C1) = 0.427 nH, C1 = 5.16 pF, + 0.10 nH
xlft   dtop  vtop  pa_inductor l=3.599n             $ 1/((1.412 w0)^2 C2) = 3.40 nH, C2 = 0.65 pF, + 0.2 nH

* Class-E shunt trims
* Each node is held at 1.35 (mid) and 1.36 (dtop) times C1 and C2 with the
* switches' own drain capacitance, and the drains peak near 2.5 times their
* supply instead of 3.65 times. M1's gate swing feeds through to mid at a
* level that does not follow the supplies, and the extra mid capacitance
* keeps that share down at low supply, where it sets the amlin phase spread.
* A larger mid trim gains a little drain efficiency at tt but costs output
* power at slow_hot_bcs and slows the bottom gate. A smaller top trim brings
* M2's turn-on voltage down but costs drain efficiency, and so does a larger
* one.
xctrim_mid   mid   vss  cap_cmim w=56.80u l=56.80u   $ 4.85 pF, node near 7.0 pF with M1 and M2
xctrim_dtop  dtop  vss  cap_cmim w=19.65u l=19.65u   $ 0.58 pF, node near 0.88 pF with M2

* M_A, bottom path (T section)
* The series inductor doubles as the series resonator, so the branch is
* inductive at the harmonics. The shunt C and the series C raise the 8.8 ohm
* drain load to about 75 ohm and give M_A the same insertion phase as M_B.
xla1   mid   na    pa_inductor l=1.27n               $ +j19.2 ohm at w0
xca2   na    vss   cap_cmim w=46.46u l=46.46u        $ 3.25 pF, step-up shunt
xca3   na    out   cap_cmim w=43.43u l=43.43u        $ 2.84 pF, phase lead and DC block

* M_B, top path (series section)
xlb1   dtop  nb    pa_inductor l=6n                  $ merged resonator, +j90.5 ohm at w0
xcb1   nb    out   cap_cmim w=46.80u l=46.80u        $ 3.29 pF, net +j70 ohm with xlb1

* Joined node
* The shunt inductor takes up what is left of the reactance at out. It is
* nearly open (+j475 ohm) and burns under 1 % of the output.
xla2   out   vss   pa_inductor l=31.49n              $ -1/(w0 L) = -(B_A + B_B + B_pad)

* The match values solve Z_A = 8.8 ohm and Z_B = 70 ohm at the carrier with
* both drains driven in phase, and xla1 is set for an xla2 near 30 nH.
* xlb1 is small, so M_B's series capacitor is large and M_B loses little.
* With every cap_cmim at +-10 % this moves M_A's real part by only +6 and
* -7 %, against +20 and -14 % for M_B.
* M_A carries two thirds of the output and slow_hot_bcs has bcs capacitors,
* so this gave 0.12 dB more at slow_hot_bcs and 0.7 degrees less amlin phase
* spread at slow_cold than the 12 nH that balances the two spreads. In the
* drive runs the top drain lags mid by 8 to 19 degrees. On the 6.5 and 67 ohm
* loads of an earlier cut, a match solved for that lag left the lag in place
* and gave 0.15 dB less at slow_hot_bcs, so the drains are taken in phase.

* -----------------------------------------------------------------------------
*  Supply decoupling
* -----------------------------------------------------------------------------
* Each supply arrives through about 1 nH of bond wire. The plain cap carries
* the carrier current of the feed inductor, and the rppd-C branch damps the
* bond-wire resonance to a peak near 10 ohm. The bottom damping resistor is
* set at twice sqrt(L/C), which halves the carrier current it burns.

* vbot
xcdec_bot   vbot      vss  cap_cmim w=74u l=75u m=6      $ 50 pF, -j1.3 ohm at w0 against +j8.0 for xlfb
xrdamp_bot  vbot      damp_bot  vss  rppd w=20u l=0.5u  $ 10 ohm, 2.2 sqrt(1 nH / 50 pF)
xcdamp_bot  damp_bot  vss  cap_cmim w=74u l=75u m=6      $ 50 pF, damping branch

* vtop
xcdec_top   vtop      vss  cap_cmim w=66u l=67u m=3      $ 20 pF, -j3.3 ohm at w0 against +j54 for xlft
xrdamp_top  vtop      damp_top  vss  rppd w=30u l=0.55u $ 7 ohm, sqrt(1 nH / 20 pF)
xcdamp_top  damp_top  vss  cap_cmim w=73u l=73u m=5      $ 40 pF, damping branch

.ends pa_network
