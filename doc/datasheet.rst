=====================================================
bridgestack, 2.4 GHz stacked class-E driver amplifier
=====================================================

1 Description and block diagram
===============================

bridgestack is a 2.4 GHz supply-modulated driver amplifier for the polar
transmitter of a low-power radio on IHP SG13G2. Its output stage is a stack
of two sg13_lv_nmos switches, M1 at the bottom and M2 on top, driven at the
carrier by an inverter predriver. The output amplitude follows two modulated
drain supplies, vbot and vtop, with no predistortion or trim.

The two switches form a multi-output stacked class-E stage. In a common
stacked class-E stage only the top drain has a load network, so the
intermediate node stops charging once the upper device turns off and the two
devices take unequal stress. Here each switch has its own class-E load
network, with a DC-feed inductor to its own supply (Lfb to vbot at the
intermediate node, Lft to vtop at the top drain) and a series resonator
merged into its match. The drain loads are 8.8 ohm at the intermediate node
and 70 ohm at the top drain, and the matches M_A and M_B join both outputs at
one 50 ohm load. M2 is a common-gate switch whose gate is held at 0.75 of the
rail by an rppd divider, and the capacitor Cg from the top gate to ground
sets how far that gate follows the intermediate node. An enable, en, parks
the amplifier. With en low the first stage stops the drive and holds M1 off,
and once the drains have rung down the divider is opened and the top gate is
pulled to ground, so the supplies see only leakage.

The four blocks and the nets between them are shown below.

::

    vdd12 ------+----------------------+---------------------+
                |                      |                     |
           +----+---------+      +-----+------------+   +----+------+
    in ----| pa_predriver |-drv->| pa_core          |<--| pa_bias   |
    (pad)  | R-C input    |      | last inverter    |   | park NOR, |
           | termination, |      | gbot -> M1       |   | header,   |
           | NAND and     |      | mid = M1 d, M2 s |   | divider,  |
           | 2 inverters  |      | gtop -> M2, Cg   |   | pull-down |
           +----+---------+      +---mid------dtop--+   +----+------+
                |                    |         |             |
    en ---------+--------------------|---------|-------------+
                                     |         |
                              +------+---------+------------+
               vbot --------->| pa_network                  |
               vtop --------->| Lfb to vbot, M_A (T)        |---> out (pad)
                              | Lft to vtop, M_B (series)   |     50 ohm
                              +-----------------------------+

The blocks are listed in the table below. The predriver, the core and the
bias block are drawn, and the sizes are those of the netlists.

.. list-table::
   :header-rows: 1
   :widths: 16 64 10

   * - Block
     - Contents
     - Drawn
   * - pa_predriver
     - R-C input termination (50 ohm rppd and 49 pF cap_cmim), enable filter
       (5 kohm rppd and 2 pF cap_cmim), a NAND of the pad and en, two
       inverters, rail decoupling in thick-oxide NMOS (304 pF direct, 608
       pF through 1.8 ohm)
     - yes
   * - pa_core
     - last inverter (NMOS 300 um, PMOS 680 um), M1 (2160 um, 216 fingers),
       M2 (360 um, 36 fingers), Cg (1.5 pF) with a 50 ohm series rppd
     - yes
   * - pa_bias
     - park gate (a NOR of en and a copy of en low delayed by 32 kohm of rppd
       into 1 pF of cap_cmim), PMOS header (160 um), four equal 1.8 kohm
       rppd units from the rail in a common-centroid row, a 100 ohm series
       rppd to the top gate, NMOS pull-down (4 um) on the top gate
     - yes
   * - pa_network
     - feed inductors, class-E shunt trims, M_A (T section), M_B (series
       section), shunt inductor at the output, supply decoupling, lumped
       inductors with a Q of 15
     - no

At tt with nominal supplies the output is 9.89 dBm at 52.3 % drain
efficiency, the drain supplies take 18.7 mW and the predriver takes 25.4 mW,
44.0 mW in all (drive bench, extracted blocks, ``signoff run
signoff/pa.toml --release``).

2 Pins
======

The amplifier is the subcircuit pa_top, whose ports are listed below in
subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 10 12 30 48

   * - Pin
     - Direction
     - Level
     - Connects to
   * - in
     - input
     - 0 to 1.2 V square wave at 2.4 GHz from 50 ohm, 0 V at rest
     - pad (100 fF estimate), R-C termination and first inverter of
       pa_predriver
   * - en
     - input
     - 1.2 V CMOS, high to transmit, low to park
     - first stage of pa_predriver through a 5 kohm and 2 pF filter, park
       gate of pa_bias (10 fF route estimate)
   * - out
     - output
     - 50 ohm load
     - joined node of M_A and M_B and its shunt inductor, pad (100 fF
       estimate)
   * - vdd12
     - supply
     - 1.2 V rail
     - predriver, last inverter in pa_core, bias divider
   * - vbot
     - supply
     - 0.32 V at full scale, modulated, sinks current at rest
     - Lfb to the intermediate node (M1 drain, M2 source), decoupling of
       pa_network
   * - vtop
     - supply
     - 0.64 V at full scale, modulated
     - Lft to the top drain (M2 drain), decoupling of pa_network
   * - vss
     - ground
     - 0 V
     - switch ground of pa_core, bulk of every NMOS, every block's ground

The input is DC-coupled, and its termination passes no DC, so the pad rests
at the source's level. The inverter count from the pad to M1's gate is even,
so M1 is off while the input rests at 0 V. With en high the pad must carry
the carrier or rest low (section 6.7). With en low the pad may rest at 0 V,
sit at the rail or carry the carrier (section 6.4).

3 Operating conditions
======================

The conditions under which the characteristics of section 4 hold are listed
below. Both drain supplies are scaled together by the supply modulator.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Bottom drain supply vbot at full scale
     - 0.304
     - 0.32
     - 0.336
     - V
   * - Top drain supply vtop at full scale
     - 0.608
     - 0.64
     - 0.672
     - V
   * - Drain supply scale, both supplies together
     - 25
     -
     - 100
     - \%
   * - Rail vdd12
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Carrier frequency
     -
     - 2.4
     -
     - GHz
   * - Input drive, open-circuit pulse from 50 ohm
     - 0
     -
     - 1.2
     - V
   * - Input edges, 0 to 100 %
     -
     - 30
     -
     - ps
   * - Load resistance
     -
     - 50
     -
     - ohm
   * - en high level
     - 0.9 x vdd12
     - vdd12
     -
     - V
   * - en low level
     -
     - 0
     - 0.1 x vdd12
     - V
   * - Drain supply ramp, zero to full scale
     - 20
     -
     -
     - ns

Every testbench feeds each supply through 0.1 ohm and 1 nH, as a bond wire,
into the on-chip decoupling. The drain supplies are 0.304 and 0.608 V, 0.32
and 0.64 V, or 0.336 and 0.672 V as each row states (95, 100 and 105 % of
nominal). The rail follows the corner (1.14 V at the slow corners, 1.2 V at
tt and 1.26 V at fast_cold). Every testbench drives en at the corner's rail
through 1 kohm, with 100 ps edges where it switches. The quiet bench ramps
it with the rail, and the stability bench holds it high. The burst sequence
and its timing are in section 6.5, which also gives the park delay after en
falls and the short en low that a burst may contain.

4 Electrical characteristics
============================

The table below gives every row of the sign-off, with the worst value over
the corners, the corner and supplies where it occurs, and its margin to the
limit in the row's unit (positive when met). It is generated from the run's
values and report by doc/characteristics.py. Every figure comes from
``signoff run signoff/pa.toml --release`` at the five corners of section
10.1, and the two mismatch rows from ten fixed-seed samples at tt. The
transistor benches ran with the predriver, pa_core and the bias block as
their extracted layouts (capacitance only) and the load networks as their
schematic, which is not drawn. signoff prints "met on the schematic" and
writes netlist=schematic in its values for every row, because the networks
are a schematic, but the three transistor blocks in those runs are the
extracted ones. The network rows ran on the
pa_network schematic alone. Rows marked (project row) are the project's own,
and the others are the specification's limits. The model rows ran on the
switch model of section 9, characterised at each corner from the extracted
core. The stretch row model_line10 is missed at all five corners and gates
nothing (section 10.6).

.. include:: characteristics.rst

