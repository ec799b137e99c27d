# bridgestack: 2.4 GHz stacked class-E driver amplifier

This is a 2.4 GHz supply-modulated driver amplifier for the polar transmitter
of a low-power radio on IHP SG13G2. A two-device stack of sg13_lv_nmos
switches runs as a multi-output stacked class-E stage, so each switch has its
own class-E load network and drain supply (vbot for the bottom, vtop for the
top). The two outputs are combined into one 50 ohm load. The output amplitude
follows the two modulated drain supplies with no predistortion or trim. An
enable, en, parks the amplifier between bursts, and the supplies then see
only leakage.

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
--release` on this machine. The transistor rows ran with pa_core as its
extracted layout (capacitance only, each finger array as m copies of one
finger, which simulates exactly as signoff's own per-finger extraction) and
the predriver, bias divider and load networks as schematics, which is how the
design is built (only the core is drawn). The model rows ran on the Verilog-A
switch model, characterised at each corner from the extracted core. signoff
labels every row "met on the schematic" because three of the four blocks are
schematics. The drain supplies are 0.32 V and 0.64 V, scaled as each row
states.

| Row | Condition | Worst | Corner | Limit | Margin | Netlist |
|---|---|---|---|---|---|---|
| Output power | both supplies at 95 % | 8.69 dBm | slow_hot_bcs | at least 8 dBm | 0.69 dB | extracted core |
| Drain efficiency | nominal supplies | 47.9 % | slow_hot | at least 30 % | 17.9 points | extracted core |
| Drain efficiency, 10 mismatch samples | nominal supplies | 52.2 % | tt | at least 30 % | 22.2 points | extracted core |
| Drain efficiency, stretch | nominal supplies, tt | 52.3 % | tt | at least 40 % | 12.3 points | extracted core |
| Total DC power, predriver included | nominal supplies | 43.5 mW | tt | at most 50 mW | 6.5 mW | extracted core |
| Peak Vgs of M1, from rest | both supplies at 105 % | 1.292 V | fast_cold | at most 1.32 V | 28 mV | extracted core |
| Peak Vgd of M1, from rest | both supplies at 105 % | 1.292 V | fast_cold | at most 1.32 V | 28 mV | extracted core |
| Peak Vds of M1, from rest | both supplies at 105 % | 0.899 V | fast_cold | at most 1.32 V | 421 mV | extracted core |
| Peak Vgs of M2, from rest | both supplies at 105 % | 1.007 V | fast_cold | at most 1.32 V | 313 mV | extracted core |
| Peak Vgd of M2, from rest | both supplies at 105 % | 1.006 V | fast_cold | at most 1.32 V | 314 mV | extracted core |
| Peak Vgd of M2, 10 mismatch samples | both supplies at 105 % | 0.951 V | tt | at most 1.32 V | 369 mV | extracted core |
| Peak Vds of M2, from rest | both supplies at 105 % | 1.070 V | fast_cold | at most 1.32 V | 250 mV | extracted core |
| Peak drain or source to bulk, from rest | both supplies at 105 % | 1.89 V | fast_cold | at most 2.7 V | 0.81 V | extracted core |
| Amplitude line, 25 to 100 % | four points | 0.377 dB | slow_cold | at most 1 dB | 0.62 dB | extracted core |
| Phase movement, 25 to 100 % | four points | 18.7 deg | slow_hot_bcs | at most 20 deg | 1.3 deg | extracted core |
| Stability factor mu, 0.1 to 12 GHz | input at threshold | 1.0044 | slow_cold | above 1 | 0.0044 | extracted core |
| Swing with no drive, output open | rails ramped from zero | 0.14 mV | slow_hot | at most 1 mV | 0.86 mV | extracted core |
| Output step, supplies 50 to 100 % | whole circuit | 5.43 to 6.15 dB | all corners | 4.02 to 8.02 dB | 1.41 dB | extracted core |
| Model amplitude line, 25 to 100 % | 2.5 % steps | 0.261 dB | slow_cold | at most 1 dB | 0.74 dB | model |
| Model phase movement, 25 to 100 % | 2.5 % steps | 18.6 deg | slow_hot_bcs | at most 20 deg | 1.4 deg | model |
| Model amplitude line, 10 to 100 %, stretch | 2.5 % steps | 1.332 dB | slow_cold | at most 1 dB | missed by 0.33 dB | model |
| Model against transistors, saturated power | corner's supplies | 0.390 dB | slow_hot | at most 0.5 dB | 0.11 dB | model and extracted core |
| Model against transistors at the amlin points (project row) | 25, 50, 75, 100 % | 0.390 dB | slow_hot | at most 0.5 dB | 0.11 dB | model and extracted core |
| Model phase against transistors (project row) | 25, 50, 75 % | 0.63 deg | fast_cold | at most 5 deg | 4.4 deg | model and extracted core |
| Bottom gate edge, 10 to 90 % (project row) | corner's supplies | 67.8 ps | slow_hot_bcs | at most 70 ps | 2.2 ps | extracted core |
| Bottom gate duty cycle (project row) | corner's supplies | 48.6 to 51.6 % | all corners | 47 to 53 % | 1.35 points | extracted core |
| Last inverter, largest pair (project row) | both supplies at 105 % | 1.311 V | fast_cold | at most 1.32 V | 9 mV | extracted core |
| Predriver's last stage, largest pair (project row) | both supplies at 105 % | 1.301 V | fast_cold | at most 1.32 V | 19 mV | extracted core |
| Park current, en low (project row) | pad low, at the rail or driven, 100 and 105 % | 0.34 uA | slow_hot_bcs | at most 5 uA | 4.66 uA | extracted core |
| Largest pair in park (project row) | as above | 1.263 V | fast_cold | at most 1.32 V | 57 mV | extracted core |
| Largest pair, burst sequence, wake, en falling and en toggling (project row) | both supplies at 105 % | 1.317 V | fast_cold | at most 1.32 V | 3 mV | extracted core |
| Drain to bulk, the same runs (project row) | both supplies at 105 % | 1.89 V | fast_cold | at most 2.7 V | 0.81 V | extracted core |
| Wake time, en to settled output and top gate (project row) | carrier running, 105 % | 15.6 ns | slow_cold | at most 50 ns | 34.4 ns | extracted core |
| Park delay, en falling to top gate parked (project row) | carrier running, 105 % | 21.6 to 33.2 ns | fast_cold, slow_cold | 15 to 40 ns | 6.6 ns | extracted core |
| Top gate after en low for 12 cycles (project row) | carrier running, 105 % | 0.7481 to 0.7490 of the rail | all corners | 0.735 to 0.765 | 0.0131 | extracted core |
| Largest pair, carrier start with supplies up (project row) | both supplies at 105 % | 1.313 V | fast_cold | at most 1.32 V | 7 mV | extracted core |
| Drain to bulk, carrier start (project row) | both supplies at 105 % | 1.88 V | fast_cold | at most 2.7 V | 0.82 V | extracted core |

Every stress figure is the largest over the whole run from rest: the drive
bench starts parked and runs the burst sequence (en, carrier, both drain
supplies ramped from zero in 20 ns) before its settled cycles, and the burst
bench adds en falling and en low for 12 carrier cycles with the carrier
running and the supplies up.

At tt with nominal supplies the output is 9.88 dBm with 52.3 % drain
efficiency, the predriver takes 24.9 mW, and the second and third harmonics
are at -22.4 and -38.8 dBc (drive bench, extracted core). With the carrier
running and both drain supplies at zero the output is -10.2 dBm at tt, 20.4
dB under full output (burst bench). The datasheet, doc/datasheet.rst, holds
every row with its margin, the model's parameters and agreement at each
corner, the typical curves, the block areas and the layout.

The netlist that signs off agrees with signoff's per-finger extraction of the
same GDS to 0.01 mdB of output power and 0.02 ps of gate edge at slow_hot_bcs
with 95 % supplies (`make compare` writes doc/netlist_comparison.rst).

### Design aims

Beyond the limits the design has six ranked aims, each of which gives way
only to those above it. None is a gate. The table gives each aim's release
figure. Every missed aim has three or more recorded attempts in
doc/failures.rst, section 8.

| Order | Aim | Figure | Where | State |
|---|---|---|---|---|
| 1 | Output power at least 8.5 dBm, 95 % supplies, every corner | 8.69 dBm | slow_hot_bcs | met |
| 2 | Every stress pair at most 1.29 V | 1.317 V (last inverter at wake), 1.292 V (M1's gate); the pairs that the networks set at most 1.07 V on the drive bench and 1.20 V at carrier start | fast_cold, 105 % | missed, 8.2 |
| 3 | Phase movement at most 18 deg | 18.7 deg (17.6 at slow_cold, 16.5 at tt) | slow_hot_bcs | missed, 8.7 |
| 4 | Drain efficiency at least 55 % | 52.3 % | tt | missed, 8.3 |
| 5 | M2 turning on under 0.3 V | 0.72 V | tt | missed, 8.4 |
| 6 | Total DC power at most 42 mW | 43.5 mW | tt | missed, 8.5 |

Both configurations reach the release state: `signoff run
signoff/pa_core.toml --release` and `signoff run signoff/pa.toml --release`
each end with SIGNOFF PASS, and every planted fault is caught. The drawn core
alone passes DRC, LVS and extraction in the first, whose row holds the
bottom gate's edge to 70 ps (67.4 ps worst, at slow_hot). The pending list,
`signoff/pending`, which CI prints, holds no row of the specification that
is built. It names the stretch row model_line10, which is missed at all five
corners and gates nothing, the park current at ff and 85 C, the missed
design aims, and the work not built yet: the drawn predriver and bias
divider, and the variants pa3 (a third stacked device) and pa_dual (a second
antenna port) with their cores and faults. The crossings of the
specification's ranges are in doc/crossings.rst.

The output power came back above its row on the per-finger netlist by
lower drain loads (8.8 and 70 ohm instead of 11 and 103 ohm) and an M1 and
last inverter 1.2 times wider, which cost drain efficiency (53.4 to 52.3 %
at tt) and total DC power (37.6 to 43.5 mW). The gate pairs of the last
inverter and M1 stay near 1.31 V at fast_cold, because drv overshoots the
1.26 V rail. Most of the phase movement, and the missed stretch line from
10 %, come from the gate drive feeding through M1's gate-drain capacitance,
which the wider M1 raised. The retunes and attempts, with those of the park
mode and the burst start, are recorded in doc/failures.rst.

## Tools and set-up

The sign-off tool `signoff` is needed, with ngspice 45, OpenVAF, KLayout,
Magic and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `SIGNOFF PASS`
verdict is signed off. `SIGNOFF OPEN` means every failure is on the pending
list. The Python code needs NumPy and pytest, and the plots need Matplotlib,
at the versions in `requirements.txt`.

Two commands set up and check the design:

```
make sim     # layout and model, then the drive bench at the typical corner
make test    # what CI runs: own tests, layout, model, both signoff runs, pending list
```

`make layout` draws the core with layout/pa_core.py into build/gds/, and
extracts it with layout/extract.tcl and layout/ports.py into build/extract/.
The extraction is Magic's, with the parallel fingers of each device written
as m copies of one finger with pre_layout = 0, because the 350 separate
fingers make every run about ten times slower and one device of ng fingers
does not simulate as the fingers do. `make compare` runs the drive bench at
slow_hot_bcs on this netlist and on signoff's own per-finger extraction and
rewrites doc/netlist_comparison.rst with doc/compare_netlists.py (outside
CI). `make layout-plot` redraws
doc/pa_core_layout.png with layout/plot_layout.py, and `make crossings`
rewrites doc/crossings.rst with benches/crossings.py (outside CI).
`make model` compiles model/pa_switch.va with OpenVAF into build/model/,
and both model benches (benches/model.py) characterise the extracted core
at their corner with model/characterise.py before they simulate. `make
plots` redraws the datasheet's curves with doc/plots.py and rewrites its
generated tables (doc/characteristics.rst by doc/characteristics.py,
doc/model.rst by doc/model_tables.py and doc/areas.rst by doc/areas.py) from
the last runs in build/signoff/pa and build/signoff/pa_core, without
simulating. `make tables` writes the device tables used for sizing
into `build/tables/`.
`.ci/run` installs the Python packages of `requirements.txt` into
`build/venv` and then runs `make test`.

## Run times

One drive run at the typical corner on the extracted core takes 25 s of CPU
in ngspice on one thread, since it starts parked and runs the burst sequence
before its settled cycles. A burst run (four runs: sequence, wake, en falling
and en toggling) takes 98 s, a park run (seven cases) 27 s and a start run
16 s. The model bench, which characterises the core and runs four
transistor points and 37 model points at each corner, is the longest bench
of the sign-off run (not timed on this design). One drive run on signoff's per-finger netlist
takes about ten times as long as on the sign-off netlist. `signoff run
signoff/pa.toml --release` took 11 min 10 s of wall time on this machine's 8
cores (6 min 34 s for the rows and 4 min 34 s for the planted faults), and
`signoff run signoff/pa_core.toml --release` took about 1 min. The whole of
`.ci/run` on a clean clone, with an empty HOME and the Python packages
installed afresh, took 14 min 21 s of wall time on the same machine (278
tests passed, both configurations SIGNOFF PASS with 41 of 41 rows, every
planted fault caught), and its values equal those of the release run above,
with the project rows park_delay and toggle_gate added since.

## Layout of the repository

| Folder | Contents |
|---|---|
| pa/ | one subcircuit a file: pa_predriver, pa_core, pa_bias, pa_network, and pa_top above them |
| layout/ | the core's KLayout script, its extraction and its plot |
| model/ | the Verilog-A switch, the model's core netlist and its characterisation |
| benches/ | ngspice testbenches (drive, amlin, stability, quiet, function, park, burst, start, core, network, predriver, bias), the model's command bench, the measurement code, and the crossings configuration and script |
| tables/ | device sweeps for gm/ID, on-resistance and capacitance |
| signoff/ | the locked limits, both configurations and the pending list |
| tests/ | tests of the measurement, model, table, crossing, extraction and datasheet-table code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots and generated tables, design review, failure notes and the crossings results |
