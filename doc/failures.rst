=====================================
Design failures and their fixes
=====================================

Each note gives what failed, the cause and the fix. Figures are from the
schematic, in the run named with each note.

1 Predriver
===========

1.1 Chain stalled at the slow corner
------------------------------------
At ss, 85 C and 1.14 V the first inverter swallowed pulses. The R-C
termination halves the source, so the pad swings only 0.27 to 0.93 V, and a
small first stage (2 and 4.5 um) driving a fanout of four was slower than half
a period. The first stage was widened to 27 and 100 um with a fanout of 0.4
into the second (predriver scratch bench, three corners).

1.2 Duty cycle at the slow corner
---------------------------------
The bottom gate's duty cycle was 57 to 59 % at ss. The weak first PMOS at the
low rail gave a slow rising edge, and the skew grew through every stage. The
first stage now has Wp/Wn of 3.7 and the later ones about 2, which holds the
duty cycle between 47 and 52 % over the corners (predriver scratch bench).

1.3 Rail resonance
------------------
The 1 nH bond wire and the rail decoupling peaked at 16.7 ohm. The smallest
practical rppd (10 by 0.5 um) is 20 ohm, far above sqrt(L/C) of about 3 ohm.
Six in parallel give 3.3 ohm in series with a 203 pF bank, and the peak is
now 4.2 ohm (predriver AC scratch bench).

1.4 Latch at the switching threshold
------------------------------------
The stability bench could not bias the bottom gate near half the rail. The
four inverters share vdd12, and the 0.1 ohm of the bond wire carries the
crowbar current of the later stages back into the first stage's threshold.
The loop gain exceeds one at DC, so the chain latches with more than 0.1 mV
of hysteresis at the pad, and a bisection on the pad level left gbot at a
rail (584 mV from half the rail at tt). The circuit was left as it is,
because the latch only acts at DC. The stability bench now holds gbot at half
the rail with a DC servo on the pad that is open at every frequency of the
sweep (stability bench, all corners, gbot within 4 mV).

1.5 Bottom gate lifted while the drain rises (open)
---------------------------------------------------
The last inverter should hold M1's gate within 50 mV of either rail while
the drain swings. At slow_hot with 105 % supplies the gate still reads up to
127 mV while the drain passes 0.6 V, against 43 mV at tt and 36 mV at
fast_cold. The drain starts to rise while the falling edge's tail is still
settling, and M1's gate-drain capacitance couples the rise into the gate. No
fix is in yet. The stress rows hold at every corner, with 66 mV of margin on
M1's gate-drain voltage (drive bench).

1.6 Duty cycle and edge of the bottom gate
------------------------------------------
The project rows on the bottom gate's duty cycle (47 to 53 %) and edge (70
ps) failed, with 53.2 % at slow_cold and a 70.4 ps rise at ss, 85 C with
bcs passives. The pad swings about 0.3 to 0.9 V whatever the rail, so the
first inverter's NMOS overdrive is fixed while its PMOS overdrive follows
the rail. At fast_cold the first stage rose in 15.8 ps against a 31.4 ps
fall, and its threshold sat 0.09 V higher than at ss. No first-stage size
removes that, so the later stages were set to skew by an amount that grows
with the corner's delay (stage 2 at 29 and 41 um, stage 3 at 210 and 245
um, stage 1 at 39 and 82 um). The duty cycle now lies between 48.1 and
52.4 % and the edge under 64 ps at the four corners and the four crossings.
The sharper drv edge costs 2.1 mW of predriver power at tt and lifts M1's
peak Vgs at fast_cold 105 % by 7 mV, to 1.290 V (drive bench, schematic,
ten size sets).

2 Load networks
===============

2.1 Capacitor corners
---------------------
Tuned at tt alone, the first match put the branch impedances at or past 5 %
with cap_cmim at +-10 %, because the top branch's series capacitor cancels
most of a large inductor. The element values were searched at all three
capacitor corners at once (network bench, plain ngspice).

2.2 Damping resistor in the decoupling
--------------------------------------
A damping resistor in series with the whole supply decoupling would carry
the feed's carrier current of about 45 mA and burn several percent of the
output. The decoupling was split into a plain capacitor that carries the
carrier current and a separate rppd and capacitor branch that damps the bond
wire (network bench).

2.3 Feed detuned by the decoupling
----------------------------------
vbot with its bond wire shows -j1.55 ohm at the carrier, which cut the
effective bottom feed by 13 %. The feed inductors were raised by 0.1 nH
(bottom) and 0.2 nH (top).

2.4 Output power short at 95 % supplies
---------------------------------------
With loads of 16 and 150 ohm the drive bench gave 7.97 dBm at tt and 7.78 dBm
at slow_hot, with both drain supplies at 95 %, against 8 dBm. The lossless
draw of those loads is 12.4 mW, and inductors, switches and matches took
about 45 % of it. The loads were lowered to 11 and 103 ohm, which gives
8.56 dBm at slow_hot and 53.4 % drain efficiency at tt. The price is a steeper
bottom match, whose branch impedances now move about 8 % with cap_cmim at
+-10 %, against 5 % before (drive and network benches).

2.5 Top switch stress at the fast corner
----------------------------------------
With the first shunt trims the top switch saw 1.45 V drain to source at
fast_cold with both supplies at 105 %. The intermediate node fell while the
top drain was still near its peak. The trims were set by transistor drive
runs at ss 95 % and ff 105 % to 3.2 pF (mid) and 0.3 pF (top drain), which
brings the peak to 1.23 V (drive bench, fast_cold).

