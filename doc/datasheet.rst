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
merged into its match. The matches M_A and M_B join both outputs at one 50
ohm load. M2 is a common-gate switch whose gate is held at 0.75 of the rail
by an rppd divider, and the capacitor Cg from the top gate to ground sets
how far that gate follows the intermediate node. An enable, en, parks the
amplifier: with en low the first stage holds M1 off, the divider is opened
and the top gate is pulled to ground, so the supplies see only leakage.

The four blocks and the nets between them are shown below.

::

    vdd12 ------+----------------------+---------------------+
                |                      |                     |
           +----+---------+      +-----+------------+   +----+------+
    in ----| pa_predriver |-drv->| pa_core          |<--| pa_bias   |
    (pad)  | R-C input    |      | last inverter    |   | header,   |
           | termination, |      | gbot -> M1       |   | rppd      |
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

The blocks are listed in the table below. Only pa_core is drawn, and the
sizes are those of the netlists.

.. list-table::
   :header-rows: 1
   :widths: 16 64 10

   * - Block
     - Contents
     - Drawn
   * - pa_predriver
     - R-C input termination (50 ohm rppd and 49 pF cap_cmim), enable filter
       (5 kohm rppd and 2 pF cap_cmim), a NAND of the pad and en, two
       inverters, rail decoupling (304 pF direct, 608 pF through 1.8 ohm)
     - no
   * - pa_core
     - last inverter (NMOS 250 um, PMOS 560 um), M1 (1800 um, 180 fingers),
       M2 (360 um, 36 fingers), Cg (1.5 pF) with a 50 ohm series rppd
     - yes
   * - pa_bias
     - en inverter, PMOS header (160 um), four equal 1.8 kohm rppd units
       from the rail, a 100 ohm series rppd to the top gate, NMOS pull-down
       (4 um) on the top gate
     - no
   * - pa_network
     - feed inductors, class-E shunt trims, M_A (T section), M_B (series
       section), shunt inductor at the output, supply decoupling, lumped
       inductors with a Q of 15
     - no

At tt with nominal supplies the output is 9.16 dBm, the drain supplies take
15.5 mW and the predriver takes 22.1 mW (drive bench, extracted core,
``signoff run signoff/pa.toml --release``).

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
     - first stage of pa_predriver through a 5 kohm and 2 pF filter, en
       inverter of pa_bias (10 fF route estimate)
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
and its timing are in section 6.5.

4 Electrical characteristics
============================

The table below gives every row of the sign-off, with the worst value over
the corners, the corner and supplies where it occurs, and its margin to the
limit in the row's unit (positive when met). It is generated from the run's
values and report by doc/characteristics.py. Every figure comes from
``signoff run signoff/pa.toml --release`` at the five corners of section 10.1, and the
two mismatch rows from ten fixed-seed samples at tt. The transistor benches
ran with pa_core as its extracted layout (capacitance only) and the
predriver, bias divider and load networks as schematics. signoff prints
"met on the schematic" and writes netlist=schematic in its values for every
row, because three of the four blocks are schematics, but the core in those
runs is the extracted one. The network rows ran on the pa_network schematic
alone. Rows marked (project row) are the project's own, and the others are
the specification's limits. The model rows ran on the switch model of
section 9, characterised at each corner from the extracted core. The stretch
row model_line10 is missed at three corners and gates nothing (section
10.6).

.. include:: characteristics.rst

The output's second and third harmonics at each corner's nominal drain
supplies are listed below (drive bench, extracted core, ``signoff run
signoff/pa.toml --release``). The load networks are the only filter, and no
row holds the harmonics.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Second (dBc)
     - Third (dBc)
   * - tt
     - -21.0
     - -37.9
   * - slow_hot
     - -22.9
     - -38.8
   * - slow_cold
     - -22.8
     - -38.3
   * - fast_cold
     - -19.0
     - -36.3
   * - slow_hot_bcs
     - -20.0
     - -36.1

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
   the transistors with the extracted core.

