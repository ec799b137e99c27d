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
extracted layout (capacitance only) and the predriver, bias divider and load
networks as schematics, which is how the design is built (only the core is
drawn). The model rows ran on the Verilog-A switch model, characterised at
each corner from the extracted core. signoff labels every row "met on the
schematic" because three of the four blocks are schematics. The drain
supplies are 0.32 V and 0.64 V, scaled as each row states.

| Row | Condition | Worst | Corner | Limit | Margin | Netlist |
|---|---|---|---|---|---|---|
| Output power | both supplies at 95 % | 8.10 dBm | slow_hot_bcs | at least 8 dBm | 0.10 dB | extracted core |
| Drain efficiency | nominal supplies | 50.6 % | slow_hot | at least 30 % | 20.6 points | extracted core |
| Drain efficiency, 10 mismatch samples | nominal supplies | 53.2 % | tt | at least 30 % | 23.2 points | extracted core |
| Drain efficiency, stretch | nominal supplies, tt | 53.4 % | tt | at least 40 % | 13.4 points | extracted core |
| Total DC power, predriver included | nominal supplies | 37.6 mW | tt | at most 50 mW | 12.4 mW | extracted core |
| Peak Vgs of M1, from rest | both supplies at 105 % | 1.299 V | fast_cold | at most 1.32 V | 21 mV | extracted core |
| Peak Vgd of M1, from rest | both supplies at 105 % | 1.299 V | fast_cold | at most 1.32 V | 21 mV | extracted core |
| Peak Vds of M1, from rest | both supplies at 105 % | 0.981 V | fast_cold | at most 1.32 V | 339 mV | extracted core |
| Peak Vgs of M2, from rest | both supplies at 105 % | 1.009 V | fast_cold | at most 1.32 V | 311 mV | extracted core |
| Peak Vgd of M2, from rest | both supplies at 105 % | 1.008 V | fast_cold | at most 1.32 V | 312 mV | extracted core |
| Peak Vgd of M2, 10 mismatch samples | both supplies at 105 % | 0.953 V | tt | at most 1.32 V | 367 mV | extracted core |
| Peak Vds of M2, from rest | both supplies at 105 % | 1.200 V | fast_cold | at most 1.32 V | 120 mV | extracted core |
| Peak drain or source to bulk, from rest | both supplies at 105 % | 2.02 V | fast_cold | at most 2.7 V | 0.68 V | extracted core |
| Amplitude line, 25 to 100 % | four points | 0.120 dB | slow_cold | at most 1 dB | 0.88 dB | extracted core |
| Phase movement, 25 to 100 % | four points | 19.6 deg | slow_cold | at most 20 deg | 0.4 deg | extracted core |
| Stability factor mu, 0.1 to 12 GHz | input at threshold | 1.0042 | slow_cold | above 1 | 0.0042 | extracted core |
| Swing with no drive, output open | rails ramped from zero | 0.13 mV | slow_hot | at most 1 mV | 0.87 mV | extracted core |
| Output step, supplies 50 to 100 % | whole circuit | 5.85 to 6.21 dB | all corners | 4.02 to 8.02 dB | 1.81 dB | extracted core |
| Model amplitude line, 25 to 100 % | 2.5 % steps | 0.234 dB | fast_cold | at most 1 dB | 0.77 dB | model |
| Model phase movement, 25 to 100 % | 2.5 % steps | 19.0 deg | slow_cold | at most 20 deg | 1.0 deg | model |
| Model amplitude line, 10 to 100 %, stretch | 2.5 % steps | 1.128 dB | slow_hot_bcs | at most 1 dB | missed by 0.13 dB | model |
| Model against transistors, saturated power | corner's supplies | 0.247 dB | slow_hot | at most 0.5 dB | 0.25 dB | model and extracted core |
| Model against transistors at the amlin points (project row) | 25, 50, 75, 100 % | 0.247 dB | slow_hot | at most 0.5 dB | 0.25 dB | model and extracted core |
| Model phase against transistors (project row) | 25, 50, 75 % | 0.58 deg | slow_hot_bcs | at most 5 deg | 4.4 deg | model and extracted core |
| Bottom gate edge, 10 to 90 % (project row) | corner's supplies | 67.1 ps | slow_hot_bcs | at most 70 ps | 2.9 ps | extracted core |
| Bottom gate duty cycle (project row) | corner's supplies | 49.0 to 52.0 % | all corners | 47 to 53 % | 0.97 points | extracted core |
| Last inverter, largest pair (project row) | both supplies at 105 % | 1.312 V | fast_cold | at most 1.32 V | 8 mV | extracted core |
| Predriver's last stage, largest pair (project row) | both supplies at 105 % | 1.300 V | fast_cold | at most 1.32 V | 20 mV | extracted core |
| Park current, en low (project row) | pad low, at the rail or driven, 100 and 105 % | 0.32 uA | slow_hot_bcs | at most 5 uA | 4.68 uA | extracted core |
| Largest pair in park (project row) | as above | 1.263 V | fast_cold | at most 1.32 V | 57 mV | extracted core |
| Largest pair, burst sequence and wake (project row) | both supplies at 105 % | 1.317 V | fast_cold | at most 1.32 V | 3 mV | extracted core |
| Drain to bulk, burst sequence and wake (project row) | both supplies at 105 % | 2.02 V | fast_cold | at most 2.7 V | 0.68 V | extracted core |
| Wake time, en to settled output and top gate (project row) | carrier running, 105 % | 15.7 ns | slow_cold | at most 50 ns | 34.3 ns | extracted core |
| Largest pair, carrier start with supplies up (project row) | both supplies at 105 % | 1.312 V | fast_cold | at most 1.32 V | 8 mV | extracted core |
| Drain to bulk, carrier start (project row) | both supplies at 105 % | 1.99 V | fast_cold | at most 2.7 V | 0.71 V | extracted core |