3 Output stage
==============

3.1 Oscillation with the output open
------------------------------------
The quiet bench showed a growing 2.42 GHz swing of 789 mV at the output
with no drive. At rest M2 conducts from vtop into vbot, and as a common-gate
stage it closes a loop through M_A and M_B, the loop named in section 3.4 of
the multi-output stacked class-E paper. A 50 ohm rppd in series with Cg puts
loss in the top gate. The swing late in the run is now under 0.11 mV at
every corner, at a cost of about 0.3 dB of output power (quiet bench).

3.2 Top switch turned on hard (open)
------------------------------------
At tt with nominal supplies M2 turns on with 0.98 V across it, out of a
1.03 V peak. The intermediate node falls back on its own class-E swing about
100 degrees after M1 turns off, and the top gate follows it by only about
0.4, so M2's gate-source voltage recovers while the top drain is still near
its peak. Twenty-three settings of the two shunt trims, both feeds, M_B's
series pair, Cg and its rppd were run on the schematic (drive at all four
corners, amlin at slow_cold). A smaller top trim with a larger mid trim
(0.20 and 4.1 pF) brings the turn-on voltage down to 0.41 V and raises the
drain efficiency at tt from 53.4 to 54.7 %, but lowers the output power at
slow_hot 95 % from 8.56 to 8.44 dBm and raises the top switch's
drain-source peak at fast_cold 105 % from 1.24 to 1.27 V. Every milder
setting also cost margin on output power, the amplitude line or the phase
sweep, so the values were left as they are. The attempt on the extracted
core is in note 3.3.

3.3 Zero-voltage turn-on on the extracted core (open)
----------------------------------------------------
The best setting of note 3.2 (top trim 0.20 pF, mid trim 4.1 pF) was run
again on the extracted core. At tt with nominal supplies M2's turn-on voltage
falls from 0.93 to 0.52 V and the drain efficiency rises from 53.3 to
54.3 %. The output power at slow_hot 95 % falls from 8.34 to 8.24 dBm, below
the 8.3 dBm aim, and the top switch's drain-source peak at fast_cold 105 %
rises from 1.16 to 1.19 V. The trims were left as they are (drive bench at
tt, slow_hot and fast_cold).

4 Layout
========

4.1 Gate load of the first cut
------------------------------
The first drawn core put 632 fF on the bottom gate and 718 fF from the
intermediate node to ground, and the gate's edge grew to 80.8 ps at
slow_hot. Metal2 ran over the whole length of every contact column and the
gate bars were stacked from Metal1 to Metal4. Metal2 now covers only each
column's own half and the gate bars stop at Metal2, which brings the two
loads to 306 and 327 fF (core bench, extracted).

4.2 Slow runs on the extracted core
-----------------------------------
Magic gives every finger its own device, 299 in all, and one drive run on
that netlist took about 4 minutes of CPU against 5 s on the schematic. The
project's extraction (make layout) merges parallel fingers into one device
of ng fingers with the summed junction areas, as the schematic writes it.
A first merge kept Magic's M multiplier, whose transient differed from the
separate fingers (a 72 against 53 ps gate rise on a core alone), so M was
dropped for ng. Note 4.4 traces that difference to pre_layout. At tt with nominal supplies the merged netlist gives 9.20 dBm,
53.8 % and a 53.9 ps gate rise, and Magic's separate fingers give 9.05 dBm,
53.5 % and 52.3 ps (drive bench). Single-finger devices carry more gate and
edge capacitance in the kit's model, so the separate fingers read slightly
lower power.

4.3 Layout builds at once
-------------------------
A planted layout fault failed to build in CI, with KLayout missing
/tmp/bondpad_code_pre.py. The kit's PCell library writes each preprocessed
module under a fixed name in the temporary folder and removes it after
loading, so two fault copies building their layouts at once removed each
other's file. make layout now gives KLayout a temporary folder under build/
(signoff run of signoff/pa.toml, faults).

4.4 Merged fingers read 0.23 dB high
------------------------------------
At slow_hot_bcs with 95 % supplies the project's netlist, with every finger
array written as one device of ng fingers, gave 8.099 dBm, and signoff's own
per-finger extraction of the same GDS gave 7.867 dBm, under the 8 dBm row
(drive bench). Two settings of the kit's MOS model account for it. With
rfmode = 0 the kit divides the outer fringe capacitance cfrw by ng, so one
device of ng fingers carries about 1.8 fF less gate-to-diffusion fringe a
finger than ng single-finger devices, about 0.3 pF at M1's 180 fingers.
Merging therefore read about 0.35 dB high. The kit's default pre_layout = 1
lengthens the gate overlap (lov) and the charge length (dlq) to stand in for
wiring that a schematic lacks, while signoff's per-finger netlist writes
pre_layout = 0 on every finger. That read 0.13 dB low, and it is also why
the M form of note 4.2 differed from the separate fingers. Every finger has
its own poly edges beside its own source and drain, so the per-finger
reading is the physical one. layout/ports.py now writes each array as m
copies of one finger, with the mean junction areas of each side and
pre_layout = 0. Both netlists then give 7.8671 dBm and a 66.50 ps gate rise
at that corner, and one drive run takes 19 s of CPU against 3.5 min
(make compare, Netlist comparison). The design then had to be retuned for
output power (section 8).