The output's second and third harmonics with both drain supplies at 100 %
are listed below (drive bench, extracted blocks, ``signoff run
signoff/pa.toml --release``). The load networks are the only filter, and no
row holds the harmonics.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Second (dBc)
     - Third (dBc)
   * - tt
     - -22.3
     - -38.9
   * - slow_hot
     - -25.5
     - -39.2
   * - slow_cold
     - -25.2
     - -39.2
   * - fast_cold
     - -19.4
     - -38.9
   * - slow_hot_bcs
     - -21.7
     - -36.8

5 Typical curves
================

The curves below are drawn by doc/plots.py. The supply sweeps come from the
model bench, which carries the fine sweeps, and the waveforms from the drive
bench on transistors.

.. figure:: pout_de.png
   :width: 90%

   Output power and drain efficiency against the drain supply scale at tt,
   drawn by doc/plots.py from ``signoff run signoff/pa.toml --release``
   (model bench). Lines are the switch model in 2.5 % steps, and markers
   the transistors with the extracted blocks.

.. figure:: phase.png
   :width: 90%

   Output phase against the drain supply scale, taken from the phase at
   full supply, drawn by doc/plots.py from ``signoff run signoff/pa.toml
   --release`` (model bench). Lines are the switch model at each corner,
   and markers the transistors at tt with the extracted blocks.

.. figure:: waveforms.png
   :width: 90%

   Waveforms of the switch pair at nominal supplies, drawn by doc/plots.py
   from the drive bench at tt of ``signoff run signoff/pa.toml --release``,
   extracted blocks.

6 Supply interface
==================

6.1 Rest current
----------------

