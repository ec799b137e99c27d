# bridgestack: 2.4 GHz stacked class-E driver amplifier

This is a 2.4 GHz supply-modulated driver amplifier for the polar transmitter
of a low-power radio on IHP SG13G2. A two-device stack of sg13_lv_nmos
switches runs as a multi-output stacked class-E stage, so each switch has its
own class-E load network and drain supply (vbot for the bottom, vtop for the
top). The two outputs are combined into one 50 ohm load. The output amplitude
follows the two modulated drain supplies with no predistortion or trim. An
enable, en, parks the amplifier between bursts, and the supplies then see
only leakage.

The design comes in two variants. The pair, described first, is the
two-device stack and signs off with every block but the networks drawn. The
three-device variant pa3 adds a third switch in the kit's isolated p-well,
with its own network and drain supply (vmid), and runs on schematics around
the pair's drawn predriver (section "The three-device variant, pa3" below).

```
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
```

## Results

The table below gives the worst value of each row over the five corners of
signoff/pa.toml (typical, slow hot, slow cold, fast cold and slow hot with bcs
passives). Every figure comes from the run `signoff run signoff/pa.toml
--release` on this machine. The transistor rows ran with the predriver, the
core and the bias block as their extracted layouts (capacitance only, each
finger array as m copies of one finger) and the load networks as their
schematic, which is how the design is built (the networks and their
inductors are not drawn). The last column says which blocks each row ran
extracted. The model rows ran on the Verilog-A switch model, characterised
at each corner from the extracted core, with the extracted predriver and
bias block around it. signoff labels every row "met on the schematic"
because the networks are a schematic. The drain supplies are 0.32 V and
0.64 V, scaled as each row states.