4.5 Rail banks over the chip's MIM budget
----------------------------------------
The first drawn predriver held its rail banks as 108 cap_cmim of 75 um
(607500 um\ :sup:`2`), and signoff's DRC failed it on MIM.gR. The SG13G2
Layout Rules, section 6.11, recommend at most 174800 um\ :sup:`2` of MIM on
a chip, and the load networks and the input termination already take about
150000 um\ :sup:`2` of it. A thin-oxide NMOS bank would fit, but the kit's
model gives it about 0.63 nA of gate current a um\ :sup:`2` at tt (46 uA for
the two banks against the 5 uA park row). Both banks are now thick-oxide
NMOS (sg13_hv_nmos, 10 um fingers, l = 2 um for the direct bank and 4 um
for the damped one), at 4.4 fF/um\ :sup:`2` with no gate current in the
model. On the schematic the change moved the last inverter's largest pair
from 1.3110 to 1.3102 V at fast_cold with 105 % supplies and the output
power from 8.691 to 8.690 dBm at slow_hot_bcs with 95 % (drive bench). The
drawn block shrank from 924 by 759 um to 866 by 416 um.

4.6 First predriver layout against the rules
---------------------------------------------
The first cuts of the predriver broke several rules, each mended in the
layout script:

* A 75.6 um capacitor pitch left the top plates 0.33 um inside the MIM
  (TM1.b). The pitch went to 76 um, and the termination row to 53.3 um with
  Metal5 fill between its plates (M5.b).
* A TopMetal2 slit layer over the MIM gave 1020 Slt.e1 errors. The planes
  now have real openings under 50 um long, and a sliver left above the
  damped bank's openings (TM2.a) was closed by stopping them 3 um short.
* The tap PCells' Metal1 is inset, so ties started at Metal2 broke V1.c1.
  They now start at Metal1.
* An opening fell on the vdd12 pin (Pin.h), and the openings moved to a
  25 um grid that skips the last stage's band.

4.7 Second stage column current
-------------------------------
Drawn in the half-column style of the core, the second stage's NMOS columns
carried 1.2 mA in Metal1 at fast_cold with 105 % supplies, against the 0.36
mA that the SG13G2 Process Specification, section 2.15, allows below
0.36 um. The stage is now drawn with its columns tied to Metal2 along their
whole length and alternating source and drain stripes. That moved the
bottom gate's duty cycle at slow_hot_bcs with 95 % supplies from 52.40 to
52.06 % (drive bench, extracted predriver and core).

4.8 Drive strap and the bottom gate's edge
------------------------------------------
The extraction holds capacitance only, so the last stage's own rail,
ground and drain straps (0.257, 0.200 and 0.251 to 0.266 ohm, mostly its
Via1 and Via2 cuts) are carried in pa_top as 0.574 ohm in series with drv.
With the drawn predriver and that strap the bottom gate's edge at
slow_hot_bcs with 95 % supplies went from 67.85 ps (schematic predriver) to
69.09 ps, against the 70 ps row (drive bench). Wider source columns on the
last stage took 13 mohm off the rail and ground straps but raised drv's
wiring from 82.9 to 93.3 fF, which costs more edge than the resistance
gains, so they were not kept. A twelfth Via1 on the NMOS columns does not
fit in the 0.6 um gap between the stripes. The edge keeps 0.9 ps of margin.

4.9 Delay resistor chain open
-----------------------------
The park delay's 32 kohm rppd is drawn as five series strips beside its
capacitor. The first serpentine joined the wrong pairs of strip heads, so
the extraction held an open chain and LVS failed. The joining loop now
starts at the first strip.