With en high and the input at rest M1 is off, but M2 conducts from vtop into
vbot. The vbot modulator must therefore sink that current whenever en is
high and both supplies are up. With en low the top gate is pulled to ground
and nothing flows from vtop into vbot (section 6.4). The table below gives
the rest currents with en high printed by the quiet bench (input at rest,
output open, the corner's nominal supplies, extracted blocks,
``signoff run signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - Corner
     - vtop into vbot (mA)
     - vdd12 (mA)
   * - tt
     - 4.78
     - 0.167
   * - slow_hot
     - 2.49
     - 0.143
   * - slow_cold
     - 0.743
     - 0.146
   * - fast_cold
     - 8.19
     - 0.195
   * - slow_hot_bcs
     - 2.48
     - 0.174

6.2 Supply currents over the sweep
----------------------------------

The mean currents of both drain supplies over the supply sweep come from the
model bench's fine sweep and are given at tt in section 9.3. M2 stays on for
the whole cycle at low supply, so the top path feeds the intermediate node.
On the model vbot still sources current over the whole sweep at tt (10 uA at
10 %), but it sinks current below about 21 % at fast_cold (0.48 mA at 10 %).
The drain efficiency on the model reads 54 % at 10 % at tt, because part of
the output there is the gate drive fed through M1's gate-drain capacitance
(the envelope floor of section 6.5), which the drain supplies do not pay
for. At the four points of the amlin bench on transistors (25, 50, 75 and
100 %) vbot sources current at every corner, least at fast_cold and 25 %
(0.042 mA) (amlin bench, extracted blocks, ``signoff run signoff/pa.toml
--release``).

6.3 Envelope response
---------------------

The function bench drives the amplifier while both drain supplies ramp from
50 to 100 % in 5 ns, and compares the output fundamental over carrier cycles
30 to 40 with cycles 90 to 100. The ideal step is 6.02 dB. The steps at each
corner are listed below (function bench, extracted blocks,
``signoff run signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Corner
     - Step (dB)
   * - tt
     - 6.060
   * - slow_hot
     - 5.774
   * - slow_cold
     - 5.428
   * - fast_cold
     - 6.151
   * - slow_hot_bcs
     - 5.877

6.4 Park mode
-------------

With en low the first stage, a NAND of the pad and en, holds drv high, so the
last inverter holds M1's gate low whatever the pad does. In pa_bias the park
signal is a NOR of en and a copy of en low delayed by 32 kohm of rppd into
1 pF of cap_cmim. Once it rises, a PMOS header opens the divider and an NMOS
pulls the top gate to ground, so M2 is off too. Every node then sits at a
rail and each supply delivers only leakage. The delay uses the same rppd and
cap_cmim as the enable filter, so the two follow the passive corners
together. Its threshold inverter draws up to 0.3 mA for a few ns at each
park, which the park current below does not include.

The park bench holds en low with the pad at 0 V, at the rail and driven by
the carrier, at nominal and at 105 % drain supplies, and takes each supply's
mean current over the last ten carrier cycles of a 25 ns transient that
starts parked. The table below gives the worst sum of the three supply
currents over those six cases, and the largest terminal pair of any device
(park bench, extracted blocks, ``signoff run signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 26 26

   * - Corner
     - Park current (uA)
     - Largest pair (V)
   * - tt
     - 0.422
     - 1.203
   * - slow_hot
     - 0.472
     - 1.144
   * - slow_cold
     - 0.259
     - 1.143
   * - fast_cold
     - 0.346
     - 1.262
   * - slow_hot_bcs
     - 0.477
     - 1.144

The project row park_current holds the park current to 5 uA at every corner,
and park_stress holds every pair to 1.32 V. A pad that carries the carrier
adds about 0.30 uA from vdd12 at tt, because its edges charge the first
stage's gates. The park current at ff and 85 C is recorded in Block benches
at the crossings of the specification's ranges (section 10.3).

6.5 Burst sequence
------------------

A burst starts in park with both drain supplies at zero. The steps and their
least spacing are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Step
     - Event
     - Timing
   * - 1
     - en rises
     - the top gate reaches its bias within the wake time of the table
       below, at most 15.2 ns
   * - 2
     - the carrier starts at the pad
     - at least 15 ns after step 1
   * - 3
     - both drain supplies ramp from zero to the envelope
     - at least 5 ns after step 2, ramp of at least 20 ns
   * - 4
     - hold, with the supplies following the envelope
     - any length
   * - 5
     - both drain supplies ramp to zero
     - ramp of at least 20 ns
   * - 6
     - the carrier stops
     - after step 5 ends
   * - 7
     - en falls
     - after step 6, or at any earlier step

en may fall at any step, with the carrier running and the supplies up. The
enable filter halves the output 8 to 11 ns after en falls, and the top gate
falls under half its bias 22.0 to 34.1 ns after en falls (27.4 ns at tt,
22.0 ns at fast_cold), once the output has rung down. en rising empties the delay
in under 1 ns and lifts the top gate at once. A low on en within a burst
that is shorter than the park delay leaves the top gate at its bias (0.748
to 0.749 of the rail at the end of the toggle run), and the drive resumes
once en is high again. The park delay is held by the project row park_delay
(15 to 40 ns) and the top gate after the toggle by toggle_gate (0.735 to
0.765 of the rail), both on the burst bench at every corner with 105 %
supplies. The park delays and gate ratios are the burst bench's figures on
the release run's records; the drive's halving time is from runs outside
the sign-off (Design failures and their fixes, section 7.6).

A ramp shorter than 20 ns pumps the top gate through M2's gate capacitance
and lifts M2's drain-source peak. At fast_cold with 105 % supplies it read
1.366 V with a 5 ns ramp against 1.193 V with 20 ns (drive bench runs
outside the sign-off, on the 180-finger core before the predriver's last
sizes, Design failures and their fixes, section 7.3).

The burst bench runs four cases at 105 % drain supplies at every corner:

- sequence, the whole burst above from park, with each spacing at its least
  value,
- wake, en rising from park with the carrier running and both supplies
  already up,
- fall, en falling for good with the carrier running, 30 carrier cycles
  after both supplies have settled,
- toggle, the same with en low for 12 carrier cycles (5 ns) and then high
  again.

Both en edges at tt are shown below.

.. figure:: burst.png

   en falling (fall case, left) and en rising from park (wake case, right)
   at tt with 105 % drain supplies, with the carrier source, the output, and
   M2's drain-source voltage with its gate (burst bench, extracted blocks,
   ``signoff run signoff/pa.toml --release``).

The wake time runs from en rising until the output stays within 1 dB of its
settled amplitude and the top gate's cycle mean stays within 2 % of 0.75 of
the rail. The table below gives the wake time, and over all four cases the
largest terminal pair, the largest drain or source to bulk and M1's largest
current peak (burst bench, extracted blocks, ``signoff run signoff/pa.toml
--release``).

.. list-table::
   :header-rows: 1
   :widths: 20 16 18 18 18

   * - Corner
     - Wake (ns)
     - Largest pair (V)
     - Drain to bulk (V)
     - M1 peak (mA)
   * - tt
     - 12.7
     - 1.254
     - 1.655
     - 237.7
   * - slow_hot
     - 15.2
     - 1.210
     - 1.356
     - 159.5
   * - slow_cold
     - 15.2
     - 1.237
     - 1.263
     - 173.1
   * - fast_cold
     - 10.6
     - 1.311
     - 1.913
     - 327.3
   * - slow_hot_bcs
     - 11.5
     - 1.214
     - 1.540
     - 151.4

The top gate sets the wake time at every corner except slow_cold, where
the output is the later of the two (15.2 ns against 14.0 ns for the top
gate). The output alone is within 1 dB after 7.3 to 15.2 ns. The largest
pair belongs to the last inverter at every corner, and at fast_cold it is
its gate to drain during the wake (1.306 V through the sequence). The fall
and toggle cases add at most 1.1 mV to the sequence's largest pair at any
corner. Single pairs of M2 can read higher in the fall case, by up to 44 mV
on its drain to source at slow_hot (0.625 V against 0.581 V), but at
fast_cold, where the pairs are largest, the fall case reads within 0.9 mV of
the sequence on every pair. M1's largest peak comes at every corner in the
fall case, as the drive stops, and reaches 327 mA at fast_cold against
238 mA through the sequence.
The project rows
wake_time (50 ns), burst_stress (1.32 V) and burst_bulk (2.7 V) hold these
at every corner.

The sequence also reads the envelope floor, the output with the carrier
running and both drain supplies at zero, after the supplies have ramped down
and before the carrier stops. The table below gives it beside the model's
line from 10 to 100 % (model bench, section 9.3), with the floor from the
burst bench on transistors and the line from the switch model (both
``signoff run signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 18 24 24

   * - Corner
     - Floor (dBm)
     - Under full output (dB)
     - Model line 10 to 100 % (dB)
   * - tt
     - -10.19
     - 20.5
     - 1.072
   * - slow_hot
     - -10.65
     - 20.1
     - 1.196
   * - slow_cold
     - -9.93
     - 19.3
     - 1.335
   * - fast_cold
     - -9.80
     - 20.3
     - 1.005
   * - slow_hot_bcs
     - -10.28
     - 19.8
     - 1.332

The gate drive feeds through M1's gate-drain capacitance into the bottom
network whatever the drain supplies, so the output cannot fall below the
floor. The floor lies 19.3 to 20.5 dB under full output, about where a line
through the origin puts the 10 % point, so the 10 % point stands above its
line and the stretch row model_line10 is missed at every corner (section
10.6).

6.6 Carrier start with the supplies up
--------------------------------------

A carrier that starts while both drain supplies are already up is outside
the burst sequence, but it is held too. While the input termination's 49 pF
charges, the pad swings about a threshold that moves to its settled place,
so the first gate pulses are short and the networks ring up gently. At 105 %
drain supplies the start bench gives the largest pairs and M1's largest
current peak below (start bench, extracted blocks, ``signoff run
signoff/pa.toml --release``), so the carrier may start at any drain supply
up to 105 % from a pad that has rested at 0 V since the supplies came up.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 18 18

   * - Corner
     - M2 drain to source (V)
     - Largest pair (V)
     - Drain to bulk (V)
     - M1 peak (mA)
   * - tt
     - 0.922
     - 1.253
     - 1.607
     - 223.0
   * - slow_hot
     - 0.600
     - 1.210
     - 1.284
     - 161.8
   * - slow_cold
     - 0.650
     - 1.236
     - 1.169
     - 177.4
   * - fast_cold
     - 1.192
     - 1.308
     - 1.860
     - 294.7
   * - slow_hot_bcs
     - 0.686
     - 1.212
     - 1.483
     - 154.0

The largest pair is the last inverter's at every corner. With the 8.1 pF
termination of the first cut the same start peaked at 1.435 V on M2 at
fast_cold. The project rows carrier_start and carrier_start_bulk hold these
at every corner.

A carrier that stops for a few periods with en high and the supplies up,
and then starts again, fails the 1.32 V limit on M2's drain to source,
because the termination is still charged when the carrier returns to
networks at rest (Design failures and their fixes, section 7.7). With en
high the carrier therefore stops only after both drain supplies have ramped
to zero (section 6.5).

6.7 Input held at the rail
--------------------------

The input is DC-coupled, so with en high the pad must carry the carrier or
rest low. A pad held at the rail holds M1 on. The park bench's held case
raises en with the pad at the rail and nominal drain supplies, and the
currents it prints are listed below (park bench, held case, extracted blocks,
``signoff run signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 18 18 18 18

   * - Corner
     - M1 (mA)
     - From vbot (mA)
     - From vtop (mA)
     - vdd12 (mA)
   * - tt
     - 326.6
     - 292.7
     - 34.0
     - 0.167
   * - slow_hot
     - 287.6
     - 269.4
     - 18.2
     - 0.142
   * - slow_cold
     - 306.8
     - 291.6
     - 15.2
     - 0.147
   * - fast_cold
     - 358.3
     - 305.2
     - 53.1
     - 0.196
   * - slow_hot_bcs
     - 287.6
     - 269.3
     - 18.3
     - 0.174

That current is DC, four to six times the 64.6 mA mean that the core's
metal is drawn for (section 7), and at fast_cold it is within 3 mA of the
ground band's 361 mA. Releasing the pad from the rail, or lowering en while
it is held, also discharges the feed inductor's current into the drains.
Holding the pad at the rail with en high is therefore not a permitted
condition of use. With en low the pad may sit at the rail (section 6.4).

7 Stress
========

The peak terminal voltages of every device are held with both drain supplies
at 105 % and the corner's own rail. Each peak is the largest over the whole
run from rest, which starts parked and goes through the burst sequence of
section 6.5 before the settled cycles. The table below gives each peak at
every corner, with its limit and the least margin, which is at fast_cold
for every pair (drive bench, extracted blocks, ``signoff run signoff/pa.toml
--release``). Values are in volts.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 11 8 8

   * - Terminal pair
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - slow_hot_bcs
     - Limit
     - Margin
   * - M1 gate to source
     - 1.229
     - 1.163
     - 1.175
     - 1.291
     - 1.164
     - 1.32
     - 0.029
   * - M1 gate to drain
     - 1.230
     - 1.152
     - 1.168
     - 1.291
     - 1.159
     - 1.32
     - 0.029
   * - M1 drain to source
     - 0.858
     - 0.820
     - 0.852
     - 0.899
     - 0.845
     - 1.32
     - 0.421
   * - M2 gate to source
     - 0.953
     - 0.894
     - 0.902
     - 1.008
     - 0.904
     - 1.32
     - 0.312
   * - M2 gate to drain
     - 0.952
     - 0.893
     - 0.901
     - 1.007
     - 0.903
     - 1.32
     - 0.313
   * - M2 drain to source
     - 0.851
     - 0.581
     - 0.688
     - 1.071
     - 0.723
     - 1.32
     - 0.249
   * - Drain or source to bulk
     - 1.654
     - 1.355
     - 1.262
     - 1.890
     - 1.539
     - 2.7
     - 0.810
   * - Last inverter, largest pair (project row)
     - 1.254
     - 1.209
     - 1.235
     - 1.306
     - 1.211
     - 1.32
     - 0.014
   * - Predriver's last stage, largest pair (project row)
     - 1.234
     - 1.167
     - 1.179
     - 1.295
     - 1.167
     - 1.32
     - 0.025

The bulk of both switches is the grounded substrate, so the top drain's
whole swing appears across its junction to bulk, and that row reads the
larger of the intermediate node and the top drain to ground. M1's gate to
source peak is the rail, 1.26 V at fast_cold, plus the gate's overshoot. The
last inverter's largest pair is the gate to drain (\|drv - gbot\|) at
fast_cold, where drv overshoots the rail as its input rises and gbot dips
below ground as the intermediate node falls (Design failures and their
fixes, section 7.2). The pairs that the load networks set stay at or under
1.07 V here, and the gate pairs of M1 and the last inverter take the least
margin (section 11).

Neither switch turns on at zero voltage. At tt with nominal supplies M1
turns on with 0.291 V on the intermediate node and M2 with 0.715 V across
it (drive bench, extracted blocks, ``signoff run signoff/pa.toml --release``).
A turn-on spike sets the peak current in the core's switch ground, which
carries M1's source current. At fast_cold with 105 % supplies the mean is
64.6 mA and the settled peak 238 mA (drive bench), and the largest peak of
any run is 327 mA as the drive stops after en falls (burst bench, section
6.5), all on the extracted blocks in ``signoff run signoff/pa.toml
--release``. The drawn metal
holds the 64.6 mA mean to the current-density rules everywhere, with each
column's Metal1 at 0.30 mA against its 0.36 mA limit, and the bands also
carry the 327 mA peak (section 8.1). The retunes tried toward zero-voltage
turn-on are recorded in Design failures and their fixes, sections 3.2, 3.3
and 8.4. The bottom gate lifts by up to 127 mV while the drain rises at
slow_hot with 105 % supplies (drive bench, schematic core, before the wider
M1 and not repeated since), which is open in section 1.5 of that document.

8 Layout
========

8.1 Drawn core
--------------

The drawn core (pa_core) measures 176.7 by 60.6 um, 10710 um\ :sup:`2`
(bounding box of the GDS of ``signoff run signoff/pa_core.toml
--release``). Its plot is shown below.

.. figure:: pa_core_layout.png
   :width: 100%

   pa_core, drawn by layout/pa_core.py and plotted by layout/plot_layout.py.
   From left to right, the last inverter's PMOS and NMOS, the bottom gate
   bus, M1 with M2 above its middle, the top gate bus, Cg and its series
   rppd.

The core's pins are listed below. Each is a labelled shape on the named
metal.

.. list-table::
   :header-rows: 1
   :widths: 12 16 52

   * - Pin
     - Metal
     - Net
   * - drv
     - Metal2
     - predriver output into the last inverter
   * - gbot
     - Metal2
     - bottom gate (M1) bus
   * - mid
     - TopMetal2
     - intermediate node band (M1 drain, M2 source), to Lfb and M_A
   * - dtop
     - TopMetal2
     - top drain band (M2 drain), to Lft and M_B
   * - gtop
     - TopMetal1
     - top gate, from pa_bias, to Cg
   * - vdd12
     - TopMetal1
     - rail of the last inverter
   * - vss
     - TopMetal2
     - switch ground band, substrate ties, Cg's series rppd

The core contains the last inverter (the PMOS as two 34-finger PCells and
the NMOS as one 30-finger PCell), M1 as six 36-finger PCells sharing their
outer source columns, M2 as one 36-finger PCell, Cg as a 31.6 by 31.6 um
cmim, its 4 by 0.5 um rppd, and the well and substrate ties. TopMetal1 and
TopMetal2 bands over the source and drain stripes carry the switch ground,
the intermediate node and the top drain. By the current-density rules of the
SG13G2 Process Specification, section 2.15, the ground band (TopMetal1
12.78 um and TopMetal2 10.6 um wide) carries 361 mA and the intermediate
band (11.48 and 10.3 um) 337 mA. M2 sits above the intermediate band, 18.3
um above M1's row. A ptap runs under M2 and M1 in the gap between their gate
bars, strapped in Metal1 past M1's right end to the ground band, so that no
part of M2's N+Activ is more than 13.7 um from a substrate tie (at most 20
um by rule LU.b of the SG13G2 Layout Rules, section 7.2). The source and
drain stripes of each switch are 0.24 um apart on Metal3 to Metal5, the
space that rules M3.e to M5.e (section 5.17) set beside lines wider than
0.39 um. The contacts, vias and column metal hold M1's 64.6 mA
mean, and the bands also hold its 327 mA peak (section 7). The layout
script's header gives the arithmetic.

The load networks, every inductor, the networks' supply decoupling and the
pads are not drawn. pa_top carries the wiring between the blocks as
estimates (the routes outside the drawn blocks and 100 fF on each pad) and
the series resistance of the drawn straps, which a capacitance-only
extraction leaves out. The core's straps are 0.054 ohm on the intermediate
node, 0.036 ohm on the switch ground and 0.191 ohm on the top drain, each
with 0.011 ohm of route added.

``signoff run signoff/pa_core.toml --release`` passes DRC with no violation,
matches LVS with 6 devices and 7 ports, and extracts 961 fF of wiring
capacitance. Its row on the core bench holds the bottom gate's 10 to 90 %
edge to 70 ps, with 68.85 ps at slow_hot (extracted core driven by the
extracted predriver into the load networks). The same row of ``signoff run
signoff/pa.toml --release`` reads 69.08 ps at slow_hot_bcs.

8.2 Drawn predriver
-------------------

The drawn predriver (pa_predriver) measures 866.3 by 415.9 um,
360260 um\ :sup:`2` (``signoff run signoff/pa_predriver.toml --release``).
Its plot is shown below.

.. figure:: pa_predriver_layout.png
   :width: 100%

   pa_predriver, drawn by layout/pa_predriver.py. Along the top edge, the
   input termination's twelve cap_cmim, the stages and the enable filter
   above the TopMetal1 ground spine. Below, the damped bank (left), the
   eleven damping rppd in a strip, and the direct bank under the last stage
   (right).

The rail decoupling is thick-oxide NMOS (sg13_hv_nmos), gate on the rail and
channel and bulk on ground: 3408 fingers of 10 um at l = 2 um for the 304 pF
direct bank, and 3527 at l = 4 um for the 608 pF damped bank. The SG13G2
Layout Rules, section 6.11, recommend at most 174800 um\ :sup:`2` of MIM on
a chip, which the load networks and the input termination already use to
about 150000 um\ :sup:`2`, and thin-oxide gates would leak about 46 uA in
park. The input termination stays twelve 52 um cap_cmim beside its rppd,
and the enable filter one 36.5 um cap_cmim. The stages are drawn as the
core's arrays, except the second stage, whose columns run on Metal2 their
whole length with alternating stripes to hold its column current. By the
current-density rules of the SG13G2 Process Specification, section 2.15,
every column, contact and via holds the stage's mean current and every band
and plane its peak at fast_cold with 105 % supplies (last stage 6.0 mA mean
and 47 mA peak, direct bank 127 mA peak, drive bench from rest on the
schematic predriver with its banks still in cap_cmim, a run outside the
sign-off). The layout script's header gives the arithmetic.

The predriver's pins are listed below. The inner nets term, enf and a2 carry
a text with no pin shape, so the extraction keeps their names for the
benches' probes and initial conditions.

.. list-table::
   :header-rows: 1
   :widths: 12 16 52

   * - Pin
     - Metal
     - Net
   * - in
     - Metal3
     - input pad, into the 50 ohm termination
   * - en
     - Metal2
     - enable, into the 5 kohm filter
   * - drv
     - Metal5
     - last stage's output, to the core's last inverter
   * - vdd12
     - TopMetal2
     - rail, at the direct bank and the last stage
   * - vss
     - TopMetal1
     - ground spine

The last stage's own rail, ground and drain straps are 0.257, 0.200 and
0.251 to 0.266 ohm, mostly its Via1 and Via2 cuts. pa_top cannot reach
inside the block, so it carries the larger pull-up or pull-down path,
0.508 ohm, with 6 squares of route in series with drv (0.574 ohm). From the
last stage into the direct bank the planes add 14 mohm on the rail and 32
mohm on ground, which are left out.

``signoff run signoff/pa_predriver.toml --release`` passes DRC with no
violation, matches LVS with 15 devices and 5 ports, and extracts 48.5 pF of
wiring capacitance, most of it in parallel with the banks. Its row runs the
core bench with the drawn predriver into the drawn core and the load
networks, and holds the bottom gate's edge to 70 ps. The edge reads 52.60
ps at tt, 68.85 ps at slow_hot, 61.65 ps at slow_cold and 39.09 ps at
fast_cold.

8.3 Drawn bias block
--------------------

The drawn bias block (pa_bias) measures 89.1 by 30.6 um, 2726 um\ :sup:`2`
(``signoff run signoff/pa_bias.toml --release``). Its plot is shown below.

.. figure:: pa_bias_layout.png
   :width: 100%

   pa_bias, drawn by layout/pa_bias.py. From left to right, the delay's
   cap_cmim and its five rppd strips, the delay, threshold and park gates
   with the header above them, and the divider row with the series rppd
   and the pull-down at its right end.

The four divider units are drawn as eight 6.675 um halves in one row, a
dummy, B1, B2, B3, T, T, B3, B2, B1 and a dummy, so each unit's halves lie
mirror-wise about the row's centre and a linear gradient along the row
leaves the ratio at 0.75. The kit's rppd model counts 35 ohm um for each
head, so two halves (2 x (129.2 x 6.675 + 35) = 1795.2 ohm at 2 um) equal
one 13.62 um unit (1795.1 ohm). Both dummies are shorted to ground. The
delay's 32 kohm is five series strips of 24.34 um. The header carries 0.21
mA mean and 0.70 mA peak, and the pull-down 1.89 mA peak (burst bench at
fast_cold with 105 % supplies), which the block's metal holds by section
2.15. The strap from the divider's tap to the gtop pin is 5.1 ohm, which
pa_top carries in series with the top gate beside the 100 ohm series rppd.

.. list-table::
   :header-rows: 1
   :widths: 12 16 52

   * - Pin
     - Metal
     - Net
   * - gtop
     - Metal2
     - top gate, through the 100 ohm series rppd
   * - en
     - Metal3
     - enable, into the delay and the park gate
   * - vdd12
     - Metal2
     - rail, into the header
   * - vss
     - Metal2
     - ground of the divider, the pull-down and the gates

``signoff run signoff/pa_bias.toml --release`` passes DRC with no
violation, matches LVS with 25 devices and 4 ports, and extracts 124.5 fF
of wiring capacitance. Its row runs the bias bench (drawn bias block, core
and predriver, en rising at 2 ns) and holds the time from en rising to the
top gate within 1 % of 0.75 of the rail, and staying there, to 25 ns. It
reads 14.25 ns at tt, 16.93 ns at slow_hot, 16.61 ns at slow_cold and 11.90
ns at fast_cold. The planted fault of the block draws the first half of the
top unit 0.5 um long, which puts the top gate about 0.9 % low, inside the
row's band, and LVS fails it on the unit's length.

8.4 Sign-off netlist
--------------------

The transistor benches of ``signoff run signoff/pa.toml --release`` load
the project's own extractions of the predriver, the core and the bias block
(Magic, capacitance only, ``make layout``). Each finger array is written as
m copies of one finger, with the
mean junction areas and perimeters of each side and pre_layout = 0, which is
how signoff's own per-finger extraction of the same GDS simulates. One
device of ng fingers would read high, because the kit divides the outer
fringe capacitance by ng, and the kit's default pre_layout = 1 adds an
overlap estimate that the extraction already holds (Design failures and
their fixes, section 4.4). The equal units of a capacitor bank or resistor
array are written as m copies of one unit, which is exact for passives and
for the predriver's thick-oxide banks, whose 6935 fingers all run from
ground to ground. One drive run on the m form took about 19 s of CPU with
only the core drawn, against 3.5 min on the per-finger netlist.

``make compare`` runs the drive bench on both netlists at slow_hot_bcs with
95 % drain supplies, outside CI, and writes the document Netlist comparison.
The sign-off netlist must agree with the per-finger one within 0.05 dB of
output power and 2 ps on each of the bottom gate's edges, and the comparison
fails otherwise. With only the core drawn, both netlists gave 8.691 dBm,
within 0.0001 dB, and their bottom gate edges differed by at most 0.02 ps
(67.82 against 67.84 ps on the rise), so the sign-off netlist was within its
bounds (drive bench, ``make compare``, Netlist comparison). The comparison
has not been repeated with the drawn predriver and bias block.

8.5 Block areas
---------------

The area of each block is listed below, generated by doc/areas.py from the
release runs of the three drawn blocks. The load networks are not drawn,
and their figure is an estimate of their capacitor and resistor area alone,
with the inductors left out.

.. include:: areas.rst

The predriver's rail banks (304 pF direct and 608 pF damped, in
thick-oxide NMOS) take most of the predriver's area. They are sized against
the last inverter's largest pair at fast_cold with 105 % supplies, and the
table below gives that pair for three bank sizes (drive bench, extracted
180-finger core before the wider M1, banks as cap_cmim, runs outside the
sign-off).

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Rail bank
     - Last inverter, largest pair (V)
   * - half
     - 1.320
   * - as drawn
     - 1.315
   * - twice
     - 1.312

Twice the bank gains 3 mV for about another 0.3 mm\ :sup:`2` of thick-oxide
NMOS, so the bank is kept as it is (Design failures and their fixes,
section 8.2).

9 Model
=======

9.1 Switch model
----------------

The Verilog-A switch model, model/pa_switch.va, carries the fine supply
sweeps that are too long for the transistor benches. Each switch is a
four-terminal device whose channel current is

.. math::

   I_{ds} = \beta V_{ov} V_{sat} \tanh(V_{ds}/V_{sat})\,(1 + \lambda |V_{ds}|)
            + V_{ds}/R_{off}

with the smooth overdrive
:math:`V_{ov} = V_{sub} \ln(1 + e^{(V_{gs} - V_t)/V_{sub}})`, the threshold
:math:`V_t = V_{th} + k_{body} V_{sb}` and the saturation voltage
:math:`V_{sat} = \alpha V_{ov} V_{crit} / (\alpha V_{ov} + V_{crit}) + 1\,mV`.
:math:`\beta` is set by the on-resistance Ron at the gate voltage Von, and
the lower of drain and source acts as the source, so the switch conducts
alike in both directions. OpenVAF compiles no transition or timer, so the
turn-on is a smooth function of the gate-source voltage. The drain junction
to bulk is :math:`C(V) = C_{j0} / (1 + V/\phi)^{m}`, continued as a straight
line below :math:`-\phi/2`. The gate charge is
:math:`Q_{gs} = C_{ovs} V_{gs} + \tfrac{1}{2} C_{ch} V_{sub} \ln(1 + e^{(V_{gs} - V_t)/V_{sub}})`,
and :math:`Q_{gd}` is the same with :math:`V_{gd}` and :math:`C_{ovd}`.
`make model` compiles the model into build/model/pa_switch.osdi, which both
configurations load.

The model's core, model/pa_core_model.spice, takes pa_core's place in
pa_top, so the predriver, pa_bias, pa_network, the pads and the wire
estimates stay as they are. M1's gate follows a trapezoid of the design's
edge and duty cycle, 50 ps from 10 to 90 % and 50 %, scaled to the rail and
delayed from the source as the predriver delays it at tt (173 ps). The
trapezoid is a constant of the model and never a waveform taken from the
transistors, so a weak predriver shows up as a model error. M2 keeps its
gate node with its gate charge, the drawn Cg (cap_cmim) with its series
rppd, and pa_bias, so the model turns M2 off where the transistors do. A
constant capacitor from each drain node to ground holds the part of the
node that is not junction, a capacitor between the intermediate node and the
top drain holds M2's drain-source and strap coupling, and the extracted
wiring on the top gate and the last inverter's input are kept as
capacitors.

9.2 Characterisation
--------------------

Both model benches characterise the extracted core at their own corner
before they simulate, with model/characterise.py, and share no results. The
extracted pa_core is simulated with its ports held by sources:

- Triode sweeps at 20 mV give the threshold, turn-on width and
  on-resistance. M2 is swept with its source at 0, 0.15, 0.30, 0.45 and
  0.60 V, and the thresholds at those levels give its body coefficient,
  because threshold and body effect move M2's turn-off by several steps of
  the fine sweep between corners.
- Output curves (drain to 1.2 or 1.4 V, seven gate voltages) give the
  saturation terms.
- Small-signal runs at 2.4 GHz with both switches off give each node's
  capacitance over its swing (intermediate node to 1.4 V, top drain to
  2.6 V), the coupling between them, and each gate's coupling to its drain
  and source. Gate sweeps with drain and source moving together give the
  channel's charge.

The overlaps are the means of the gate couplings over each node's swing
(Design failures and their fixes, section 6.1). The measured couplings to
the gates and across M2 are taken out of each drain node's capacitance
point by point, because their fall with bias has no junction's shape, and
what is left is fitted as a constant plus a junction term,
:math:`C_{const} + C_{j0} / (1 + V/\phi)^{m}`, by relative error. The
constant is the node capacitor of section 9.1. A fitted parameter that ends
on either end of its grid fails the model bench, because the grid and not
the data then sets it. Only lambda and the node constants may rest at zero,
their physical floor. The grid of alpha runs to 10, and the grid of m ends
below 1, the bound that the Verilog-A sets.

Both benches then run the amplifier on transistors and on the model at the
corner's drain supplies, model_psat once at full supply and model at 10 to
100 % in 2.5 % steps on the model and at the four amlin points on
transistors. Each bench exits non-zero when any simulation or fit fails.

9.3 Parameters and agreement
----------------------------

The figures below come from ``signoff run signoff/pa.toml --release``
(model and model_psat benches, characterised from the extracted core). Every
fitted parameter ended inside its grid at every corner.

The junction terms are close to physical. Their built-in potentials, 0.51 to
0.80 V, fall with temperature as a diffused junction's do, and lie near the
kit's 0.71 V for the junction's floor and 0.79 V for its trench edge. The
gradings, 0.215 to 0.305, sit slightly below the kit's 0.31 (floor) and
0.27 (trench edge), because one term stands for the kit's three junction
parts. The constant on the intermediate node (mid to ground below, 219 to
323 fF) is only partly physical against the 393 fF of wiring that the
extraction puts from that node to ground, because the flattest junction part
trades against it. On the top drain the constant sits at or near its floor
of zero (0 to 1.3 fF) against 4.6 fF of wiring. alpha (0.94 to 5.5) is a
fitting shape, and where it exceeds 1 the limit vcrit (0.106 to 0.278 V)
sets the saturation voltage. Because the model's overlaps are constant, its
node capacitance stays within 3.5 to 4.6 % of the transistors' over the
swing on the intermediate node and within 5.5 to 7.1 % on the top drain
(model bench, runs outside the sign-off on an earlier network, not repeated
on the release). The agreement tables are the model's test.

.. include:: model.rst

10 Verification
===============

10.1 Corners
------------

Every row runs at the five corners listed below, unless the row names fewer
with a written reason. The first four are the specification's, and
slow_hot_bcs is the project's own corner, because slow transistors at 85 C
with bcs passives gave the least output power of the crossings of the
ranges. The drain supplies of each corner apply to rows that set none of
their own.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 14 12 20

   * - Corner
     - Process
     - Rail
     - Temperature
     - Passives
     - Drain supplies
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
     - 0.32 / 0.64 V
   * - slow_hot
     - ss
     - 1.14 V
     - 85 C
     - wcs
     - 0.304 / 0.608 V
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - 0.304 / 0.608 V
   * - fast_cold
     - ff
     - 1.26 V
     - -40 C
     - bcs
     - 0.336 / 0.672 V
   * - slow_hot_bcs
     - ss
     - 1.14 V
     - 85 C
     - bcs
     - 0.304 / 0.608 V

Passives means the resistor, capacitor and HBT corners of the PDK together.
``signoff run signoff/pa.toml --release`` ended SIGNOFF PASS with 41 of 41
spec items passed and 4 of 4 planted faults caught, and ``signoff run
signoff/pa_core.toml --release`` ended SIGNOFF PASS with its planted fault
caught.

10.2 Mismatch
-------------

The two mismatch rows run ten samples at tt with fixed seeds (1 to 10), on
the drain efficiency at nominal supplies and on M2's gate to drain peak at
105 % supplies. Their worst values are in section 4. The core's own run
simulates no mismatch.

10.3 Crossings
--------------

Each block's shortest bench was run once, outside CI, at four crossings of
the specification's ranges (ss_cold, ff_hot_low, ss_hot_bcs and
ff_cold_wcs), with the predriver, the core and the bias block extracted and
the networks as their schematic, and so was the park bench (``make
crossings``, on the released design). The figures are in Block benches at
the crossings of the specification's ranges, section 2. signoff printed no
missed row for the bias and drive benches at any crossing. The least output
power at 95 % supplies is 8.72 dBm and the slowest bottom gate edge 69.1 ps,
both at ss_hot_bcs, and M1's gate peaks at 1.29 V at ff_cold_wcs (drive
bench). The predriver bench, whose drains hang on their bond wires with no
network and which no row holds, reads a 70.2 ps fall at ss_hot_bcs and a
53.0 % duty cycle at ff_hot_low, where the drive bench reads 69.1 ps and
52.7 %. The four network rows missed at every crossing, where the
capacitors sit at their corners (M_A's real part 8.22 to 9.35 ohm against
8.36 to 9.24 ohm). They are design checks of the match at nominal
capacitors and are held at tt alone, and the drive rows judge the amplifier
at the capacitor corners.