| Row | Condition | Worst | Corner | Limit | Margin | Netlist |
|---|---|---|---|---|---|---|
| Output power | both supplies at 95 % | 8.72 dBm | slow_hot_bcs | at least 8 dBm | 0.72 dB | predriver, core and bias extracted |
| Drain efficiency | nominal supplies | 47.9 % | slow_hot | at least 30 % | 17.9 points | predriver, core and bias extracted |
| Drain efficiency, 10 mismatch samples | nominal supplies | 52.2 % | tt | at least 30 % | 22.2 points | predriver, core and bias extracted |
| Drain efficiency, stretch | nominal supplies, tt | 52.3 % | tt | at least 40 % | 12.3 points | predriver, core and bias extracted |
| Total DC power, predriver included | nominal supplies | 44.0 mW | tt | at most 50 mW | 6.0 mW | predriver, core and bias extracted |
| Peak Vgs of M1, from rest | both supplies at 105 % | 1.291 V | fast_cold | at most 1.32 V | 29 mV | predriver, core and bias extracted |
| Peak Vgd of M1, from rest | both supplies at 105 % | 1.291 V | fast_cold | at most 1.32 V | 29 mV | predriver, core and bias extracted |
| Peak Vds of M1, from rest | both supplies at 105 % | 0.899 V | fast_cold | at most 1.32 V | 421 mV | predriver, core and bias extracted |
| Peak Vgs of M2, from rest | both supplies at 105 % | 1.008 V | fast_cold | at most 1.32 V | 312 mV | predriver, core and bias extracted |
| Peak Vgd of M2, from rest | both supplies at 105 % | 1.007 V | fast_cold | at most 1.32 V | 313 mV | predriver, core and bias extracted |
| Peak Vgd of M2, 10 mismatch samples | both supplies at 105 % | 0.954 V | tt | at most 1.32 V | 366 mV | predriver, core and bias extracted |
| Peak Vds of M2, from rest | both supplies at 105 % | 1.071 V | fast_cold | at most 1.32 V | 249 mV | predriver, core and bias extracted |
| Peak drain or source to bulk, from rest | both supplies at 105 % | 1.89 V | fast_cold | at most 2.7 V | 0.81 V | predriver, core and bias extracted |
| Amplitude line, 25 to 100 % | four points | 0.380 dB | slow_cold | at most 1 dB | 0.62 dB | predriver, core and bias extracted |
| Phase movement, 25 to 100 % | four points | 18.6 deg | slow_hot_bcs | at most 20 deg | 1.4 deg | predriver, core and bias extracted |
| Stability factor mu, 0.1 to 12 GHz | input at threshold | 1.0044 | slow_cold | above 1 | 0.0044 | predriver, core and bias extracted |
| Swing with no drive, output open | rails ramped from zero | 0.15 mV | slow_hot | at most 1 mV | 0.85 mV | predriver, core and bias extracted |
| Output step, supplies 50 to 100 % | whole circuit | 5.43 to 6.15 dB | all corners | 4.02 to 8.02 dB | 1.41 dB | predriver, core and bias extracted |
| Model amplitude line, 25 to 100 % | 2.5 % steps | 0.262 dB | slow_cold | at most 1 dB | 0.74 dB | model core, predriver and bias extracted |
| Model phase movement, 25 to 100 % | 2.5 % steps | 18.6 deg | slow_hot_bcs | at most 20 deg | 1.4 deg | model core, predriver and bias extracted |
| Model amplitude line, 10 to 100 %, stretch | 2.5 % steps | 1.336 dB | slow_cold | at most 1 dB | missed by 0.34 dB | model core, predriver and bias extracted |
| Model against transistors, saturated power | corner's supplies | 0.376 dB | slow_hot | at most 0.5 dB | 0.12 dB | model core, and predriver, core and bias extracted |
| Model against transistors at the amlin points (project row) | 25, 50, 75, 100 % | 0.376 dB | slow_hot | at most 0.5 dB | 0.12 dB | model core, and predriver, core and bias extracted |
| Model phase against transistors (project row) | 25, 50, 75 % | 0.67 deg | slow_cold | at most 5 deg | 4.3 deg | model core, and predriver, core and bias extracted |
| Bottom gate edge, 10 to 90 % (project row) | corner's supplies | 69.1 ps | slow_hot_bcs | at most 70 ps | 0.9 ps | predriver, core and bias extracted |
| Bottom gate duty cycle (project row) | corner's supplies | 48.8 to 52.1 % | all corners | 47 to 53 % | 0.88 points | predriver, core and bias extracted |
| Last inverter, largest pair (project row) | both supplies at 105 % | 1.306 V | fast_cold | at most 1.32 V | 14 mV | predriver, core and bias extracted |
| Predriver's last stage, largest pair (project row) | both supplies at 105 % | 1.295 V | fast_cold | at most 1.32 V | 25 mV | predriver, core and bias extracted |
| Park current, en low (project row) | pad low, at the rail or driven, 100 and 105 % | 0.48 uA | slow_hot_bcs | at most 5 uA | 4.52 uA | predriver, core and bias extracted |
| Largest pair in park (project row) | as above | 1.262 V | fast_cold | at most 1.32 V | 58 mV | predriver, core and bias extracted |
| Largest pair, burst sequence, wake, en falling and en toggling (project row) | both supplies at 105 % | 1.311 V | fast_cold | at most 1.32 V | 9 mV | predriver, core and bias extracted |
| Drain to bulk, the same runs (project row) | both supplies at 105 % | 1.91 V | fast_cold | at most 2.7 V | 0.79 V | predriver, core and bias extracted |
| Wake time, en to settled output and top gate (project row) | carrier running, 105 % | 15.2 ns | slow_hot | at most 50 ns | 34.8 ns | predriver, core and bias extracted |
| Park delay, en falling to top gate parked (project row) | carrier running, 105 % | 22.0 to 34.1 ns | fast_cold, slow_cold | 15 to 40 ns | 5.9 ns | predriver, core and bias extracted |
| Top gate after en low for 12 cycles (project row) | carrier running, 105 % | 0.7481 to 0.7490 of the rail | all corners | 0.735 to 0.765 | 0.0131 | predriver, core and bias extracted |
| Largest pair, carrier start with supplies up (project row) | both supplies at 105 % | 1.308 V | fast_cold | at most 1.32 V | 12 mV | predriver, core and bias extracted |
| Drain to bulk, carrier start (project row) | both supplies at 105 % | 1.86 V | fast_cold | at most 2.7 V | 0.84 V | predriver, core and bias extracted |

Every stress figure is the largest over the whole run from rest: the drive
bench starts parked and runs the burst sequence (en, carrier, both drain
supplies ramped from zero in 20 ns) before its settled cycles, and the burst
bench adds en falling and en low for 12 carrier cycles with the carrier
running and the supplies up.