4.10 Pull-down fault lost its catch
-----------------------------------
The planted fault that drives the top gate's pull-down from en patched only
the schematic. Once pa_bias is loaded from its extraction, the schematic
no longer reaches the benches, and signoff refused the clean extraction as
not an extraction of the patched cell, so no row was measured. The patch
now makes the same slip in the layout (en's track runs on to the
pull-down's gate) and rebuilds it, so LVS still matches and the burst
bench reads a 59.8 ns wake at tt with 105 % supplies against the 50 ns row.

4.11 Stripe space and M2's substrate tie
----------------------------------------
The switches' source and drain stripes stood 0.22 um apart on Metal3 to
Metal5, under the 0.24 um that rules M3.e to M5.e of the SG13G2 Layout
Rules, section 5.17, set beside lines wider than 0.39 um, and the far edge
of M2's N+Activ lay 29.8 um from the only ptap, M1's, against the 20 um of
LU.b (section 7.2). The kit's KLayout deck, which signoff's drc runs, reports
neither: its LU.b passes an N+Activ shape that reaches the 20 um zone
anywhere, and its M3.e to M5.e found nothing on these stripes. The stripes
now stand 0.24 um apart, and a ptap between the gate bars of M1 and M2,
strapped in Metal1 to the ground band, holds M2 within 13.7 um. Together the
wider space and the tie took 6 fF off the intermediate node's 399 fF to
ground (project extraction). On ``signoff run signoff/pa.toml --release``
M2's drain to source at fast_cold went from 1.070 to 1.071 V, drain to bulk
from 1.889 to 1.890 V and the phase movement on the model from 18.64 to
18.65 deg, while the output power at slow_hot_bcs rose from 8.716 to
8.717 dBm and the bottom gate's edge fell from 69.09 to 69.08 ps.

5 Benches
=========

5.1 Supply sweep files
----------------------
The first supply sweep wrote no data, because ngspice read
amlin_$percent.dat as a variable named percent.dat. The file name now takes
the variable in braces (amlin bench).

6 Switch model
==============

6.1 Junction capacitance below zero
-----------------------------------
The first characterisation stopped at the top drain, whose junction
capacitance came out negative above 2 V. The gate overlaps were taken from
the gate sweep with drain and source together, where each side couples
157 fF, but with the drain reverse biased at 2.6 V the gate couples only
104 fF, and the node's whole capacitance is 221 fF. Each overlap is now the
mean of its coupling over the node's swing with both switches off, the
channel takes the rest of the gate's on-state charge, and each junction
takes what the overlaps leave (model bench at tt).

6.2 Square-law saturation
-------------------------
With one saturation factor (saturation voltage a fixed share of the
overdrive) the fitted M1 gave 29 mA at 0.6 V of gate and 1.2 V of drain
against 68 mA on the extracted core, and 1.05 A against 0.86 A at full gate.
The channel now also has a velocity-saturated limit on its saturation
voltage and a channel-length modulation term. The fitted M1 then gives
76 mA and 0.75 A at those points, its output curves stay within 22 %
wherever the current exceeds a tenth of the curve's largest from 0.6 V of
gate up, and the triode sweep at 20 mV, which sets the on-resistance, stays
within 5 % above 0.5 V of gate (model bench at tt, signoff run of
signoff/pa.toml). The saturated curves matter while M1 discharges the intermediate node
at turn-on and while M2 conducts with little overdrive below half supply.

6.3 Gate drive feeding through to the intermediate node (open)
---------------------------------------------------------------
The stretch row model_line10 is missed at three corners (1.130 dB at
slow_hot_bcs), because at 10 % supply the output stands 1.35 to 1.90 dB
above the line through the full-supply point. With the switch model at tt,
taking the gate charge out of M1 alone moves the 10 % point from +1.46 to
-0.53 dB and the phase at 25 % from -16.5 to -0.7 deg, while taking it out
of M2 alone changes little. The bottom gate's swing feeds through M1's
gate-drain capacitance (0.6 to 1.5 pF) into the intermediate node, and that
share does not scale with the supplies. It also sets most of the phase
movement that the phase_sweep row holds.

Three neutralisation attempts were run, each with a cap_cmim from drv, the
last inverter's input, which swings opposite to gbot, to the intermediate
node. None was kept.

1. On the switch model at tt (model bench deck with the capacitor added to
   the model's core, run outside the sign-off), 0.4, 0.8 and 1.2 pF gave a
   10 to 100 % line of 0.45, 0.25 and 0.23 dB and a 25 to 100 % phase
   movement of 11.1, 5.9 and 1.0 deg, against 0.95 dB and 16.5 deg. The
   drain efficiency at full supply fell from 54.2 to 53.0, 51.7 and 50.6 %
   with the mid trim unchanged.
2. On transistors with a schematic core (signoff sim --schematic, against
   the same runs without the change), 1.0 pF with the mid trim cut from 3.2
   to 2.2 pF gave 2.8 deg of phase movement at slow_cold (19.2 before) and
   8.43 dBm at slow_hot_bcs with 95 % supplies (8.25 before). But the drain
   efficiency fell from 53.1 to 48.2 % at tt, the DC power rose from 36.0 to
   40.0 mW, the amplitude line at slow_cold grew from 0.07 to 0.45 dB, and
   the bottom gate's duty cycle at slow_hot_bcs went to 57.9 %, outside the
   47 to 53 % of its row, because the capacitor loads drv.
3. The same with 0.5 pF and the trim at 2.7 pF gave 10.2 deg at slow_cold,
   8.40 dBm at slow_hot_bcs, 51.1 % at tt, 38.0 mW, a 0.28 dB line and a
   duty cycle of 55.0 % at slow_hot_bcs, again outside its row.

A neutralising capacitor driven from a buffer of its own, so that drv keeps
its load, has not been tried. It would add predriver power, so the DC power
row would lose margin in any case.

7 Park mode and burst
=====================

7.1 Duty cycle after the enable NAND
------------------------------------
The bottom gate's duty cycle fell to 48.4 % at tt and 47.3 % at fast_cold
once the first stage became a NAND of the pad and en. The en device in
series with the pad NMOS degenerates its source, so the threshold rose
against a pad that swings only 0.27 to 0.93 V. The larger rail bank of 7.2
and the larger input termination of 7.4 each lowered the duty cycle again,
by up to 1.4 and 0.8 points at the slow corners. The pad NMOS was widened
from 39 to 50 um, which lifts every corner and the slow ones most, and xn3
from 210 to 240 um, whose earlier drv fall lifts fast_cold most. The duty
cycle now lies between 49.0 and 52.0 % and the edge under 67.1 ps at the
five corners (drive bench, extracted core, signoff run of signoff/pa.toml).
The output power at slow_hot_bcs with 95 % supplies is 8.10 dBm, against
8.13 dBm before the park mode; a pad NMOS of 46 um gave 8.06 dBm.

7.2 Last inverter's gate to drain at fast_cold
----------------------------------------------
With both drain supplies at 105 %, |drv - gbot| reached 1.322 V at fast_cold
against the 1.32 V limit. As a2 starts to rise, the last stage's gate
capacitance couples it into drv before xn3 conducts, and drv is kicked about
32 mV above the rail. At that moment the rail sits 18 mV above its mean at
the top of its carrier-rate ripple, and mid's fall through M1's gate-drain
capacitance pulls gbot 15 to 40 mV below ground. A wider xp3 or a weaker
second stage cut the kick only by slowing a2. That cost 1.9 ps of gbot rise
for 3 mV, and a 275 um xp3 lowered the output at slow_hot_bcs by 0.25 dB.
The direct rail bank was tripled to 304 pF, with the damped bank and its
resistor scaled to match, and the pair now peaks at 1.312 V (drive bench,
extracted core, 105 % supplies, scratch runs of the committed deck, then the
signoff run).

When en rose with the carrier already running, the predriver's current step
rang the rail (1 nH against 0.9 nF, near 220 MHz) and the same pair reached
1.322 V eight cycles later. Halving the damping resistor gave 1.324 V. An
R-C of 5 kohm and 2 pF on en at the first stage lets the NAND's pull-down
grow over a few cycles, and the wake now peaks at 1.317 V. A 21 ns filter gave 1.312 V, the settled figure, but left the
first stage short of full strength in the measured cycles of the drive
bench (burst bench, fast_cold, 105 %).

7.3 Supply ramp lifting M2 at burst start
-----------------------------------------
With the carrier running and both drain supplies ramped from zero in 5 ns,
M2's drain-source voltage peaked at 1.366 V at fast_cold with 105 %
supplies, against 1.154 V settled. The ramp pumps the top gate through M2's
gate capacitance (its mean rose from 0.89 to 0.94 V at tt), and the gate
settles back only with the divider's 2.2 ns time constant. A 20 ns ramp
gives 1.193 V, so the datasheet states 20 ns as the shortest ramp and the
drive bench uses it (drive bench, fast_cold, 105 %, scratch runs).

7.4 Carrier start with the supplies up
--------------------------------------
With the drain supplies already at 105 %, a carrier that started at once
took M2's drain-source voltage to 1.435 V at fast_cold in the third carrier
cycle (start bench, scratch run). The networks ring up from rest with M2
fully on. Three sizes of the input termination's capacitor were tried,
because its charging sets how fast the first gate pulses widen.

1. Shorter charging, 2.0 and 4.1 pF instead of 8.1 pF, gave 1.475 and
   1.466 V. The short first pulses were already softening the start.
2. Longer charging, 16 and 32 pF, gave 1.392 and 1.301 V.
3. 49 and 65 pF gave 1.249 and 1.218 V. 49 pF (4.9 ns with the source's
   50 ohm) was kept. The settled drive changes little, because the
   capacitor's reactance at the carrier falls from 8 to 1.4 ohm beside the
   50 ohm resistor.

With the final predriver the carrier start peaks at 1.280 V on M2 and 1.312
V on the last inverter at fast_cold (start bench, extracted core, signoff
run of signoff/pa.toml). The start bench begins from a pad that has rested
at 0 V, and a restart from a charged termination is note 7.7. Benches that
judge only settled cycles (amlin, function, model, predriver) start the
termination at the carrier's mean.

7.5 Top gate lowered by the header
----------------------------------
A 40 um header on the divider dropped the top gate by 8 mV at slow_hot_bcs
and cost 0.07 dB of output power at 95 % supplies. The header is in series
with the whole divider, so the gate falls by 0.75 of the header's drop. A
160 um header leaves 2 mV (drive bench, slow_hot_bcs, scratch runs).

7.6 Top gate parked under a swinging drain
------------------------------------------
When en fell with the carrier running and both supplies at 105 %, pa_bias's
en inverter pulled gtop to ground in about 2 ns while the NAND still passed
the carrier for about 11 ns through its enable filter. M2's gate-drain
voltage rose from 1.008 V settled to 1.261 V at fast_cold, and the largest
pair reached 1.319 V (burst bench, fall run, extracted core). The park
signal is now a NOR of en and a delayed copy of en low. The delay is 32
kohm of rppd into 1 pF of cap_cmim, so it tracks the enable filter's own
passives, and gtop is parked 21 to 33 ns after en falls, once the drive has
stopped (8 to 11 ns) and the output has rung down. en high empties the
delay in under 1 ns, so en rising still lifts gtop at once and a short en
low leaves gtop at its bias. M2's gate-drain peak in the fall run is now
1.014 V at fast_cold, and the largest pair of the fall and toggle runs is
no more than 0.3 mV above the sequence's at any corner (burst bench, five
corners, scratch runs). Single pairs of M2 can read higher in the fall run
(0.667 against 0.581 V drain to source at slow_hot) while staying well under
the largest.

7.7 Carrier restarted with the supplies up (open)
-------------------------------------------------
With en high and both drain supplies at 105 %, a carrier that ran for 24
periods, stopped for 3 periods (1.25 ns) and then started again took M2's
drain-source voltage to 1.53 V at fast_cold on the second cycle after the
restart, against the 1.32 V limit. A 1 ps source edge gave the same. Stops
of 2, 5 and 7 periods read 1.51, 1.36 and 1.35 V, a stop of 1 period 1.32 V,
and stops of 12 or 24 periods 1.20 V. After a 3-period stop, ff at 85 C read
1.45 V and tt 1.34 V, both with a 1.26 V rail. Drain to bulk peaked at 2.23
V, within its 2.7 V limit. These are restart runs outside the sign-off, with
the start bench's supplies, enable, load and 30 ps source edges, the
predriver, core and bias block extracted and the networks as schematics.
Their deck is not kept, and no bench stops and restarts the carrier.

The termination's 49 pF discharges through its own 50 ohm and the source's
50 ohm in about 5 ns, while the networks ring down in about 1 ns. A carrier
that returns within a few nanoseconds finds the pad's mean still near its
running level, so the first gate pulses are near full width and meet
networks at rest. The top drain then overshoots while M1 holds the
intermediate node low. The gentle start of note 7.4 needs an empty
termination. With the termination at its running charge and the networks
at rest, the same start read 1.48 V on M2 at fast_cold, against 1.20 V from
a rested pad.

The burst sequence stops the carrier only after both drain supplies have
ramped to zero, and no requirement is missed within it, so the circuit is
unchanged. The datasheet's section 6.6 (Carrier start with the supplies
up) allows a carrier stop with en high only in that order.

