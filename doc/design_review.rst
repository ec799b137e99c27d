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
added L1 to L5, and a review of the verification plan added V1 to V4. A
review of the signed-off design, with scratch runs of burst start, an input
held at the rail, a sine input, load mismatch and the per-finger extraction,
added D1 to D7, and a review of the plan's later sections added P1 to P5.
A review of the burst landing, with scratch runs of en falling and toggling,
the output at zero supply and the per-finger extraction, added B1 to B4, and
a review of the plan for a third device and a second antenna path added T1
to T4. Restart runs of the carrier with the supplies up added C1.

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
       every corner (worst 0.247 dB and 0.58 deg, signoff run of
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
       which a supply modulator may not sink. The review estimated about
       35 mA; the quiet bench measures 4.79 mA at tt and 8.12 mA at
       fast_cold before the park mode.
     - serious
     - The datasheet states the current with en high. The park mode (en low)
       pulls the top gate to ground and opens the divider, so nothing flows
       from vtop into vbot.
     - quiet bench (prints the current from vtop into vbot with en high),
       park bench (project row park_current).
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
   * - D1
     - The drive bench started the carrier with the drain supplies already at
       105 % and judged cycles 30 to 40 only. At fast_cold M2's drain-source
       voltage reached 1.412 to 1.454 V in carrier cycles 2 to 4 and settled
       to 1.162 V, so the stress rows read the settled peak alone.
     - serious
     - Every peak is taken over the whole run from rest. The drive bench
       runs the burst order (en, carrier, supplies ramped from zero in
       20 ns). The input termination's capacitor, now 49 pF, widens the
       first gate pulses gently, so a carrier that starts with the supplies
       up from a rested pad peaks at 1.280 V on M2 at fast_cold and 105 %.
       The datasheet states the sequence and its timing.
     - drive bench from rest (the locked stress rows), burst bench (project
       rows burst_stress and burst_bulk), start bench (project rows
       carrier_start and carrier_start_bulk), every corner at 105 %.
   * - D2
     - At fast_cold with 105 % supplies |drv - gbot|, the gate-drain voltage
       of both last inverter devices, reached 1.323 V, because drv
       overshoots the on-chip rail. No row or saved node covered it.
     - moderate
     - drive saves drv, the predriver's a2 and the on-chip rail and prints
       every pair of the last inverter and the predriver's last stage. The
       rail's direct bank was tripled to 304 pF, and en reaches the first
       stage through a 5 kohm and 2 pF filter so that a wake does not ring
       the rail. The pair now peaks at 1.312 V settled and 1.317 V at wake.
     - drive bench (project rows inverter_stress and predriver_stress) and
       burst bench (burst_stress), every corner at 105 %.
   * - D3
     - The input was DC-coupled with no enable. A pad held at the rail put
       316 mA through M1 at fast_cold, above the 234 mA that the ground band
       is drawn for, and a 50 ohm sine of 0.15 to 0.3 V held or toggled M1
       with M2's drain-source at 1.66 V.
     - serious
     - Park mode. With en low a NAND in the first stage holds gbot low, a
       PMOS header opens the divider and an NMOS pulls gtop to ground. The
       datasheet states that with en high the pad must carry the carrier or
       rest low, with the current of a pad held at the rail (316 mA at
       fast_cold).
     - park bench with the pad at 0 V, at the rail and driven, at 100 and
       105 % (project rows park_current and park_stress), its held case for
       the stated current, and [[fault]] gtop_pulldown_on_en.
   * - D4
     - At slow_hot_bcs with 95 % supplies the project's merged extraction
       gave 8.13 dBm and signoff's per-finger extraction 7.91 dBm, under
       the pout row.
     - serious
     - The kit divides the outer fringe capacitance by ng, and its default
       pre_layout = 1 adds overlap that the extraction already holds
       (Design failures and their fixes, note 4.4). The project's netlist
       now writes each array as m copies of one finger with pre_layout = 0,
       and agrees with the per-finger netlist to 0.01 mdB and 0.02 ps. The
       loads were lowered and M1 widened until every row held on it
       (section 8.1 of the same document).
     - make compare (Netlist comparison), and every transistor row of
       signoff run signoff/pa.toml --release, 8.69 dBm at slow_hot_bcs.
   * - D5
     - The model's junction grading mj ended on its grid edge at every
       corner, M1's alpha at the slow corners, and the fit put constant
       wiring capacitance into the junction's shape.
     - minor
     - Each node is fitted as a constant plus a junction term, with M1's
       bias-dependent gate-drain overlap taken out point by point, which
       was what bent mj. A fitted parameter on its grid's edge fails the
       model bench. mj is now 0.215 to 0.305 and phi 0.51 to 0.80 V.
     - tests/test_model.py (known constant, grid edge), model and
       model_psat benches at every corner.
   * - D6
     - The model's gate is a trapezoid, so the planted quarter inverter moves
       only the transistor side of model_psat.
     - minor
     - None required. Design failures and their fixes, section 6, and the
       datasheet's fault table say which side moves.
     - [[fault]] last_inverter_quarter.
   * - D7
     - Row R8 gave about 35 mA of rest current against 4.79 mA measured at
       tt, and the extraction script said that merged fingers use the M
       multiplier while the port script writes ng.
     - minor
     - Both notes corrected.
     - quiet bench at every corner; layout/extract.tcl and layout/ports.py.
   * - P1
     - An AC-coupled, self-biased input held M1 on for 16 cycles at carrier
       start at fast_cold and 105 % (318 mA), and the feed inductor's energy
       then took M2's drain-source voltage to 3.69 V.
     - serious
     - The input stays DC-coupled. The burst sequence puts the carrier
       before the drain supplies, and a carrier that starts with the
       supplies up is held at 105 % (D1).
     - burst and start benches at every corner.
   * - P2
     - With the self-biased front end the bottom gate's duty cycle was still
       drifting (58.6 to 55.1 %) in the drive bench's measured window.
     - serious
     - None needed, because the input stays DC-coupled.
     - project row gbot_duty on the drive bench.
   * - P3
     - A self-biased first stage draws 1.12 mA at tt and 2.76 mA at ff 85 C,
       four hundred times the 5 uA park aim.
     - serious
     - The first stage is a NAND of the pad and en, so park leaves every node
       at a rail. The park current is 0.15 to 0.32 uA at the five corners.
     - park bench (project row park_current) at every corner and at the
       crossings, ff 85 C among them.
   * - P4
     - With an AC-coupled front end the stability bench's pad servo has no DC
       path and leaves gbot at 0 V.
     - serious
     - None needed, because the input stays DC-coupled. The stability bench
       holds en high through 1 kohm.
     - project row stability_bias.
   * - P5
     - 8.5 dBm at fixed supplies needs about 1.15 times today's current,
       which lifts M1's peak to about 214 mA against a 188 mA intermediate
       band, and every margin aim could not hold at once.
     - moderate
     - The aims are ranked. The intermediate and ground bands now carry
       337 and 361 mA, above the largest peak of the drive and burst
       benches (331 mA, en falling at fast_cold), and M1's mean of 64.5 mA
       is held on every column, contact and via (layout/pa_core.py).
     - drive and burst benches' M1 current figures at every corner at
       105 %, against the layout script's stated capacities.
   * - B1
     - en falling with the carrier running and the supplies at 105 % parked
       the top gate in about 2 ns while the NAND passed the carrier for
       about 11 ns. M2's gate-drain voltage rose from 1.008 to 1.261 V at
       fast_cold. No bench ran this edge.
     - serious
     - The park signal is a NOR of en and a copy of en low delayed by 32
       kohm and 1 pF, so gtop parks 21 to 33 ns after en falls, once the
       drive has stopped and the drains have rung down, while en rising
       lifts it at once. M2's gate-drain peak in that run is now 1.007 V.
     - burst bench runs fall and toggle (en low for 12 cycles), rows
       burst_stress, burst_bulk, park_delay (15 to 40 ns) and toggle_gate
       at every corner at 105 %.
   * - B2
     - With the carrier running and both drain supplies at zero the output
       stays about 20 dB under full output, because the gate drive feeds
       through M1's gate-drain capacitance.
     - moderate
     - Stated in the datasheet as the envelope's floor beside the model's
       10 % line: -9.8 dBm at fast_cold and -10.2 dBm at tt, 19.3 to
       20.4 dB under full output. The wider M1 raised it, and the stretch
       row model_line10 is now missed at all five corners.
     - burst bench, floor_dbm and floor_db at every corner.
   * - B3
     - The predriver's rail bank (912 pF, about 0.6 mm^2) is eighty times
       the drawn core, sized by the last inverter's margin with no run at
       another size.
     - minor
     - The datasheet states every block's area, and the bank is recorded
       against the last inverter's largest pair: 1.320 V at half size,
       1.315 V at full size and 1.312 V at twice the size. Drawn as MIM the
       bank broke the kit's recommended MIM area for a chip, so both banks
       are now thick-oxide NMOS of the same capacitance, and the drawn
       predriver is 866 by 416 um.
     - drive bench, project row inverter_stress; doc/areas.py; signoff run
       of signoff/pa_predriver.toml.
   * - B4
     - Margins of millivolts, the per-finger netlist under the pout row, and
       the gate-bar layout fault caught at one corner by 0.3 ps.
     - moderate
     - Output power now stands 0.69 dB above its row on the per-finger
       netlist. The gate pairs stay near 1.31 V at fast_cold, set by drv's
       overshoot of the 1.26 V rail, and three predriver attempts are
       recorded (Design failures and their fixes, section 8.2). The
       gate-bar fault is caught at slow_hot_bcs and slow_hot, by 1.38 and
       0.90 ps, against 0.3 ps at one corner before.
     - README's margin table; [[fault]] entries of signoff/pa.toml.
   * - T1
     - M2's least gate-source voltage is 0.67 to 0.74 V at 25 % and 0.55 to
       0.61 V at 50 % supply, above its threshold, so M2 never turns off
       there. The combined output hides it, but a third device or a second
       antenna port would not.
     - serious
     - The pair keeps its divider (Design failures and their fixes, 8.6).
       In pa3 both upper gates take a threshold replica standing on the
       supply below (vbot for M2, vmid for M3), behind an R-C that keeps
       the carrier off the replica. A replica of M2 on vmid, with twice the
       slope, made the stack oscillate at rest with the output open, so
       M2's stands on vbot at a low current density (Design failures and
       their fixes, 9.4 and 9.5). Every upper switch turns off at every
       amlin point at every corner, with its least gate-source voltage at
       25 % 30 to 100 mV under the corner's threshold.
     - amlin bench of signoff/pa3.toml at every corner
       (vgs_middle_min_v and vgs_top_min_v at each point), threshold bench;
       datasheet section 12.4.
   * - T2
     - M3's isolation junctions span M3 and take about 0.25 pF from n2, so
       n2 would peak near 2.45 V and M2's gate-drain near 1.5 V.
     - serious
     - The isolbox (isosub n2, NWell dtop) sits in pa3_top beside the core
       in every bench, and the n2 and dtop trims book its coupling. M2's
       gate-drain peaks at 0.86 V and n2 to ground at 1.62 V at fast_cold
       and 105 %. Project rows hold either junction's forward bias to 0.3 V
       on the drive, burst and start benches (largest 0.085 V).
     - rows vgd_middle, vbulk, iso_forward, burst_iso_forward and
       carrier_start_iso_forward of signoff/pa3.toml at every corner.
   * - T3
     - A third branch's current passes through M1 and M2, raising M1's
       mean to about 62 mA and M2's to 18 mA.
     - serious
     - M2 is twice the pair's width, and pa3_top's wire estimates are sized
       from each switch's own mean and peak current at fast_cold and
       105 % (M1 62.6 and 151 mA, M2 11.7 and 36 mA, M3 4.9 and 16.7 mA).
       The budget was set from the pair's losses; the output aim of
       9.5 dBm is missed (8.63 dBm), and the total DC power at tt is
       46.2 mW.
     - drive bench of signoff/pa3.toml (switch_*_mean_ma, _peak_ma,
       _loss_mw and each inductor's loss); datasheet sections 12.3 and 12.6.
   * - T4
     - An open or shorted antenna port leaves its drain with no resistive
       load, and a shunt-inductor section would put M2's gate-drain over
       1.5 V.
     - serious
     - None yet. The second-antenna variant is not built.
     - signoff/pending (pa_dual).
   * - T minor
     - In pa3, M2 switching under a low g3 after en rises lifts n2 above dtop
       and forward-biases M3's isolation.
     - minor
     - A kick from the rail charges b3 and g3 while the park delay's node
       still holds its charge, and an R-C keeps the replica from
       rectifying g3's ripple. g3 is within 5 % of its level 2.7 to 9.9 ns
       before the first drive pulse.
     - rows g3_lead and burst_iso_forward of signoff/pa3.toml at every
       corner; the planted fault pa3_top_kick_on_b2.
   * - C1
     - A carrier stopped for 3 periods and restarted, en high and 105 %
       supplies, takes M2's drain-source to 1.53 V at fast_cold.
     - serious
     - None. The carrier stops only after the supplies ramp to zero.
     - datasheet section 6.6, no bench.