The park current at ff_hot_low (ff, 85 C) is 7.22 uA, above the 5 uA that
park_current holds at the sign-off corners. It is the subthreshold leakage
of the parked devices, 3.3 uA of it M1's from vbot and 3.4 to 3.9 uA from
vdd12 (park bench at that crossing). It is listed in signoff/pending rather
than mended, because the 5 uA aim is stated at tt, where the park current is
0.42 uA.

10.4 Planted faults
-------------------

Each planted fault is a patch applied to a copy of the project, and the
sign-off must catch it on the row named below. The figures are from the
release runs of the configurations named.

.. list-table::
   :header-rows: 1
   :widths: 18 34 14 34

   * - Fault
     - Slip
     - Must fail
     - Caught with
   * - cg_return_to_mid
     - Cg's series rppd returns to the intermediate node instead of ground,
       in the schematic and the layout alike
     - pout
     - 6.619 dBm at slow_cold, 4 of 5 corners below the limit, 8.610 dBm
       at fast_cold (``signoff run signoff/pa.toml --release``)
   * - gate_bars_metal5
     - gate bars stacked to Metal5 instead of Metal2, which LVS cannot see
     - gbot_edge
     - 72.72 ps at slow_hot_bcs and 72.41 ps at slow_hot, against 69.08
       and 68.86 ps clean, 2 of 5 corners above the limit
       (``signoff run signoff/pa.toml --release``)
   * - last_inverter_quarter
     - last inverter at a quarter of its fingers, in the schematic and the
       layout alike
     - model_psat
     - 4.02 dB at slow_hot, 5 of 5 corners above the limit
       (``signoff run signoff/pa.toml --release``)
   * - gtop_pulldown_on_en
     - the top gate's park pull-down driven by en instead of the park signal,
       in the schematic and the layout alike
     - wake_time
     - the top gate never reaches its bias, so the wake time reads the
       whole 59.8 ns after en at all 5 corners
       (``signoff run signoff/pa.toml --release``)
   * - open_m2_source
     - M2's source cuts to the intermediate-node band left out
     - LVS
     - 9 nets in the layout against 8 in the schematic
       (``signoff run signoff/pa_core.toml --release``)
   * - divider_unit_long
     - the first half of the top divider unit drawn 0.5 um long, which puts
       the top gate about 0.9 % low, inside the gate_ready row's band
     - LVS
     - the top unit is 13.85 um in the layout against 13.35 um in the
       schematic (``signoff run signoff/pa_bias.toml --release``)