8 Margin
========

The aims of this section are design targets beyond the specification's
limits, ranked so that each gives way only to those above it: output power
of at least 8.5 dBm at every corner with 95 % supplies, every stress pair at
most 1.29 V, phase movement at most 18 deg, drain efficiency of at least 55 %
at tt, M2 turning on under 0.3 V at tt, and total DC power of at most 42 mW
at tt. Every figure below is from the drive or amlin bench on the extracted
core with the other blocks as schematics, in scratch runs unless a signoff
run is named.

8.1 Output power on the per-finger netlist
------------------------------------------
Once the sign-off netlist agreed with the per-finger one (note 4.4), the
output power at slow_hot_bcs with 95 % supplies was 7.867 dBm, under the
8 dBm row, and the phase movement at slow_cold was 20.9 deg, over the
20 deg row. Three steps brought both back.

1. The drain loads were lowered from 11 and 103 ohm to 6.5 and 67 ohm, with
   the feeds, trims and matches solved again for equal tuning. This gave
   8.588 dBm and 14.9 deg, but the drain efficiency at tt fell from 53 to
   45.6 %, total DC power rose to 43.1 mW, and M1's mean current at fast_cold
   with 105 % supplies rose by 37 % to 71.5 mA. Half of each column's
   current then ran in 0.21 um of Metal1 at 0.40 mA, over the 0.36 mA that
   the SG13G2 Process Specification, section 2.15, allows. Loads of 0.75
   and 0.65 of the old ones gave only 8.354 and 8.518 dBm, because more than
   half of the drain power that a lower load adds is lost in M1 and the
   Q = 15 inductors.
