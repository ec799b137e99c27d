* =============================================================================
*  pa_network.spice : class-E load networks, combiner and supply decoupling
* =============================================================================

* -----------------------------------------------------------------------------
*  Lumped inductor, Q = 15 at 2.4 GHz
* -----------------------------------------------------------------------------
* The series R is fixed at its 2.4 GHz value, so it also carries the DC
* current and overstates the DC loss.

.subckt pa_inductor a b l=1n
l1  a   tap  {l}
r1  tap b    {2*3.141592654*2.4e9*l/15}      $ R = w0 L / 15
.ends pa_inductor

* -----------------------------------------------------------------------------
*  Load networks and combiner
* -----------------------------------------------------------------------------
* Design point: w0 = 2 pi 2.4 GHz, equal tuning n = 1.412 with real loads
* R1 = 11 ohm at mid and R2 = 103 ohm at dtop, driven in phase with the top
* fundamental twice the bottom one. The bottom path carries about 70 % of the
* output, so the 50 ohm load splits near 72 ohm (bottom) and 163 ohm (top).
* The pad capacitance (0.1 pF, placed one level up) is part of the match.

.subckt pa_network mid dtop out vbot vtop vss

* DC feeds
* Each feed is raised by the reactance that its supply decoupling and bond wire
* show at the carrier, so that the drain sees the class-E feed inductance with
* the supply in place.
xlfb   mid   vbot  pa_inductor l=0.635n             $ 1/((1.412 w0)^2 C1) = 0.535 nH, C1 = 4.12 pF, + 0.10 nH
xlft   dtop  vtop  pa_inductor l=5.2n               $ 1/((1.412 w0)^2 C2) = 5.0 nH, C2 = 0.44 pF, + 0.2 nH

* Class-E shunt trims
* Both were set by transistor-level drive runs at ss 95 % and ff 105 %, which
* traded output power against the top switch's drain-source peak. With the
* switches' own drain capacitance each node carries more than C1 or C2, so the
* drains peak near 2.9 times their supply instead of 3.65 times.
xctrim_mid   mid   vss  cap_cmim w=46.19u l=46.19u   $ 3.2 pF, node near 5 pF with M1 and M2
xctrim_dtop  dtop  vss  cap_cmim w=14.14u l=14.14u   $ 0.30 pF, node near 0.6 pF with M2

* M_A, bottom path (T section)
* The series inductor doubles as the series resonator, so the branch is
* inductive at the harmonics. The shunt C and the series C raise the 11 ohm
* drain load to about 72 ohm and give M_A the same insertion phase as M_B.
xla1   mid   na    pa_inductor l=1.443n              $ +j21.8 ohm at w0
xca2   na    vss   cap_cmim w=41.34u l=41.34u        $ 2.564 pF, step-up shunt
xca3   na    out   cap_cmim w=41.41u l=41.41u        $ 2.572 pF, phase lead and DC block

* M_B, top path (series section)
xlb1   dtop  nb    pa_inductor l=13.651n             $ merged resonator, +j206 ohm at w0
xcb1   nb    out   cap_cmim w=18.95u l=18.95u        $ 0.539 pF, net +j83 ohm with xlb1

* Joined node
* The shunt inductor takes up what is left of the reactance at out. It is
* nearly open (+j455 ohm) and burns under 1 % of the output.
xla2   out   vss   pa_inductor l=30.14n              $ -1/(w0 L) = -(B_A + B_B + B_pad)

* The match values solve Z_A = 11 ohm and Z_B = 103 ohm at the carrier with
* both drains driven in phase. The series inductors were picked from the
* family of solutions for the least spread with every cap_cmim at +-10 %,
* which is still about +-8 % of each branch impedance.

* -----------------------------------------------------------------------------
*  Supply decoupling
* -----------------------------------------------------------------------------
* Each supply arrives through about 1 nH of bond wire. The plain cap carries
* the carrier current of the feed inductor, and the rppd-C branch damps the
* bond-wire resonance to a peak near 10 ohm. The bottom damping resistor is
* set at twice sqrt(L/C), which halves the carrier current it burns.

* vbot
xcdec_bot   vbot      vss  cap_cmim w=74u l=75u m=6      $ 50 pF, -j1.3 ohm at w0 against +j9.6 for xlfb
xrdamp_bot  vbot      damp_bot  vss  rppd w=20u l=0.5u  $ 10 ohm, 2.2 sqrt(1 nH / 50 pF)
xcdamp_bot  damp_bot  vss  cap_cmim w=74u l=75u m=6      $ 50 pF, damping branch

* vtop
xcdec_top   vtop      vss  cap_cmim w=66u l=67u m=3      $ 20 pF, -j3.3 ohm at w0 against +j78 for xlft
xrdamp_top  vtop      damp_top  vss  rppd w=30u l=0.55u $ 7 ohm, sqrt(1 nH / 20 pF)
xcdamp_top  damp_top  vss  cap_cmim w=73u l=73u m=5      $ 40 pF, damping branch

.ends pa_network