.. figure:: phase.png
   :width: 90%

   Output phase against the drain supply scale, taken from the phase at
   full supply, drawn by doc/plots.py from ``signoff run signoff/pa.toml
   --release`` (model bench). Lines are the switch model at each corner,
   and markers the transistors at tt with the extracted core.

.. figure:: waveforms.png
   :width: 90%

   Waveforms of the switch pair at nominal supplies, drawn by doc/plots.py
   from the drive bench at tt of ``signoff run signoff/pa.toml --release``,
   extracted core.

6 Supply interface
==================

6.1 Rest current
----------------

With en high and the input at rest M1 is off, but M2 conducts from vtop into
vbot. The vbot modulator must therefore sink that current whenever en is
high and both supplies are up. With en low the top gate is pulled to ground
and nothing flows from vtop into vbot (section 6.4). The table below gives
the rest currents with en high printed by the quiet bench (input at rest,
output open, the corner's nominal supplies, extracted core,
``signoff run signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - Corner
     - vtop into vbot (mA)
     - vdd12 (mA)
   * - tt
     - 4.71
     - 0.167
   * - slow_hot
     - 2.46
     - 0.143
   * - slow_cold
     - 0.740
     - 0.146
   * - fast_cold
     - 8.01
     - 0.196
   * - slow_hot_bcs
     - 2.45
     - 0.174

6.2 Supply currents over the sweep
----------------------------------

The mean currents of both drain supplies over the supply sweep come from the
model bench's fine sweep and are given in section 9.3. M2 stays on for the
whole cycle at low supply, so the top path feeds the intermediate node and
vbot sinks current below about 13 % at tt on the model (0.16 mA at 10 %).
The drain efficiency, taken from the net power of both supplies, reads high
there (53 % at 10 %), because the vbot supply takes power back. At the four
points of the amlin bench on transistors (25, 50, 75 and 100 %) vbot sources
current at every corner, least at fast_cold and 25 % (0.049 mA) (amlin
bench, extracted core, ``signoff run signoff/pa.toml --release``).

6.3 Envelope response
---------------------

The function bench drives the amplifier while both drain supplies ramp from
50 to 100 % in 5 ns, and compares the output fundamental over carrier cycles
30 to 40 with cycles 90 to 100. The ideal step is 6.02 dB. The steps at each
corner are listed below (function bench, extracted core,
``signoff run signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Corner
     - Step (dB)
   * - tt
     - 6.160
   * - slow_hot
     - 6.036
   * - slow_cold
     - 5.854
   * - fast_cold
     - 6.210
   * - slow_hot_bcs
     - 6.056

6.4 Park mode
-------------

With en low the first stage, a NAND of the pad and en, holds drv high, so the
last inverter holds M1's gate low whatever the pad does. In pa_bias a PMOS
header opens the divider and an NMOS pulls the top gate to ground, so M2 is
off too. Every node then sits at a rail and each supply delivers only
leakage. The park bench holds en low with the pad at 0 V, at the rail and
driven by the carrier, at nominal and at 105 % drain supplies, and takes each
supply's mean current over the last ten carrier cycles of a 25 ns
transient. The table below gives the worst sum of the three supply currents
over those six cases, and the largest terminal pair of any device (park
bench, extracted core, ``signoff run signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 26 26

   * - Corner
     - Park current (uA)
     - Largest pair (V)
   * - tt
     - 0.277
     - 1.204
   * - slow_hot
     - 0.303
     - 1.145
   * - slow_cold
     - 0.149
     - 1.144
   * - fast_cold
     - 0.238
     - 1.263
   * - slow_hot_bcs
     - 0.323
     - 1.144

The project row park_current holds the park current to 5 uA at every corner,
and park_stress holds every pair to 1.32 V. A pad that carries the carrier
adds about 0.17 uA from vdd12 at tt, because its edges charge the first
stage's gates. The park current at ff and 85 C is recorded in Block benches
at the crossings of the specification's ranges.

6.5 Burst sequence
------------------

A burst starts in park with both drain supplies at zero. The steps and their
least spacing are listed below. The drive bench runs every transistor row in
this order from rest, with each spacing at its least value, and the burst
bench runs the whole sequence at 105 % drain supplies at every corner.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Step
     - Event
     - Timing
   * - 1
     - en rises
     - the top gate is within 1 % of its bias after 14 ns at tt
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
     - after step 6

A ramp shorter than 20 ns pumps the top gate through M2's gate capacitance
and lifts M2's drain-source peak. At fast_cold with 105 % supplies it read
1.366 V with a 5 ns ramp against 1.193 V with 20 ns (drive bench runs
outside the sign-off, before the predriver's last sizes, Design failures and
their fixes, section 7.3). The waveforms of the whole sequence at tt are
shown below.

.. figure:: burst.png

   Burst sequence at tt with 105 % drain supplies: en and the carrier source,
   both drain supplies, the output, and M2's drain-source voltage with its
   gate (burst bench, extracted core, ``signoff run signoff/pa.toml
   --release``).

The burst bench also raises en while the carrier runs and both supplies are
already at 105 %. Its wake time runs from en rising until the output stays
within 1 dB of its settled amplitude and the top gate's cycle mean stays
within 2 % of 0.75 of the rail. The table below gives the wake time and the
largest terminal pair over both runs (burst bench, extracted core,
``signoff run signoff/pa.toml --release``).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 22

   * - Corner
     - Wake (ns)
     - Largest pair (V)
     - Drain to bulk (V)
   * - tt
     - 12.3
     - 1.255
     - 1.848
   * - slow_hot
     - 15.2
     - 1.216
     - 1.641
   * - slow_cold
     - 15.7
     - 1.243
     - 1.573
   * - fast_cold
     - 10.2
     - 1.317
     - 2.019
   * - slow_hot_bcs
     - 11.5
     - 1.220
     - 1.747

The top gate sets the wake time at every corner. The largest pair belongs
to the last inverter at every corner, and at fast_cold it is its gate to
drain during the wake (1.312 V through the sequence). The project rows wake_time
(50 ns), burst_stress (1.32 V) and burst_bulk (2.7 V) hold these at every
corner.

6.6 Carrier start with the supplies up
--------------------------------------

A carrier that starts while both drain supplies are already up is outside
the burst sequence, but it is held too. While the input termination's 49 pF
charges, the pad swings about a threshold that moves to its settled place,
so the first gate pulses are short and the networks ring up gently. At 105 %
drain supplies the start bench gives the largest pairs below (start bench,
extracted core, ``signoff run signoff/pa.toml --release``), so the carrier
may start at any drain supply up to 105 %.

.. list-table::
   :header-rows: 1
   :widths: 20 22 22 22

   * - Corner
     - M2 drain to source (V)
     - Largest pair (V)
     - Drain to bulk (V)
   * - tt
     - 1.045
     - 1.253
     - 1.808
   * - slow_hot
     - 0.774
     - 1.212
     - 1.589
   * - slow_cold
     - 0.667
     - 1.236
     - 1.494
   * - fast_cold
     - 1.280
     - 1.312
     - 1.985
   * - slow_hot_bcs
     - 0.858
     - 1.218
     - 1.705

With the 8.1 pF termination of the first cut the same start peaked at
1.435 V on M2 at fast_cold. The project rows carrier_start and
carrier_start_bulk hold these at every corner.

6.7 Input held at the rail
--------------------------

The input is DC-coupled, so with en high the pad must carry the carrier or
rest low. A pad held at the rail holds M1 on. At fast_cold with nominal
drain supplies M1 then carries 303 mA, 254 mA from vbot and 49 mA from vtop
(park bench, held case, extracted core, ``signoff sim signoff/pa.toml park
--corner fast_cold``), above the 234 mA that the core's ground band is drawn
for. Releasing the pad from the rail, or lowering en while it is held, also
discharges the feed inductor's current into the drains. Holding the pad at
the rail with en high is therefore not a permitted condition of use. With en
low the pad may sit at the rail (section 6.4).

7 Stress
========

The peak terminal voltages of every device are held with both drain supplies
at 105 % and the corner's own rail. Each peak is the largest over the whole
run from rest, which starts parked and goes through the burst sequence of
section 6.5 before the settled cycles. The table below gives each peak at
every corner, with its limit and the least margin, which is at fast_cold
for every pair (drive bench, extracted core, ``signoff run signoff/pa.toml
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
     - 1.237
     - 1.172
     - 1.186
     - 1.299
     - 1.173
     - 1.32
     - 0.021
   * - M1 gate to drain
     - 1.238
     - 1.163
     - 1.180
     - 1.299
     - 1.168
     - 1.32
     - 0.021
   * - M1 drain to source
     - 0.936
     - 0.888
     - 0.915
     - 0.981
     - 0.923
     - 1.32
     - 0.339
   * - M2 gate to source
     - 0.951
     - 0.895
     - 0.903
     - 1.009
     - 0.910
     - 1.32
     - 0.311
   * - M2 gate to drain
     - 0.951
     - 0.895
     - 0.903
     - 1.008
     - 0.909
     - 1.32
     - 0.312
   * - M2 drain to source
     - 1.028
     - 0.823
     - 0.721
     - 1.200
     - 0.900
     - 1.32
     - 0.120
   * - Drain or source to bulk
     - 1.848
     - 1.641
     - 1.573
     - 2.019
     - 1.747
     - 2.7
     - 0.681
   * - Last inverter, largest pair (project row)
     - 1.255
     - 1.216
     - 1.243
     - 1.312
     - 1.219
     - 1.32
     - 0.008
   * - Predriver's last stage, largest pair (project row)
     - 1.237
     - 1.172
     - 1.185
     - 1.300
     - 1.174
     - 1.32
     - 0.020

The bulk of both switches is the grounded substrate, so the top drain's
whole swing appears across its junction to bulk, and that row reads the
larger of the intermediate node and the top drain to ground. M1's gate to
source peak is the rail, 1.26 V at fast_cold, plus the gate's overshoot. The
peaks of M1's gate to drain and of M2's gate come from the first carrier
cycles and the supply ramp, where they stand 0.02 to 0.17 V above their
settled values. The last inverter's largest pair is the gate to drain
(|drv - gbot|) at fast_cold, where drv overshoots the rail as its input
rises and gbot dips below ground as the intermediate node falls (Design
failures and their fixes, section 7.2).

Neither switch turns on at zero voltage. At tt with nominal supplies M1
turns on with 0.261 V on the intermediate node and M2 with 0.923 V across
it (drive bench, extracted core). A turn-on spike sets the peak current in
the core's switch ground, which carries M1's source current. That peak is
185.7 mA at fast_cold with 105 % supplies, where the mean is 53.7 mA (drive
bench, extracted core). The drawn metal is sized for 53 mA mean and 187 mA
peak (section 8). At 53.7 mA each column's Metal1 carries 0.30 mA against
its 0.36 mA limit, and the bands are to be widened before the loads are
lowered (signoff/pending, metal_bands). The retunes tried toward zero-voltage turn-on are recorded in
Design failures and their fixes, sections 3.2 and 3.3. The bottom gate
lifts by up to 127 mV while the drain rises at slow_hot with 105 % supplies
(drive bench, schematic), which is open in section 1.5 of that document.

8 Layout
========

The drawn core (pa_core) measures 149.7 by 51.7 um, 7740 um\ :sup:`2`
(bounding box of the GDS of ``signoff run signoff/pa_core.toml --release``). Its plot
is shown below.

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

The core contains the last inverter (the PMOS as two 28-finger PCells and
the NMOS as one 25-finger PCell), M1 as six 30-finger PCells sharing their
outer source columns, M2 as one 36-finger PCell, Cg as a 31.6 by 31.6 um
cmim, its 4 by 0.5 um rppd, and the well and substrate ties. TopMetal1 and
TopMetal2 bands over the source and drain stripes carry the switch ground,
the intermediate node and the top drain. The switch metal, contacts and
vias are sized for 53 mA mean and 187 mA peak in M1 by the current-density
rules of the SG13G2 Process Specification, section 2.15.

The predriver's three inverters, the input termination, the bias divider, the
load networks, every inductor, the supply decoupling and the pads are not
drawn. pa_top carries their wiring as estimates (the routes outside the
core and 100 fF on each pad) and the series resistance of the drawn straps,
which a capacitance-only extraction leaves out.

``signoff run signoff/pa_core.toml --release`` passes DRC with no violation, matches
LVS with 6 devices and 7 ports, and extracts 821.5 fF of wiring capacitance.
Its row on the core bench holds the bottom gate's 10 to 90 % edge to 70 ps,
with 66.71 ps at slow_hot (extracted core driven by the predriver into the
load networks). The transistor benches of ``signoff run signoff/pa.toml --release``
load the project's own extraction (Magic, capacitance only), in which the
parallel fingers of each device are merged into one device of ng fingers.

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
capacitor between the intermediate node and the top drain holds M2's
drain-source and strap coupling, and the extracted wiring on the top gate
and the last inverter's input are kept as capacitors.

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

The overlaps are the means of the gate couplings over each node's swing,
and each junction takes what the overlaps leave of its node's capacitance
(Design failures and their fixes, section 6.1). Both benches then run the
amplifier on transistors and on the model at the corner's drain supplies,
model_psat once at full supply and model at 10 to 100 % in 2.5 % steps on
the model and at the four amlin points on transistors. Each bench exits
non-zero when any simulation fails.

9.3 Parameters and agreement
----------------------------

The figures below come from ``signoff run signoff/pa.toml --release``
(model and model_psat benches, characterised from the extracted core). Note
that the junction grading mj sits at the top of its fit range (0.945) at
every corner, and M1's alpha at the top of its range (3) at the slow
corners, where the velocity-saturated limit vcrit sets the saturation
voltage alone. These are fitted shapes rather than physical values, and the
agreement tables are the model's test.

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
Both ``signoff run signoff/pa.toml --release`` and ``signoff run
signoff/pa_core.toml --release`` ended SIGNOFF PASS.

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
ff_cold_wcs), with the extracted core and the other blocks as schematics,
and so was the park bench. The figures are in Block benches at the
crossings of the specification's ranges, section 2. signoff printed no
missed row for the predriver, bias and drive benches at any crossing. The
four network rows missed at every crossing, where the capacitors sit at
their corners. They are design checks of the match at nominal capacitors
and are held at tt alone, and the drive rows judge the amplifier at the
capacitor corners. The park current at ff_hot_low (ff, 85 C) is 6.18 uA,
above the 5 uA that park_current holds at the sign-off corners. It is the
leakage of the parked devices (2.7 uA of it M1's from vbot), and it is
listed in signoff/pending rather than mended, because the 5 uA aim is
stated at tt.

10.4 Planted faults
-------------------

Each planted fault is a patch applied to a copy of the project, and the
sign-off must catch it on the row named below. The figures are from the
same runs of both configurations.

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
     - 6.662 dBm at slow_cold, 4 of 5 corners below the limit
       (``signoff run signoff/pa.toml --release``)
   * - gate_bars_metal5
     - gate bars stacked to Metal5 instead of Metal2, which LVS cannot see
     - gbot_edge
     - 70.30 ps at slow_hot_bcs, 1 of 5 corners above the limit, by 0.3 ps
       (``signoff run signoff/pa.toml --release``)
   * - last_inverter_quarter
     - last inverter at a quarter of its fingers (NMOS 60 um, PMOS 140 um),
       in the schematic and the layout alike
     - model_psat
     - 3.21 dB at slow_hot, 4 of 5 corners above the limit
       (``signoff run signoff/pa.toml --release``)
   * - gtop_pulldown_on_en
     - the top gate's park pull-down driven by en instead of its inverse
     - wake_time
     - the top gate stays near 0.1 V and never reaches its bias, so the
       wake time reads the whole 59.8 ns after en at all 5 corners
       (``signoff run signoff/pa.toml --release``)
   * - open_m2_source
     - M2's source cuts to the intermediate-node band left out
     - LVS
     - 9 nets in the layout against 8 in the schematic
       (``signoff run signoff/pa_core.toml --release``)

The gate-bar fault adds about 3.2 ps to the bottom gate's edge. The
predriver retuned for the park mode made the clean edge 1.8 ps faster, so
the fault now exceeds the 70 ps row at slow_hot_bcs alone, by 0.3 ps
(69.88 ps at slow_hot). With the faulty pull-down the output still settles
about 1.1 dB low at tt with 105 % supplies (burst bench, run outside the
sign-off), so the wake row catches it through the top gate's bias, not
through the output.

The model keeps the design's gate edge, so the weak last inverter shows up
only as the transistors' loss of output power. A clean model error that
reads below the transistors would hide part of that loss, so the clean
signed errors are kept beside the fault's in the table below (model_psat
bench, psat_signed_db, model less transistors).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Clean (dB)
     - With the fault (dB)
     - Caught
   * - tt
     - +0.113
     - +1.038
     - yes
   * - slow_hot
     - +0.247
     - +3.205
     - yes
   * - slow_cold
     - +0.129
     - +2.902
     - yes
   * - fast_cold
     - +0.090
     - +0.431
     - no
   * - slow_hot_bcs
     - +0.136
     - +2.946
     - yes

Every clean error is positive, so none masks the fault. At fast_cold the
faulty inverter still drives M1's gate in 113 ps (drive bench at nominal
supplies, run outside the sign-off before the park mode and not repeated
since), and the transistors lose only 0.32 dB.

10.5 What is not checked
------------------------

The following are not checked by any run of the project:

- Noise. No noise analysis is run, and ngspice has no periodic noise
  analysis.
- The inductors' layout. Every inductor is a lumped L and R with a Q of 15
  outside the core.
- The pads and the routes between blocks, which are estimates in pa_top.
- Antenna rules, which the core's DRC does not run, and density rules,
  which the core's configuration does not ask for.
- The predriver and bias benches in the sign-off. No row uses them, and
  they run at the crossings only.
- The model between the transistor points. The model is held against
  transistor runs at full supply and at the four amlin points of each
  corner, and the fine sweep between them is the model's alone.
- Large-signal gate charge of the model. Its gate charges are fitted to
  small-signal runs at 2.4 GHz, and its M1 gate follows a fixed trapezoid,
  so the predriver's own timing at each corner is not in the model.
- Logic. The design has none, so it has no logic bench or flow.
- en falling while the carrier runs with the drain supplies up, and en
  toggling within a burst. The burst bench lowers en only after the carrier
  and the supplies have stopped, as section 6.5 asks.
- The en levels of section 3 between the rails. Every bench drives en from
  0 V or the rail.
- The signoff's own per-finger extraction. Every transistor row ran on the
  project's merged extraction, which read 0.22 dB of output power above the
  per-finger netlist at slow_hot_bcs with 95 % supplies before the park mode
  (signoff/pending, per_finger_netlist).

10.6 Open items
---------------

The pending list, which CI prints, holds no row of the specification. It
names the stretch row model_line10, which is missed on the model at three of
five corners (worst 1.128 dB at slow_hot_bcs, against 1 dB) and gates
nothing. Below about 20 % supply the output no longer falls in proportion to
the supplies, because the bottom gate's swing feeds through M1's gate-drain
capacitance into the intermediate node. Three neutralisation attempts that
fixed the line on the model cost drain efficiency and put the gate's duty
cycle outside its row, so none was kept (Design failures and their fixes,
section 6.3).

The list also names work that is not built yet: the comparison of the merged
and per-finger extractions (per_finger_netlist), a model fit whose
parameters may not end on their grid's edge (model_fit_grid), wider metal
bands for more output current (metal_bands), and the drawn predriver and
bias divider (pa_predriver_layout, pa_bias_layout). The design notes still
open are the bottom gate lift and the hard turn-on of M2, in Design failures
and their fixes, sections 1.5, 3.2 and 3.3.