2. M1 and the last inverter were widened by 1.2, to 216 and 30 plus 68
   fingers. On the 6.5 and 67 ohm loads this gave 8.893 dBm and 46.8 % at
   tt, for 3.5 mW more predriver power and 0.8 ps more gate edge.
3. The loads were raised again to 8.8 and 70 ohm. The top match's series
   inductor was cut from the 12 nH that balances the two branches' spread to
   6 nH, which holds M_A within +6 and -7 % at the capacitor corners, and the
   mid trim was raised to 1.35 times C1. The first is worth 0.12 dB at
   slow_hot_bcs and the second lowers the phase movement at slow_cold from
   19.4 to 18.2 deg, because M1's gate drive feeds through to mid at a level
   that does not follow the supplies. R2 at 70 ohm rather than 82 ohm gives
   another 0.4 deg. The result is 8.644 dBm at slow_hot_bcs, 51.9 % and
   43.2 mW at tt, and 17.6 deg at slow_cold. Loads of 9.35 and 87.6 ohm gave
   only 8.547 dBm.

8.2 Stress pairs at 1.29 V (aim missed)
---------------------------------------
Every pair that the networks set stays at or under 1.07 V on the drive bench
and 1.20 V at carrier start at fast_cold with 105 % supplies, but the gate
pairs do not reach the aim. M1's gate-source
peak is 1.292 V and the last inverter's gate-drain peak 1.311 V settled and
1.317 V when en rises with the carrier running, because drv overshoots the
1.26 V rail by about 40 mV while mid's fall pulls gbot below ground. Three
attempts were recorded on the predriver, each at fast_cold with 105 %
supplies.