The gate-bar fault adds 1.7 to 3.6 ps to the bottom gate's edge, so it
exceeds the 70 ps row at the two hot slow corners and not at tt, slow_cold
or fast_cold. The faulty Cg return costs 1.4 to 2.2 dB of output power at
tt and the slow corners, but only 1.0 dB at fast_cold, where the output
stays 0.61 dB above the 8 dBm row. With the faulty pull-down the output settles about 1.5 dB low
at tt with 105 % supplies (burst bench of the fault's run), so the wake row
catches it through the top gate's bias, not through the output.

The model keeps the design's gate edge, so the weak last inverter shows up
only as the transistors' loss of output power. A clean model error that
reads below the transistors would hide part of that loss, so the clean
signed errors are kept beside the fault's in the table below (model_psat
bench, psat_signed_db, model less transistors, ``signoff run
signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Clean (dB)
     - With the fault (dB)
     - Caught
   * - tt
     - +0.156
     - +1.278
     - yes
   * - slow_hot
     - +0.376
     - +4.023
     - yes
   * - slow_cold
     - +0.280
     - +3.471
     - yes
   * - fast_cold
     - +0.088
     - +0.538
     - yes
   * - slow_hot_bcs
     - +0.201
     - +3.781
     - yes

Every clean error is positive, so none masks the fault. At fast_cold the
fault exceeds the 0.5 dB row by only 0.04 dB.

10.5 What is not checked
------------------------

The following are not checked by any run of the project:

- Noise. No noise analysis is run, and ngspice has no periodic noise
  analysis.
- The inductors' layout. Every inductor is a lumped L and R with a Q of 15
  outside the core.
- The pads and the routes between blocks, which are estimates in pa_top.
- Antenna rules, which no block's DRC runs, and density rules, which no
  block's configuration asks for.
- Resistance inside the drawn predriver and bias block beyond what pa_top
  carries. The last stage's rail and ground straps are folded into the
  0.574 ohm drv strap of section 8.2, and the planes between the last stage
  and the direct bank (14 mohm on the rail, 32 mohm on ground) are left out.
- The predriver bench in the sign-off. No row uses it, and it runs at the
  crossings only. The bias bench holds the gate_ready row of pa_bias.toml.
- The model between the transistor points. The model is held against
  transistor runs at full supply and at the four amlin points of each
  corner, and the fine sweep between them is the model's alone.
- Large-signal gate charge of the model. Its gate charges are fitted to
  small-signal runs at 2.4 GHz, and its M1 gate follows a fixed trapezoid,
  so the predriver's own timing at each corner is not in the model.
- Logic. The design has none, so it has no logic bench or flow.
- en low within a burst for any length but 12 carrier cycles. A low that
  ends close to the park delay (22.0 to 34.1 ns), while the top gate is being
  parked, is not run.
- The en levels of section 3 between the rails. Every bench drives en from
  0 V or the rail.
- The sign-off netlist against the per-finger netlist at other corners,
  supplies and benches. The comparison of section 8.4 runs the drive bench
  at slow_hot_bcs with 95 % supplies alone, outside CI.

10.6 Open items
---------------

The pending list, which CI prints, holds no row of the specification. It
names the stretch row model_line10, which is missed on the model at all
five corners (1.005 to 1.335 dB, worst at slow_cold, against 1 dB) and gates
nothing. Before the wider M1 it was missed at three corners (0.909 to
1.128 dB). Below about 20 % supply the output no longer falls in proportion
to the supplies, because the bottom gate's swing feeds through M1's
gate-drain capacitance into the bottom network, and the wider M1's gate
feeds more of it (the envelope floor of section 6.5). Three neutralisation
attempts that fixed the line on the model cost drain efficiency and put the
gate's duty cycle outside its row, so none was kept (Design failures and
their fixes, section 6.3).