At tt with nominal supplies the output is 9.89 dBm with 52.3 % drain
efficiency, the predriver takes 25.4 mW, and the second and third harmonics
are at -22.3 and -38.9 dBc (drive bench, extracted blocks). With the carrier
running and both drain supplies at zero the output is -10.2 dBm at tt, 20.5
dB under full output (burst bench). The datasheet, doc/datasheet.rst, holds
every row with its margin, the model's parameters and agreement at each
corner, the typical curves, the block areas and the layout.

The netlist that signs off agreed with signoff's per-finger extraction of the
same GDS to 0.01 mdB of output power and 0.02 ps of gate edge at slow_hot_bcs
with 95 % supplies when only the core was drawn (`make compare` writes
doc/netlist_comparison.rst). The comparison has not been repeated with the
drawn predriver, whose banks hold 6935 fingers.

### Design aims

Beyond the limits the design has six ranked aims, each of which gives way
only to those above it. None is a gate. The table gives each aim's release
figure. Every missed aim has three or more recorded attempts in
doc/failures.rst, section 8.

| Order | Aim | Figure | Where | State |
|---|---|---|---|---|
| 1 | Output power at least 8.5 dBm, 95 % supplies, every corner | 8.72 dBm | slow_hot_bcs | met |
| 2 | Every stress pair at most 1.29 V | 1.311 V (last inverter at wake), 1.291 V (M1's gate); the pairs that the networks set at most 1.07 V on the drive bench and 1.19 V at carrier start | fast_cold, 105 % | missed, 8.2 |
| 3 | Phase movement at most 18 deg | 18.6 deg (17.4 at slow_cold, 16.4 at tt) | slow_hot_bcs | missed, 8.7 |
| 4 | Drain efficiency at least 55 % | 52.3 % | tt | missed, 8.3 |
| 5 | M2 turning on under 0.3 V | 0.71 V | tt | missed, 8.4 |
| 6 | Total DC power at most 42 mW | 44.0 mW | tt | missed, 8.5 |

Every configuration reaches the release state: `signoff run
signoff/pa_core.toml --release`, `signoff/pa_predriver.toml`,
`signoff/pa_bias.toml` and `signoff/pa.toml` each end with SIGNOFF PASS, and
every planted fault is caught. Each drawn block passes DRC, LVS and
extraction in its own configuration, whose one row runs that block with the
others extracted around it:

| Configuration | Row | Worst | Corner | Limit | Area |
|---|---|---|---|---|---|
| signoff/pa_core.toml | bottom gate's 10 to 90 % edge, core bench | 68.8 ps | slow_hot | at most 70 ps | 10710 um^2 |
| signoff/pa_predriver.toml | bottom gate's 10 to 90 % edge, core bench | 68.8 ps | slow_hot | at most 70 ps | 360260 um^2 |
| signoff/pa_bias.toml | en rising to the top gate within 1 % of 0.75 of the rail | 16.9 ns | slow_hot | at most 25 ns | 2726 um^2 |

The predriver's rail decoupling (912 pF) is thick-oxide NMOS, because the
kit's recommended MIM area for a chip is taken up by the load networks and
the input termination. The pending list, `signoff/pending`, which CI prints,
holds no row of the pair's specification. It names the pair's stretch row
model_line10, which is missed at all five corners and gates nothing, the
park current at ff and 85 C, the missed design aims, pa3's model rows and
drawn core with the faults that come with them, and the variant pa_dual (a
second antenna port) with its fault, which is not built yet. The crossings
of the specification's ranges are in doc/crossings.rst for the pair and
doc/crossings_pa3.rst for pa3.

The output power came back above its row on the per-finger netlist by
lower drain loads (8.8 and 70 ohm instead of 11 and 103 ohm) and an M1 and
last inverter 1.2 times wider, which cost drain efficiency (53.4 to 52.3 %
at tt) and total DC power (37.6 to 43.5 mW, 44.0 mW with the drawn
predriver). The gate pairs of the last
inverter and M1 stay near 1.31 V at fast_cold, because drv overshoots the
1.26 V rail. Most of the phase movement, and the missed stretch line from
10 %, come from the gate drive feeding through M1's gate-drain capacitance,
which the wider M1 raised. The retunes and attempts, with those of the park
mode and the burst start, are recorded in doc/failures.rst.

## The three-device variant, pa3

pa3 stacks three sg13_lv_nmos switches: M1 at the bottom (drain n1), M2 in
the middle (drain n2) and M3 on top (drain dtop). Each has its own class-E
network and drain supply, vbot 0.32 V, vmid 0.64 V and vtop 0.96 V, scaled
together. M3 sits in the kit's isolbox with its p-well on n2 and its deep
n-well on dtop, so none of its junctions sees more than its own
drain-source voltage. Both upper gates take a tracking bias, a threshold
replica standing on the supply below, so that M2 and M3 turn off at every
supply point. The predriver is the pair's drawn block, unchanged.

```
 vdd12 ------+----------------------+---------------------+
             |                      |                     |
        +----+---------+      +-----+------------+   +----+-------+
 in ----| pa_predriver |-drv->| pa3_core         |<--| pa3_bias   |
 (pad)  | (the pair's, |      | last inverter    |   | park gate, |
        |  drawn)      |      | gbot -> M1 (n1)  |   | replicas   |
        |              |      | g2 -> M2 (n2)    |   | on vbot    |
        |              |      | g3 -> M3 (dtop)  |   | and vmid,  |
        |              |      | Cg2, Cg3         |   | wake kick  |
        +----+---------+      +--n1----n2---dtop-+   +----+-------+
             |                   |     |     |  isolbox   |
 en ---------+-------------------|-----|-----|------------+
                                 |     |     |
                           +-----+-----+-----+------------+
            vbot --------->| pa3_network                  |
            vmid --------->| Lfb, Lfm, Lft, shunt trims   |---> out (pad)
            vtop --------->| M_A (T), M_B (T), M_C        |     50 ohm
                           +------------------------------+
```

The table below gives the worst value of each row over the five corners of
signoff/pa3.toml (the pair's four and slow_hot_bcs). Every figure comes from
`signoff run signoff/pa3.toml` on this machine, with the predriver as its
extracted layout and pa3_core, pa3_bias and pa3_network as schematics, with
the wire estimates of pa3_top. pa3_core is not drawn yet. The drain supplies
are scaled together as each row states.

| Row | Condition | Worst | Corner | Limit | Margin |
|---|---|---|---|---|---|
| Output power | all supplies at 95 % | 8.63 dBm | slow_hot | at least 8 dBm | 0.63 dB |
| Drain efficiency | nominal supplies | 39.3 % | slow_hot | at least 30 % | 9.3 points |
| Drain efficiency, 10 mismatch samples | nominal supplies | 43.4 % | tt | at least 30 % | 13.4 points |
| Drain efficiency, stretch | nominal supplies, tt | 43.5 % | tt | at least 40 % | 3.5 points |
| Total DC power, predriver included | nominal supplies | 46.2 mW | tt | at most 50 mW | 3.8 mW |
| Peak Vgs, Vgd and Vds of M1, from rest | all supplies at 105 % | 1.298 V (Vgs) | fast_cold | at most 1.32 V | 22 mV |
| Peak Vgs, Vgd and Vds of M2, from rest | all supplies at 105 % | 0.894 V (Vds) | slow_cold | at most 1.32 V | 426 mV |
| Peak Vgs, Vgd and Vds of M3, from rest | all supplies at 105 % | 0.989 V (Vgd) | fast_cold | at most 1.32 V | 331 mV |
| Peak Vgd of M3, 10 mismatch samples | all supplies at 105 % | 0.785 V | tt | at most 1.32 V | 535 mV |
| Peak drain or source to its own bulk, from rest | all supplies at 105 % | 1.62 V | fast_cold | at most 2.7 V | 1.08 V |
| Amplitude line, 25 to 100 % | four points | 0.518 dB | slow_hot | at most 1 dB | 0.48 dB |
| Phase movement, 25 to 100 % | four points | 17.8 deg | slow_cold | at most 20 deg | 2.2 deg |
| Stability factor mu, 0.1 to 12 GHz | input at threshold | 1.0034 | slow_cold | above 1 | 0.0034 |
| Swing with no drive, output open | rails ramped from zero | 0.13 mV | slow_hot | at most 1 mV | 0.87 mV |
| Output step, supplies 50 to 100 % | whole circuit | 6.33 to 6.60 dB | all corners | 4.02 to 8.02 dB | 1.42 dB |
| Model rows (line, phase, saturated power, stretch line from 10 %) | model | not measured | | | pending |
| Bottom gate edge (project row) | corner's supplies | 60.4 ps | slow_hot_bcs | at most 70 ps | 9.6 ps |
| Bottom gate duty cycle (project row) | corner's supplies | 48.3 to 51.8 % | all corners | 47 to 53 % | 1.2 points |
| Last inverter, largest pair (project row) | all supplies at 105 % | 1.299 V | fast_cold | at most 1.32 V | 21 mV |
| Predriver's last stage, largest pair (project row) | all supplies at 105 % | 1.294 V | fast_cold | at most 1.32 V | 26 mV |
| Isolation forward bias, drive (project row) | all supplies at 105 % | 0.071 V | fast_cold | at most 0.3 V | 0.23 V |
| Park current, en low (project row) | pad low, at the rail or driven | 0.48 uA | slow_hot | at most 5 uA | 4.52 uA |
| Largest pair in park (project row) | 100 and 105 % | 1.262 V | fast_cold | at most 1.32 V | 58 mV |
| Largest pair, burst sequence, wake, en falling and toggling (project row) | all supplies at 105 % | 1.302 V | fast_cold | at most 1.32 V | 18 mV |
| Drain or source to bulk, the same runs (project row) | all supplies at 105 % | 1.64 V | fast_cold | at most 2.7 V | 1.06 V |
| Isolation forward bias, the same runs (project row) | all supplies at 105 % | 0.085 V | fast_cold | at most 0.3 V | 0.21 V |
| Wake time (project row) | carrier running, 105 % | 19.8 ns | slow_cold | at most 50 ns | 30.2 ns |
| Top gate up before the first drive pulse (project row) | carrier running, 105 % | 2.74 ns ahead | fast_cold | at least 0 ns | 2.74 ns |
| Park delay, en falling to both gates parked (project row) | carrier running, 105 % | 23.2 to 36.6 ns | fast_cold, slow_cold | 15 to 40 ns | 3.4 ns |
| Upper gates after en low for 12 cycles (project row) | carrier running, 105 % | 1.09 % | slow_hot | at most 2 % | 0.91 points |
| Largest pair, carrier start with supplies up (project row) | all supplies at 105 % | 1.299 V | fast_cold | at most 1.32 V | 21 mV |
| Drain to bulk, carrier start (project row) | all supplies at 105 % | 1.62 V | fast_cold | at most 2.7 V | 1.08 V |
| Isolation forward bias, carrier start (project row) | all supplies at 105 % | -0.010 V | slow_cold | at most 0.3 V | 0.31 V |
| Branch impedances of the matches (project rows) | tt, nominal capacitors | 10.0, 80.4 and 99.7 ohm | tt | within 5 % and 5 deg | met |

At tt with nominal supplies pa3 gives 9.93 dBm at 43.5 % drain efficiency,
with 22.6 mW from the drain supplies and 23.6 mW in the predriver. Against
its budget in the plan, the output at the worst corner with 95 % supplies
(8.63 dBm) misses the 9.5 dBm aim by 0.87 dB, and the total DC power at tt
(46.2 mW) is within 50 mW. The upper switches carry less than the budget
gave them (M2 10.3 mA and M3 3.9 mA mean at tt), because their gate biases
are held low enough that the stack does not oscillate at rest with the
output open. The datasheet's section 12 gives the budget, the upper
switches' turn-off at low supply, the switch currents and losses, and the
failed attempts. The variant's open items in `signoff/pending` are its
model rows, its drawn core and the faults that come with them, so `signoff
run signoff/pa3.toml` ends SIGNOFF OPEN. Its planted fault, the top gate's
wake kick wired to the middle gate's node, is caught by the row g3_lead.

## Tools and set-up

The sign-off tool `signoff` is needed, with ngspice 45, OpenVAF, KLayout,
Magic and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `SIGNOFF PASS`
verdict is signed off. `SIGNOFF OPEN` means every failure is on the pending
list. The Python code needs NumPy and pytest, and the plots need Matplotlib,
at the versions in `requirements.txt`.

Two commands set up and check the design:

```
make sim     # layout and model, then the drive bench at the typical corner
make test    # what CI runs: own tests, layout, model, five signoff runs, pending list
```

`make layout` draws the core, the predriver and the bias block with
layout/pa_core.py, layout/pa_predriver.py and layout/pa_bias.py into
build/gds/, and extracts each with layout/extract.tcl and layout/ports.py
into build/extract/.
The extraction is Magic's, with the parallel fingers of each device written
as m copies of one finger with pre_layout = 0, and the equal units of a
capacitor bank or resistor array as m copies of one unit, because the
separate fingers make every run about ten times slower and one device of ng fingers
does not simulate as the fingers do. `make compare` runs the drive bench at
slow_hot_bcs on this netlist and on signoff's own per-finger extraction and
rewrites doc/netlist_comparison.rst with doc/compare_netlists.py (outside
CI). `make layout-plot` redraws
each block's plot (doc/pa_core_layout.png and the like) with
layout/plot_layout.py, and `make crossings`
rewrites doc/crossings.rst with benches/crossings.py (outside CI).
`make model` compiles model/pa_switch.va with OpenVAF into build/model/,
and both model benches (benches/model.py) characterise the extracted core
at their corner with model/characterise.py before they simulate. `make
plots` redraws the datasheet's curves with doc/plots.py and rewrites its
generated tables (doc/characteristics.rst by doc/characteristics.py,
doc/model.rst by doc/model_tables.py and doc/areas.rst by doc/areas.py) from
the last runs in build/signoff/, without simulating. `make tables` writes the device tables used for sizing
into `build/tables/`.
`.ci/run` installs the Python packages of `requirements.txt` into
`build/venv` and then runs `make test`.

## Run times

One drive run at the typical corner on the extracted blocks takes about
25 s of CPU in ngspice on one thread, since it starts parked and runs the
burst sequence before its settled cycles. Each `signoff sim` of a bench
that loads the predriver first extracts the predriver's GDS with Magic to
check the project's netlist against it, which adds about 100 s. The model
bench (characterisation, four transistor points and 37 model points at each
corner) took about 400 s a corner in the release run and is the longest
bench. One drive run on signoff's per-finger netlist took about ten times as
long as on the sign-off netlist when only the core was drawn.

`signoff run signoff/pa.toml --release` took 24 min 27 s of wall time on this
machine's 8 cores (13 min 13 s for the rows, with signoff's own extraction
of the predriver, and 11 min 12 s for the planted faults, each of which then
rebuilt every block), and `signoff run` of signoff/pa_core.toml,
signoff/pa_predriver.toml and signoff/pa_bias.toml with --release took
107 s, 118 s and 70 s one after another. A fault now rebuilds only the block
it patches.

`make test` runs the project's tests and the five configurations at once,
with pa3's run and the tests at a lower priority, because pa.toml's run is
the longest. The whole of `.ci/run` on a clean clone, with an empty HOME
and the Python packages installed afresh, took 25 min 43 s of wall time on
this machine's 8 cores (380 tests passed; pa_core, pa_predriver, pa_bias
and pa.toml SIGNOFF PASS with 41 of 41 rows on the pair and every planted
fault caught; pa3.toml SIGNOFF OPEN on its three model rows alone, with 45
of 48 items passed and its fault caught). In that run pa.toml took 13 min
21 s for its rows and 9 min 27 s for its faults, and pa3.toml 19 min 55 s
for its rows and 4 min 23 s for its fault. The pair's values equal those of
its release runs above, and pa3's those of its table. An earlier run of the
same configurations took 23 min 23 s, and before the priorities
were set, the same run took 29 min 38 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| pa/ | one subcircuit a file: pa_predriver, pa_core, pa_bias, pa_network, pa_inductor, and pa_top above them; pa3_core, pa3_bias, pa3_network and pa3_top for the three-device variant |
| layout/ | the KLayout scripts of the core, the predriver and the bias block, their extraction and their plots |
| model/ | the Verilog-A switch, the model's core netlist and its characterisation |
| benches/ | ngspice testbenches (drive, amlin, stability, quiet, function, park, burst, start, core, network, predriver, bias), pa3's testbenches (the same names with pa3_ in front, and threshold), the model's command bench, the measurement code, and the crossings configurations and script |
| tables/ | device sweeps for gm/ID, on-resistance and capacitance |
| signoff/ | the locked limits, the pair's and pa3's configurations, one for each drawn block, and the pending list |
| tests/ | tests of the measurement, model, table, crossing, extraction and datasheet-table code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots and generated tables, design review, failure notes and the crossings results of both variants |
