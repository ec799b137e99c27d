# bridgestack: 2.4 GHz stacked class-E driver amplifier

This is a 2.4 GHz supply-modulated driver amplifier for the polar transmitter
of a low-power radio on IHP SG13G2. A two-device stack of sg13_lv_nmos
switches runs as a multi-output stacked class-E stage, so each switch has its
own class-E load network and drain supply (vbot for the bottom, vtop for the
top). The two outputs are combined into one 50 ohm load. The output amplitude
follows the two modulated drain supplies with no predistortion or trim.

```
 vdd12 ------+----------------------+--------------------+
             |                      |                    |
        +----+---------+      +-----+------------+   +---+-----+
 in ----| pa_predriver |-drv->| pa_core          |<--| pa_bias |
 (pad)  | R-C input    |      | last inverter    |   | rppd    |
        | termination, |      | gbot -> M1       |   | divider |
        | 3 inverters  |      | mid = M1 d, M2 s |   +---------+
        +--------------+      | gtop -> M2, Cg   |      gtop
                              +---mid------dtop--+
                                  |         |
                           +------+---------+------------+
            vbot --------->| pa_network                  |
            vtop --------->| Lfb to vbot, M_A (T)        |---> out (pad)
                           | Lft to vtop, M_B (series)   |     50 ohm
                           +-----------------------------+
```

## Results

The table below gives the worst value of each row over the typical, slow hot,
slow cold and fast cold corners. Every figure is from the schematic (the core
is not drawn yet), from the run `signoff run signoff/pa.toml` on this
machine. The drain supplies are 0.32 V and 0.64 V, scaled as each row states.

| Row | Condition | Worst | Corner | Limit |
|---|---|---|---|---|
| Output power | both supplies at 95 % | 8.56 dBm | slow_hot | at least 8 dBm |
| Drain efficiency | nominal supplies | 50.8 % | slow_hot | at least 30 % |
| Drain efficiency, 10 mismatch samples | nominal supplies | 53.3 % | tt | at least 30 % |
| Total DC power, predriver included | nominal supplies | 34.1 mW | tt | at most 50 mW |
| Peak Vgs, Vgd, Vds of either switch | both supplies at 105 % | 1.28 V (M1 Vgs) | fast_cold | at most 1.32 V |
| Peak drain or source to bulk | both supplies at 105 % | 2.06 V | fast_cold | at most 2.7 V |
| Amplitude line, 25 to 100 % | four points | 0.11 dB | slow_hot | at most 1 dB |
| Phase movement, 25 to 100 % | four points | 19.2 deg | slow_cold | at most 20 deg |
| Stability factor mu, 0.1 to 12 GHz | input at threshold | 1.004 | all corners | above 1 |
| Swing with no drive, output open | rails ramped from zero | 0.11 mV | slow_hot | at most 1 mV |
| Output step, supplies 50 to 100 % | whole circuit | 5.91 to 6.20 dB | all corners | 4.02 to 8.02 dB |
| Model rows | | not built | | |

At tt with nominal supplies the output is 9.27 dBm with 53.4 % drain
efficiency, and the predriver takes 18.3 mW. The rows still open are listed in
`signoff/pending`, which CI prints.

## Tools and set-up

The sign-off tool `signoff` is needed, with ngspice 45 and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN`
means every failure is on the pending list.

Two commands set up and check the design:

```
make sim     # drive bench at the typical corner
make test    # what CI runs: own tests, signoff run, pending list
```

`make crossings` runs the predriver, bias, network and drive benches once at
each of four crossings of the specification's ranges, outside CI, and writes
`doc/crossings.rst`.

`make tables` writes the device tables used for sizing into `build/tables/`.
`.ci/run` installs the Python packages of `requirements.txt` into
`build/venv` and then runs `make test`.

## Run times

One drive run at the typical corner takes 5.3 s of CPU in ngspice on one
thread. `signoff run signoff/pa.toml` takes 42 s of wall time on this
machine's 8 cores. A whole `.ci/run` on a clean clone took 73 s of wall time on this machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| pa/ | one subcircuit a file: pa_predriver, pa_core, pa_bias, pa_network, and pa_top above them |
| benches/ | ngspice testbenches (drive, amlin, stability, quiet, function, network, predriver, bias), the measurement code, and the crossings configuration and script |
| tables/ | device sweeps for gm/ID, on-resistance and capacitance |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement and table code, with their inputs in tests/cases/ |
| doc/ | design review, failure notes and the crossings results |