The list also names the work that is not built yet: the three-device
variant's model rows, its drawn core and the faults that come with them
(section 12.9), the second-antenna variant (pa_dual) and its planted fault. It records the park
current at ff and 85 C of section 10.3 (park_current_ff_hot) and the margin
aims of section 11 that are missed (margin_aims). The design notes still
open are the bottom gate lift, the hard turn-on of M2 and the gate drive
fed through to the intermediate node, in Design failures and their fixes,
sections 1.5, 3.2, 3.3 and 6.3.

11 Margin aims
==============

Beyond the specification's limits the design is held to six aims, ranked so
that each gives way only to those above it. They gate nothing. The table
below gives each with its figure from the release run on the extracted blocks
(``signoff run signoff/pa.toml --release``), and the attempts on each are in
Design failures and their fixes, section 8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 46 10

   * - Rank
     - Aim
     - Release figure
     - Met
   * - 1
     - output power at least 8.5 dBm at every corner with 95 % supplies
     - 8.717 dBm at slow_hot_bcs (drive bench)
     - yes
   * - 2
     - every stress pair at most 1.29 V
     - last inverter 1.306 V settled (drive bench) and 1.311 V at wake
       (burst bench), M1's gate 1.291 V (drive bench), carrier start
       1.308 V (start bench), all at fast_cold with 105 % supplies
     - no
   * - 3
     - phase movement at most 18 deg
     - 18.57 deg at slow_hot_bcs, 17.46 deg at slow_hot, 16.40 deg at tt
       (amlin bench)
     - no
   * - 4
     - drain efficiency at least 55 % at tt
     - 52.3 % (drive bench)
     - no
   * - 5
     - M2 turning on with under 0.3 V across it at tt
     - 0.71 V (drive bench)
     - no
   * - 6
     - total DC power at most 42 mW at tt
     - 44.0 mW (drive bench)
     - no