1. The rail bank at half its size gave 1.320 V on the last inverter, and at
   full size 1.315 V (the bank is recorded against this pair in the
   datasheet's area table).
2. The rail bank at twice its size, 608 pF direct and 1216 pF damped, gave
   1.312 V for another 0.6 mm^2.
3. A 10 ohm rppd between the predriver and the last inverter gave 1.307 V
   and 1.290 V on M1's gate, but slowed the bottom gate's edge by 7 ps at
   fast_cold, which the 70 ps edge row cannot afford at the slow corners.

None was kept. The best figure is 1.307 V, and the kept design reads
1.311 V settled.

8.3 Drain efficiency at tt (aim missed)
---------------------------------------
The kept design gives 51.9 % at tt with nominal supplies, against the 55 %
aim and 53.3 % before the loads were lowered. Three attempts around it were
recorded. A mid trim of 1.5 times C1 gave 52.0 % but cost 0.07 dB at
slow_hot_bcs and brought the bottom gate's edge to 68.2 ps. Shunt trims at
1.10 and 1.15 times C1 and C2 gave 51.0 %, and R2 at 60 ohm gave 51.2 %.
M1's conduction and the feed inductors take the rest. The release run of
signoff/pa.toml gives 52.3 % for the kept design. The bottom feed loses
0.8 mW of DC and 0.85 mW of ripple at tt and is within 4 % of its loss
minimum, so the aim gives way to output power.

8.4 Zero-voltage turn-on of M2 (aim missed)
-------------------------------------------
M2 turns on with 0.73 V across it at tt in the kept design. A top trim of
0.35 pF, the node at C2 alone, brought it to 0.24 V but cost 0.9 points of
drain efficiency, and 0.71 pF gave 0.80 V with 0.7 points less. On the
6.5 and 67 ohm loads a 0.38 pF trim gave 0.48 V for 0.2 points. Drain
efficiency ranks above this aim, so the trim stays at 1.36 times C2.

8.5 Total DC power at tt (aim missed)
-------------------------------------
The kept design draws 43.2 mW at tt, of which the predriver takes 24.6 mW
for the wider M1's gate charge. A mid trim of 1.5 times C1 gave 42.9 mW, a
top feed of 4.2 nH gave 42.9 mW on the 6.5 and 67 ohm loads, and a top trim
of 0.71 pF gave 43.0 mW, each with less drain efficiency, which ranks above
this aim. The release run of signoff/pa.toml gives 43.5 mW.

8.6 Tracking bias of the top gate on the pair
---------------------------------------------
One attempt was recorded with a bias that follows the envelope: a 100 um
sg13_lv_nmos replica of M2, diode-connected with its source on vbot, fed
300 uA through 1 kohm of rppd from the header, with 0.4 kohm in series, so
gtop sits at vbot plus the replica's gate-source voltage plus 0.12 V. A
first cut at 30 uA took 35 ns to charge its node, and without an R-C
between the replica and gtop the diode rectified gtop's ripple and pulled
its mean from 0.9 to 0.63 V. With 2 pF at the replica and 1 kohm to gtop it
settled. On the kept design the supply currents then scale better (vtop's
current rises from 5.7 to 9.3 mA from 25 to 100 % at tt, where the divider
gives 10.2 and 9.5 mA) and the line improves at slow_cold from 0.38 to 0.10 dB, but the
phase movement grows from 16.4 to 17.5 deg at tt and from 17.6 to 19.4 deg
at slow_cold, over the 18 deg aim, and M2's least gate-source voltage at
25 % is still 0.54 V at tt, above its threshold. The replica follows vbot
with a slope of one, where about 1.3 is needed, and M2's overdrive at low
supply falls. The divider stays on the pair. The variants need a tracking
bias, and this attempt records what it costs here.

8.7 Phase movement at 18 deg (aim missed)
-----------------------------------------
The kept design moves the output phase by 18.68 deg at slow_hot_bcs, 17.57
deg at slow_cold and 16.45 deg at tt (release run of signoff/pa.toml). The
retune of 8.1 was judged at slow_cold and tt, and slow_hot_bcs was first run
in the release run. The levers were recorded at slow_cold: the mid trim from
1.21 to 1.35 times C1 gave 19.4 to 18.2 deg, R2 from 82 to 70 ohm another
0.4 deg, and the top match's series inductor from 12 to 6 nH 0.7 deg. At
slow_hot_bcs a mid trim of 1.5 times C1 (5.6 pF) gave 17.85 deg, but the
output power there fell from 8.69 to 8.62 dBm and the bottom gate's edge
rose from 67.8 to 69.0 ps, 1.0 ps under its 70 ps row, so it was not kept.
The tracking bias of 8.6 made the phase movement larger. The best figure
that keeps every row's margin is 18.68 deg.

9 Three-device variant
======================

The notes below come from scratch runs of pa3's benches on the schematic
core, with the predriver as its schematic unless a note names its extracted
layout. Figures at 95 and 105 % are those of all three drain supplies.

9.1 Upper branches starved on the first cut
--------------------------------------------
The first cut gave 8.78 dBm at 35.9 % drain efficiency at tt. M2 lost 3.8 mW
at 12 mA, because its gate averaged 0.70 V against 0.80 V at the bias
block's operating point. The replica diode rectified the carrier ripple that
reached it through the 0.2 kohm series rppd. M3 carried 4.9 mA. Both
replicas now sit behind an R-C (0.94 pF at the replica node, 0.1 and 0.35
kohm to the gates), and the loads and trims were solved again.

9.2 Top branch with no trim
---------------------------
A cut with M3 widened to 540 um and the dtop trim cut to 0.02 pF left the
top drain a load of 24 + j199 ohm at the carrier, and M3 carried 1.8 mA at
tt. The top branch gave 0.2 mW. Each node is now trimmed so that its drain
peaks near 2.5 times its supply, as in the pair, and M3 is back at 360 um.

9.3 M3's gate-drain at the top drain's peak
-------------------------------------------
With Cg3 at 3 pF, g3 followed n2 by about 0.14 of its swing and M3's
gate-drain reached 1.79 V at tt, with dtop peaking at 3.0 V. Larger trims at
n2 and dtop brought the peak to 2.45 V, and a smaller Cg3 lets g3 follow:
0.7 pF gave 1.28 V at fast_cold and 105 %, and 1.0 pF with a 0.6 pF trim
at dtop 1.25 V. Cg3 is now 1.0 pF with 100 ohm in series, which also damps
the rest-state loop of 9.4.

9.4 Rest state oscillating with the output open
-----------------------------------------------
With en high, no drive and the output open (quiet bench), the stack swung 2
to 3.5 V peak to peak near 1.9 to 2.35 GHz at tt and fast_cold. The gate
bias of M2 then stood on vmid, which gave M2 a rest gate-source voltage of
about 0.7 V, and the stack carried 17 to 30 mA from vmid and vtop into vbot.
A series resistance of 100 to 330 ohm with Cg3, Cg3 at 5 pF, 50 ohm with
Cg2, and Cg2 at 10 pF each lowered the swing but left it growing at
fast_cold. 100 ohm with Cg2 and 200 ohm with Cg3 held it, but g2 then
followed n1 and the drain efficiency fell to 30.9 % at tt. With M_A's or
M_C's series capacitor cut to 0.05 pF the oscillation stopped, and with
M_B's it did not, so the loop runs from dtop through M_C, the output node
and M_A to n1, with M2 and M3 as common-gate stages. The fix lowers the rest
current. The replica of M2 stands on vbot again, at a low current density
(100 um), so the rest gate-source voltage is about 0.5 V and the stack
carries 2.2 mA at fast_cold. Cg2 is 10 pF with 25 ohm, Cg3 1.0 pF with
100 ohm, and the quiet bench reads 0.08 mV at fast_cold.

9.5 Slope of the middle gate's bias
-----------------------------------
The replica of M2 standing on vmid moves g2 twice as far as vbot and turns
M2 off at 25 % supply at every corner (least gate-source voltage 0.30 V at
fast_cold), but it is what made the rest state of 9.4 oscillate. A replica
on a tap at 1.4 times vbot (1 kohm from vmid, 1 kohm to a foot switch on
vbot) still oscillated at fast_cold with Cg2 at 5 pF, and with 10 pF it
under-drove M2 (8.9 dBm at tt). The kept replica stands on vbot with a
slope of one. Its effect at 25 % supply is given with the thresholds in
the datasheet's section on the three-device variant.

9.6 Bottom gate's duty cycle with a narrower M1
-----------------------------------------------
M1 at 1800 um instead of 2160 um saves 2.4 mW of gate drive at tt and 1 to
2 deg of phase movement, but with the pair's last inverter the bottom gate's
duty cycle rose to 53.5 % at slow_hot_bcs and 95 % (extracted predriver),
over the 53 % of its row. A pull-down of 360 um gave 52.6 %, and 420 um
gives 52.0 % with the rise at 66.7 ps.

9.7 Middle gate settling at power-up
------------------------------------
With Cg2 at 10 pF, g2 settled with a time constant of 6 to 10 ns when the
rails came up with en high, and the quiet bench read the drift as 15 to 80
mV of swing in its last 10 ns. The wake kick of the bias block only fired
from park. Its delay capacitor now returns to the rail, so dly also starts
high at power-up, and the kick into b2 is 30 um wide. The series rppd to g2
is 0.1 kohm, because 1 kohm into 10 pF made g2's time constant 10 ns.

9.8 Top gate late at a wake
---------------------------
The top gate was within 5 % of its settled level 1.8 ns after the first
drive pulse at fast_cold, because the replica rectified g3's ripple and held
the running level 6 % under the quiet one. A 0.94 pF capacitor at b3 with
0.35 kohm to g3 removed the rectification, and a kick from the rail while
dly still holds its park charge brings b3 and g3 up in about 1.5 ns. A
0.8 kohm series rppd alone, and a speed-up capacitor from b3 to the header,
were each too slow.

9.9 Operating point with the isolbox
------------------------------------
With the drain supplies up, the operating point failed at the isolbox's
p-well junction at slow_cold (park and start benches) and at fast_cold
(stability bench). Each of these decks sets n1, n2 and dtop to their
supplies with a .nodeset.

9.10 Output power and phase on the first full run
-------------------------------------------------
The first full run of signoff/pa3.toml (loads of 12, 80 and 100 ohm, M_A's
series inductor 1.98 nH, Cg3 0.7 pF with 150 ohm) met the output power row
by 0.04 dB (8.04 dBm at slow_hot, 95 %) and missed the phase row at
slow_cold (20.18 deg). M_A's series inductor lost 2.3 mW at tt. A bottom
load of 10 ohm with a 4.5 pF trim brought the phase to 19.1 deg, and M1 at
2160 um gave 0.2 dB more output but 21.3 deg. M_A's series inductor at
1.3 nH gave 8.49 dBm and 18.3 deg, and at 1.0 nH with Cg3 at 1.0 pF and
100 ohm 8.62 dBm and 17.7 deg on the schematic predriver. Cg3 at 1.2 pF
with 75 ohm gave 0.1 dB more but 1.04 mV of rest swing at fast_cold. The
kept design gives 8.63 dBm and 17.8 deg on the extracted predriver.

9.11 Planted fault
------------------
The first planted fault, the top gate's replica standing on vbot, took
0.6 to 0.9 dB of output power at 95 % supplies and was caught on the loads
of 9.10's first run, but not after the retune, where the output sits
0.63 dB above its row. The kept fault wires the top gate's kick to b2,
which leaves g3 0.18 to 0.93 ns late at every corner, against 2.7 to 9.9 ns
early on the kept design (burst bench, signoff run signoff/pa3.toml).
