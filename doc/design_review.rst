=============================================
Design review of the stacked class-E driver
=============================================

1 Scope
=======

The plan of the driver was read against the specification by reviewers who
had no part in it. Each finding below is a concrete failing case worked by
hand, with no simulation. Every finding was fixed in the plan before the first
circuit was written. No limit of the specification was eased. A second reading
of the plan added cases S1 to S5. A review of the first schematic landing,
which read its netlists, benches and drive waveforms with short scratch runs,
added L1 to L5, and a review of the verification plan added V1 to V4.

2 Findings
==========

The table below lists each failing case, its severity, the fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt the lossless drain draw is 16 mW while conduction in M1 and M2,
       feed inductors and matches take 40 to 60 %, so estimates gave 26 to
       37 % efficiency and 6 to 8.6 dBm at 95 % supplies. A 40 ps edge costs
       13 mW per mm of M1 in the predriver.
     - serious
     - Budget rebuilt for 10 dBm, resonators merged into the matches, 70 ps
       gate edge, M1 chosen between conduction and gate power from the device
       tables.
     - drive bench at every corner, which prints the loss of each inductor,
       the switch loss and the predriver power (rows pout, efficiency,
       dc_power).
   * - R2
     - At 25 % supply the intermediate node peaks at 0.29 V while the top
       gate sits near 0.9 V, so M2 never turns off and the top path's
       fundamental halves. With an equal power split the 25 % point falls
       1.8 to 2.5 dB below the line.
     - serious
     - The top path carries about a third of the output power. amlin prints
       20 log10(A/s), the least Vgs of M2 and both supply currents at each
       point, and the datasheet states any sink current of vbot.
     - amlin bench at every corner (rows amplitude_line, phase_sweep).
   * - R3
     - The stress table used 3.56 times the supply. The tuned waveform peaks
       at 3.65 times, so at 105 % the top drain reaches 2.45 V and, at the
       slow corners with the top gate at 0.855 V, M2 sees 1.37 V gate to
       drain unless the gate follows the intermediate node by at least 0.31.
     - serious
     - Stress budget at 3.65 times each supply and the corner's own rail.
       Cg is sized for a follow fraction near 0.36 at slow_hot with high
       capacitor corners.
     - drive bench stress rows at 105 % at every corner, and the mismatch
       row vgd_top_mismatch.
   * - R4
     - A switch model with only on-resistance and C(V) holds the top gate at
       0.9 V, so the model's M2 first turns off at 38 % supply against about
       48 % on transistors, four steps of the fine sweep apart.
     - serious
     - The model's top switch keeps its gate node with Cgs and Cgd charge and
       the real Cg and divider.
     - model bench, project rows model_amlin_db and model_amlin_deg at
       every corner (worst 0.226 dB and 0.49 deg, signoff run of
       signoff/pa.toml).
   * - R5
     - With only the first inverter self-biased, a few millivolts of offset
       put M1's gate at either rail, and with M1 on the feed inductors pass
       about 260 mA.
     - serious
     - The input is DC-coupled through an R-C termination that passes no DC,
       the inverter count to M1's gate is even and the input rests low, so M1
       rests off. The stability bench holds M1's gate at half the rail with a
       DC servo on the pad, because a bisection on the pad level latches
       (failure note 1.4).
     - quiet bench (rest currents), and the stability bench's printed gate
       offset under the project row stability_bias.
   * - R6
     - Cg placed from the top gate to the intermediate node makes the gate
       follow by 0.9, so M2 never turns off, every stress row passes and the
       planted Cg fault could never be caught.
     - serious
     - Cg runs from the top gate to ground. The planted fault first chosen,
       Cg four times too large, could not fail a row (see L1), and was
       replaced by Cg's return tied to the intermediate node.
     - Netlist (pa_core), and the fault of row L1.
   * - R7
     - L-sections from 17.5 to 100 ohm and from 70 to 100 ohm shift about
       -65 and -33 degrees. Driven in phase, the branches then present
       18.3 - j7.8 and 51 + j7.3 ohm and the top stage loses zero-voltage
       switching.
     - minor
     - M_A and M_B are designed for equal insertion phase, with the pad
       capacitance inside the match.
     - network bench: each branch impedance within 5 % and 5 degrees of its
       design value (11 and 103 ohm) at nominal capacitors (project rows
       network_*). The drive rows judge the corners.
   * - R8
     - With the input at rest M1 is off, but M2 conducts from vtop into vbot,
       about 35 mA, which a supply modulator may not sink.
     - serious
     - The datasheet states the current and that the modulator parks both
       supplies at zero when idle. An enable that pulls the top gate low is
       the first mode to add.
     - quiet bench (prints the current from vtop into vbot).
   * - S1
     - Every binding row sits in the configuration of kind models, whose
       decks take the schematic core. A drawn core with more capacitance at
       the top gate could follow less and miss vgd_top while the schematic
       row passes, and a circuit fault patched into the schematic would not
       reach the extracted netlist.
     - serious
     - pa_core has its layout key in signoff/pa.toml, so every transistor
       bench of that configuration loads the extracted core and fails
       without it. Circuit faults patch the layout script as well.
     - signoff run of signoff/pa.toml, and the layout fault of row V2.
   * - S2
     - Capacitance-only extraction drops wiring resistance. About 0.2 ohm of
       thin metal in M1's source and drain takes 1.5 mW, near 7 % of the
       drain power, and no row would show it.
     - serious
     - pa_top carries the series resistance of the intermediate node, the
       top drain and the switch ground, computed from the drawn squares and
       vias (0.079, 0.191 and 0.046 ohm) plus an estimate of the routes.
     - every transistor bench, through pa_top.
   * - S3
     - The stability bench sets its bias from a DC sweep. With a chain gain
       near 1e4 a 1 mV sweep jumps from rail to rail, so the S-parameter point
       can leave M1 fully on or off, where mu exceeds 1 trivially.
     - serious
     - A DC servo in the bench sets the pad level that puts the bottom gate
       at half the rail, because the chain also latches through its rail at
       the threshold (failure note 1.4). The bench prints the gate's offset,
       and a project row holds it within 50 mV.
     - stability bench (project row stability_bias).
   * - S4
     - The plan sized M1's metal for 40 mA DC and 110 mA peak, while the
       power budget returns about 57 mA DC and 157 mA peak through M1.
     - serious
     - The drive bench prints the mean and peak current in M1's source path.
       The layout will size metal, contacts and vias for the largest values
       over the corners at 105 % supplies.
     - drive bench (im1_mean_ma, im1_peak_ma), and the current-density
       arithmetic in the layout script, which sizes the drawn metal for
       53 mA mean and 187 mA peak.
   * - S5
     - A signed model error passes however far the model reads below the
       transistors, because the row has only a maximum.
     - serious
     - psat_err_db is the absolute difference in dB between the model's and
       the transistors' saturated output power, tested with the model both
       above and below.
     - model_psat bench (psat_err_db beside psat_signed_db), and
       tests/test_model.py with the model above and below.
   * - L1
     - The drains peak near 2.9 times their supply, so the top gate needs
       little following. With Cg four times too large vgd_top at fast_cold
       105 % is 1.02 V, and no row fails, so that planted fault is never
       caught.
     - serious
     - The planted slip is Cg's return tied to the intermediate node instead
       of ground, in the schematic and the layout script.
     - [[fault]] cg_return_to_mid in signoff/pa.toml, which must fail the
       row pout.
   * - L2
     - Neither switch turns on at zero voltage. At tt M1 turns on with
       0.26 V on the intermediate node and M2 with 0.93 V across it, so the
       top stage is hard switched and a turn-on spike sets the switch metal.
     - serious
     - drive prints vds_on_bottom_v and vds_on_top_v. The metal is sized for
       the peak current. Retunes of the top network toward zero-voltage
       turn-on were run on the schematic and on the extracted core, and each
       cost margin elsewhere, so they were not kept (failure notes 3.2 and
       3.3).
     - drive bench at every corner.
   * - L3
     - The phase sweep (19.2 deg), pout at a passive crossing (8.28 dBm) and
       the stress pairs (1.28 V) had thin margins on the schematic, and the
       drawn core adds capacitance on every switch node.
     - serious
     - Every row is closed again on the extracted core, the crossings are run
       on it, and the README gives each row's margin.
     - signoff run of signoff/pa.toml, and make crossings (doc/crossings.rst).
   * - L4
     - At tt the predriver takes more power than the drain supplies, so
       output over total DC power is near 25 %. No row fails.
     - minor
     - Both powers are printed. A smaller M1 after a zero-voltage retune is
       the lever, and no such retune was kept.
     - drive bench (ppre_mw, pdrain_mw).
   * - L5
     - The predriver and the bias divider had no benches of their own, so the
       crossings could not run them.
     - minor
     - A predriver bench loaded by the last inverter and M1's gate, and a
       bias bench for the top gate's level and settling. The gate's edge and
       duty cycle are held by project rows on the drive bench, where the
       drains swing.
     - predriver and bias benches at the crossings, and the project rows
       gbot_edge and gbot_duty.
   * - V1
     - A fault's copy keeps the clean GDS unless the fault rebuilds it, and
       one dropped cut of an array leaves M2's source joined, so LVS still
       matches.
     - serious
     - Every fault that patches the layout script rebuilds the layout with
       make layout. The LVS fault removes every cut between M2's source and
       the intermediate-node band.
     - [[fault]] open_m2_source in signoff/pa_core.toml, which must fail lvs.
   * - V2
     - Both circuit faults patch the schematic too, so nothing showed that
       the rows of signoff/pa.toml judge the extracted core.
     - serious
     - A layout slip that LVS cannot see, the gate bars stacked to Metal5,
       adds about 170 fF on the bottom gate.
     - [[fault]] gate_bars_metal5 in signoff/pa.toml, which must fail the
       project row gbot_edge.
   * - V3
     - The model's M2 knee moves by four to six 2.5 % steps between corners,
       which the saturated power row cannot see.
     - serious
     - M2's conduction is characterised at each corner with its source at
       0 to 0.6 V, and project rows hold the model's error at the four
       amlin points to 0.5 dB and 5 deg.
     - model bench, rows model_amlin_db and model_amlin_deg at every
       corner.
   * - V4
     - A clean signed model error near -0.4 dB would mask the predriver
       fault's 0.8 dB loss at that corner.
     - serious
     - model_psat sits on a short bench of its own that prints the signed
       error too. Every clean signed error is positive (+0.08 to +0.23 dB),
       and the fault is caught at tt, slow_hot, slow_cold and slow_hot_bcs
       (3.11 dB at slow_hot), not at fast_cold (0.48 dB).
     - [[fault]] last_inverter_quarter in signoff/pa.toml, which must fail
       model_psat; datasheet section 10.4.