The stress aim is missed on the gate pairs alone. Every pair that the load
networks set is at most 1.07 V on the drive bench, and the last inverter's
and M1's gate pairs are set by drv's overshoot of the rail and gbot's dip
below ground at fast_cold (section 7). The phase aim is missed at
slow_hot_bcs alone. Output power ranks first, and the lower loads that
reach it cost drain efficiency and DC power.

12 Three-device variant, pa3
============================

12.1 Description
----------------

pa3 stacks three sg13_lv_nmos switches, M1 at the bottom (drain n1), M2 in
the middle (drain n2, gate g2) and M3 on top (drain dtop, gate g3), each with
its own class-E network and drain supply: vbot 0.32 V, vmid 0.64 V and vtop
0.96 V, each within 5 % and scaled together. Each switch then sees about
1.2 V, as in the pair. The predriver is the pair's drawn pa_predriver. M3
sits in the kit's isolbox with its p-well on its own source n2 and its deep
n-well on its own drain dtop, so its drain to bulk is its drain-source
voltage and the deep n-well to substrate junction takes dtop. The matches
M_A (T section), M_B (T section) and M_C (series section) join the three
drains at one 50 ohm load, solved for real loads of 10, 80 and 100 ohm with
the drains driven in phase at 1 : 2 : 3. Two series sections into one node
leave no freedom for both real parts, so M_B is a T section too.

Both upper gates take a tracking bias. b2 is the gate-source voltage of a
diode-connected replica of M2 standing on vbot, and b3 that of a replica
standing on vmid, each fed from the rail through 1.5 kohm and a PMOS header.
An R-C between each replica and its gate keeps the carrier off the replica,
which would otherwise rectify it. Cg2 (10 pF) and Cg3 (1.0 pF), each with a
series rppd, set how far each gate follows its source. Only M3 and Cg3
touch g3, which rises above the rail while M3 is off, so the park pull-down
sits at b3. The park gating is the pair's: en falling stops the drive at
once and parks both gates once the drains have rung down. On en rising, a
kick from the rail charges both gates while the park delay's node still
holds its charge, so g3 is up before the first drive pulse.

The blocks are listed in the table below. None of pa3's own blocks is drawn
yet, and pa3_top carries the core's wire estimates.

.. list-table::
   :header-rows: 1
   :widths: 16 74

   * - Block
     - Contents
   * - pa3_core
     - last inverter (NMOS 420 um, PMOS 680 um), M1 (1800 um), M2 (720 um),
       M3 (360 um, bulk on n2), Cg2 10 pF with 25 ohm, Cg3 1.0 pF with
       100 ohm
   * - pa3_bias
     - the pair's park delay and park gate, PMOS header, replicas of 100 um
       on vbot and 80 um on vmid, R-C to each gate, pull-downs at b2 and
       b3, wake kick (30 and 10 um PMOS)
   * - pa3_network
     - three feed inductors, three shunt trims (4.5, 0.5 and 0.5 pF), M_A,
       M_B, M_C, shunt inductor at the output, decoupling of each supply
   * - pa3_top
     - the blocks with the pair's predriver, the isolbox (24 by 14 um), pad
       capacitance and the core's wire estimates

12.2 Results
------------

The worst value of every row over the five corners is given in the README's
table for pa3, from ``signoff run signoff/pa3.toml`` on this machine with
the predriver as its extracted layout and pa3's blocks as schematics. Every
locked row on transistors is met. The model rows have no bench yet and
stand in the pending list (section 12.9). The figures below come from the
same run.

At tt with nominal supplies the output is 9.93 dBm at 43.5 % drain
efficiency, with 22.6 mW from the three drain supplies and 23.6 mW in the
predriver, the last inverter and the bias block. The second and third
harmonics at the output are at -22.6 and -36.6 dBc.