Every stress figure is the largest over the whole run from rest: the drive
bench starts parked and runs the burst sequence (en, carrier, both drain
supplies ramped from zero in 20 ns) before its settled cycles.

At tt with nominal supplies the output is 9.16 dBm with 53.4 % drain
efficiency, the predriver takes 22.1 mW, and the second and third harmonics
are at -21.0 and -37.9 dBc (drive bench, extracted core). The datasheet,
doc/datasheet.rst, holds every row with its margin, the model's parameters
and agreement at each corner, the typical curves and the layout.

Both configurations reach the release state: `signoff run
signoff/pa_core.toml --release` and `signoff run signoff/pa.toml --release`
each end with SIGNOFF PASS, and every planted fault is caught. The drawn core
alone passes DRC, LVS and extraction in the first, whose row holds the
bottom gate's edge to 70 ps (66.7 ps worst, at slow_hot). The pending list,
`signoff/pending`, which CI prints, holds no row of the specification. It
names the stretch row model_line10, which is missed at three of five corners
and gates nothing, the park current at ff and 85 C (6.18 uA of leakage
against the 5 uA that the park row holds at the sign-off corners), and the
work not built yet: the comparison with signoff's per-finger extraction,
the model fit's grid edges, wider metal bands, and the drawn predriver and
bias divider. The crossings of the specification's ranges are in
doc/crossings.rst.

The design aims beyond the limits are not all met. The phase movement is 19.6
deg against an aim of 18 deg, and the output power at slow_hot_bcs is 8.10 dBm
against an aim of 8.3 dBm. The park gating and the retuned predriver cost 0.03
dB of output power there (8.13 dBm before). Neither switch turns on at zero
voltage (M2 turns on with 0.93 V across it at tt). Most of the phase movement,
and the missed stretch line from 10 %, come from the gate drive feeding
through M1's gate-drain capacitance. Neutralising it from the last inverter's
input cut the phase movement to 3 to 10 deg on a schematic core, but cost up
to 7.5 points of drain efficiency and put the gate's duty cycle outside its
row, so it was not kept. The retunes and attempts, with those of the park mode
and the burst start, are recorded in doc/failures.rst.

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
The extraction is Magic's, with the parallel fingers of each device merged
into one device of ng fingers, because the 299 separate fingers made every
run about fifty times slower. `make layout-plot` redraws
doc/pa_core_layout.png with layout/plot_layout.py, and `make crossings`
rewrites doc/crossings.rst with benches/crossings.py (outside CI).
`make model` compiles model/pa_switch.va with OpenVAF into build/model/,
and both model benches (benches/model.py) characterise the extracted core
at their corner with model/characterise.py before they simulate. `make
plots` redraws the datasheet's curves with doc/plots.py and rewrites its
generated tables (doc/characteristics.rst by doc/characteristics.py and
doc/model.rst by doc/model_tables.py) from the last run in build/signoff/pa,
without simulating. `make tables` writes the device tables used for sizing
into `build/tables/`.
`.ci/run` installs the Python packages of `requirements.txt` into
`build/venv` and then runs `make test`.

## Run times

One drive run at the typical corner on the extracted core takes 9 s of CPU
in ngspice on one thread, since it starts parked and runs the burst sequence
before its settled cycles (3.3 s before). A burst run (both sequences) takes
30 s, a park run (seven cases) 13 s and a start run 6 s. The model bench
takes about 2.5 min of CPU at each corner (5 s of characterisation, four
transistor points and 37 model points), and the model_psat bench about
18 s. `signoff run signoff/pa.toml --release` took 5 min 49 s of wall time
(33.9 min of CPU) on this machine's 8 cores, and `signoff run
signoff/pa_core.toml --release` took 25 s. The whole of `.ci/run` on a
clean clone, with an empty HOME and the Python packages installed afresh,
took 8 min 7 s of wall time on the same machine (197 tests passed, both
configurations SIGNOFF PASS, every planted fault caught), and its values
equal those of the release run above.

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