The upper gates' biases follow a rise of the drain supplies slowly, because
each replica node is charged up through its 1.5 kohm feed while its diode
pulls it down at once. In the drive bench, whose supplies ramp from zero in
20 ns and whose window is 30 to 40 cycles after the ramp, g2 is still
rising by about 1 mV a window. A scratch run at slow_hot with 95 % supplies
and 44 more cycles gave 8.65 dBm over cycles 170 to 180, against 8.62 dBm
in the bench's window, so the window reads the output 0.03 dB low. The
function bench's 50 to 100 % step is held by its row, and how fast the
biases follow a faster envelope is not checked.

12.3 Budget
-----------

The budget of the plan is compared with the release run in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 24 36

   * - Item
     - Budget
     - Result (drive bench)
   * - Output power, 95 % supplies, worst corner
     - aim 9.5 dBm, row 8 dBm
     - 8.63 dBm at slow_hot, aim missed by 0.87 dB, row met
   * - Output power, tt, nominal
     - about 10.7 dBm
     - 9.93 dBm
   * - Drain DC power, three supplies, tt
     - about 26 mW
     - 22.6 mW, 43.5 % drain efficiency
   * - Predriver, last inverter and bias, tt
     - at most 23 mW
     - 23.6 mW
   * - Total DC power, tt
     - 49 mW, row 50 mW
     - 46.2 mW, met

The output falls short of the aim because the upper switches carry less than
the budget gave them. Their gate biases are held low enough that the stack
does not oscillate at rest with the output open (section 12.7), and M2 and
M3 then conduct 10.3 and 3.9 mA on average at tt against about 18 and
10.7 mA in the budget. The bottom branch carries the larger share. Three
retunes that raised the upper gates are recorded in Design failures and
their fixes, sections 9.4, 9.5 and 9.9.

12.4 Upper switches at low supply
---------------------------------

Every upper switch turns off at every amlin point at every corner. The
table below gives the least gate-source voltage of M2 and M3 over a settled
cycle at 25 % supply, where it is highest, and the threshold of
sg13_lv_nmos at that corner (threshold bench, drain current 100 nA times
W/L at 50 mV, source on the bulk). M3's bulk is its source, and M2's source
rises with n1, which lifts M2's threshold further (by 30 to 34 mV at 0.3 V
of source to bulk). The least gate-source voltages at 50, 75 and 100 % are
lower still, down to -0.19 V (amlin bench).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - M2 at 25 % (V)
     - M3 at 25 % (V)
     - Threshold (V)
   * - tt
     - 0.318
     - 0.367
     - 0.410
   * - slow_hot
     - 0.339
     - 0.396
     - 0.428
   * - slow_cold
     - 0.405
     - 0.460
     - 0.505
   * - fast_cold
     - 0.310
     - 0.339
     - 0.397
   * - slow_hot_bcs
     - 0.346
     - 0.381
     - 0.428

The supply currents then scale with the supply. At tt vmid's current is
1.12 mA at 25 % and 6.26 mA at full supply, and vtop's 0.85 and 3.86 mA
(amlin bench).

The amlin bench, like the pair's, takes cycles 30 to 40 after en rises. Its
window was checked against a scratch run of 100 cycles measured over cycles
90 to 100, at slow_cold and slow_hot where the wake is slowest: the line
error and phase movement differ by at most 0.04 dB and 0.1 deg.

12.5 Isolation of M3
--------------------

signoff's LVS does not take the kit's isolbox inside a drawn block's
schematic, so the isolbox instance (isosub n2, NWell dtop, bn vss) sits in
pa3_top beside the core, and every bench carries it. Its junctions and M3's
drain junction span M3 from dtop to n2, and the n2 and dtop trims book that
coupling. The project rows iso_forward, burst_iso_forward and
carrier_start_iso_forward hold the forward bias of either junction (n2 over
dtop, or the substrate over dtop) to 0.3 V, under which the junctions and
the vertical PNP that the kit's model leaves out carry no more than
picoamperes. The largest forward bias is 0.085 V (burst bench, fast_cold,
105 %). The deep n-well to substrate reaches 2.29 V (drive bench, fast_cold,
105 %), well inside the isolbox diodes' range in the kit's model file. In
park both junctions are reverse biased by at least 0.32 V (park bench).

The operating point of benches with the drain supplies up failed at the
isolbox's p-well junction at slow_cold and fast_cold, so those decks set n1,
n2 and dtop to their supplies with a .nodeset.

12.6 Switch currents and losses
-------------------------------

The drive bench prints each switch's mean and peak current (M3's is the
current from the network into dtop, M2's adds that into n2, and M1's that
into n1, each with the node's capacitive current) and each element's loss.
The table below gives them at tt with nominal supplies and at fast_cold with
105 % supplies. The core's wire estimates in pa3_top are sized from the
fast_cold figures.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Switch
     - Mean, tt (mA)
     - Peak, tt (mA)
     - Loss, tt (mW)
     - Mean and peak, fast_cold 105 % (mA)
   * - M1
     - 56.9
     - 144
     - 4.47
     - 62.6, 151
   * - M2
     - 10.3
     - 28.4
     - 1.33
     - 11.7, 36.0
   * - M3
     - 3.9
     - 11.4
     - 0.42
     - 4.9, 16.7

At tt the drain supplies deliver 22.6 mW. The feed inductors take 2.00
(Lfb), 0.41 (Lfm) and 0.47 mW (Lft), the matches 1.52 (M_A's series
inductor), 0.16 (M_B's), 0.02 (M_C's) and 0.53 mW (the shunt inductor at
the output), the switches 6.22 mW, and 1.43 mW is left for capacitors,
harmonics and wires. The output takes 9.84 mW.

12.7 Rest state and stability
-----------------------------

With en high and no drive, M2 and M3 conduct from vmid and vtop into vbot.
The quiet bench, with the output open, gives 1.03 to 2.22 mA into vbot over
the corners (1.72 mA at tt, 2.22 mA at fast_cold). With the output open and M2 biased harder at
rest, the stack oscillated near 1.9 GHz through M_A, the output node and
M_C (Design failures and their fixes, section 9.4), so M2's replica stands
on vbot at a low current density, and Cg2 and Cg3 carry series resistance.
The quiet bench now reads at most 0.13 mV (slow_hot). The stability factor
is 1.0034 at its least (slow_cold, at the sweep's 12 GHz end, as for the
pair).

12.8 Planted fault
------------------

The fault tests/faults/pa3_top_kick_on_b2.patch wires the top gate's wake
kick to b2 instead of b3. g3 then comes up through its feed alone after en
rises and reaches its level 0.18 to 0.93 ns after the first drive pulse at
every corner, which the row g3_lead catches (2.7 to 9.9 ns before it on the
kept design). A p-well of M3 tied to ground instead of n2 was tried
first and left: on an earlier cut M3's drain to its bulk then peaked at
2.30 V at fast_cold and 105 %, under the 2.7 V row, and the benches read n2
as the p-well. A replica of g3 standing on vbot was also
tried, and it moved the output power at 95 % by too little to be caught
after the last retune.

12.9 Open items
---------------

The pending list names pa3's model rows (model_line, model_phase,
model_psat, and the stretch row model_line10, which is printed as not
measured), because the switch model of the three-device stack and its
benches come with the drawn core. It also names the drawn core (pa3_core),
whose locked corner file is copied and included by no configuration yet,
the layout fault of the drawn core and the fault that moves a figure of
pa3's model. ``signoff run signoff/pa3.toml`` ends SIGNOFF OPEN on these
alone.

The following are not checked for pa3: the isolation against LVS (the core
is not drawn), the MIM area of pa3's networks and decoupling against the
kit's recommended total, the network's open or shorted output, noise, and
the crossings beyond doc/crossings_pa3.rst.

12.10 Crossings
---------------

pa3's block benches (bias, network, drive and park) ran once at the four
crossings of the specification's ranges, outside CI, with ``make
crossings``, and doc/crossings_pa3.rst holds every figure. The drive bench
gives 8.99 to 9.82 dBm at 95 % supplies there, with every stress pair at
most 1.30 V. The network's branch rows, which are design checks at nominal
capacitors, move with the capacitor corner as the pair's do. The total DC
power is 51.9 mW at ff_cold_wcs, where the specification does not state it.
The park current at ff_hot_low is 6.76 uA, the subthreshold leakage of the
parked devices at ff and 85 C as in the pair, and stands in the pending list
(pa3_park_current_ff_hot).
