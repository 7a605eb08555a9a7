Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it by hand from the kit's model files and reported faults that they could show. A second reading of the plan and the specification added two cases (S1 and S2). The first circuit's sign-off run and probes of its decks gave R12 to R15, a second review of the revised plan gave R16 to R22, and the changes that the corners then forced (a neutralized driver, a split class-B bias and the merged extraction) were reviewed once more by hand calculation and short ngspice runs against the specification and the plan, which gave C1 to C5. The model, the sequencer's testbench and its flow added D1 to D4 from their own runs. A review of the drawn, extracted amplifier then measured what its benches left out (the chip around the macro, mismatch beyond the eighth sample, harmonics and load mismatch), which gave R23 to R32, and its plan for the power stage's second cut gave R33 to R37. The rows of that round that concern the benches and the macro's surroundings (R26 to R32 and R34) are closed. The review of the third cut's plan gave R38 to R47, and the third cut closes the stage's metal and the compression row with the stage's resistance carried in every row. The crossings of the passives against the transistors gave R48. The table keeps each finding with the fix that the design carries and the bench or run that covers it. Results are from the sign-off run of make test named in the README (leaf cells from their schematics, the power stage extracted from its layout) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Neutralization capacitors equal to Cgd at typical are over-neutralized at the slow corners, because MIM capacitance rises about 12% there while Cgd falls about 4%. A half-circuit at ss_cold then shows a negative differential drain conductance near 2.75 GHz.
     - serious
     - Superseded by R19: Cn is chosen where the worst mu_dm of ss_cold, ss_hot and ff_cold is largest, on the schematic and again on the extracted stage, and after the crossings with ss_cold at 2.75 V too (12 x 12 um drawn). Gate resistors of 11.9 Ohm, about 450 Ohm between the gates, and 8.2 Ohm in series with each Cn.
     - Rows mu_differential at every corner and mu_differential_ss_cold_high_supply, the flat-netlist row of signoff/pa_flat.toml, and make crossings with Cn scaled from 0.7 to 1.3 at tt.
     - mu_dm 1.015 (ff_cold) to 1.043, 1.006 at ss_cold with vdd at 2.75 V, 1.023 at worst with the fingers unmerged. Crossings: see doc/crossings.rst.
   * - R2
     - Nothing damps common mode, since the gate-to-gate resistor and the neutralization carry no common-mode current, so abs(Scc) can exceed 1 between about 1 and 19 GHz.
     - serious
     - About 20 Ohm between the interstage primary center tap and vdd, 25 to 50 Ohm between the secondary center tap and the bias bypass, a resistor at the input balun center tap, lead inductance kept in pa_core after extraction.
     - Row mu_common_mode at every corner, with the largest abs(Scc11) and abs(Scc22) printed. The typical run with lead inductances halved and doubled is outside CI.
     - mu_cm at least 1.179 at every corner (1.119 with the fingers unmerged). Leads halved and doubled at tt: see doc/crossings.rst.
   * - R3
     - bias_ready reads ready when the comparator has no tail current, so the sequencer enables the stages unbiased and never times out with iref missing.
     - serious
     - The comparator output node is pulled to not-ready while en_bias is low, two inversions follow, and the sequencer accepts bias_ready only after seeing it low in the bias state.
     - Bench wake_iref_off (rows iref_off_driver_enabled and iref_off_timeout at tt).
     - en_driver never rose, timeout 3999.9 ns after en_bias (tt).
   * - R4
     - The wake budget booked only the rise of the replica node to the comparator threshold, not the rest of the rise to 95% of the final bias.
     - serious
     - A class-B replica branch of at least 60 uA, and a budget that books the replica rise and the gate network's settling after en_power.
     - Row wake_time at every corner with eight mismatch samples.
     - wake_ns 322 to 390 ns over 40 samples, worst at ss_cold.
   * - R5
     - A stage biased near threshold expands, so compression prints negative and the stage is not linear as first claimed.
     - moderate
     - 8 mA of power-stage bias and 6 mA of driver bias. Compression is printed signed and listed in as_printed.
     - Row compression at every corner, and the measurement test on an expanding curve.
     - compression 0.66 dB at tt, 0.44 to 0.48 dB at the cold corners, 0.77 dB at ff_hot, 1.63 dB at ss_hot (missed, pending, C2).
   * - R6
     - Clipping headroom at ss_hot was about 1 dB, because Vdsat near the current peak is about 0.5 V at 125 C and the winding drops 0.1 V.
     - moderate
     - A differential load of about 100 Ohm, which puts clipping near 15.8 dBm output.
     - Rows compression and output_power at ss_hot.
     - 14 dBm reached at every corner. Lowest power-stage drain 0.75 V at ss_hot with about 110 Ohm at the drains, where compression is 1.63 dB (C2).
   * - R7
     - Transformer loss was booked below the bound of a Q = 10 transformer, and the gate loading of the secondary moves loss between stages.
     - moderate
     - k of 0.75 to 0.8, self-resonance at 15 GHz or above, interstage and power stage booked as one figure.
     - Row power_gain at every corner.
     - gain at 14 dBm 18.1 dB at tt and at least 15.4 dB (ss_hot).
   * - R8
     - The wake figure could pass while the amplifier never wakes, since a gate held at 0 V from the start sits inside a band taken from the end of its own record.
     - moderate
     - The reference bias comes from a separate run with every enable held on, wake_ns is the last exit from the 5% band, and nan is printed when en_power never rose, timeout rose or the band was never entered.
     - Bench wake, and the iref-off case of R3.
     - wake_ns printed at every corner; the iref-off run times out and never raises en_driver.
   * - R9
     - The level shifters' hardest case (ss, -40 C, vdd 2.75 V, vdd_logic 1.62 V) was in no corner.
     - moderate
     - The crossing joins the runs made outside CI, and the shifters are sized for it.
     - The wake and power_down benches once at that crossing, outside CI.
     - See doc/crossings.rst (ss_cold_high_supply, nominal devices, outside CI).
   * - R10
     - Diode-connected replicas set the current at Vds near Vgs while the stages sit at 2.5 V, so DIBL raises the power-stage current about 1.5 times.
     - moderate
     - Replica ratios set by simulation with each stage at its own drain voltage, and each stage's current printed.
     - Row quiescent_current at tt, with idd_power_ma and idd_driver_ma printed.
     - quiescent 15.4 mA at tt: power stage 6.81 mA, driver 8.26 mA, control 0.33 mA.
   * - R11
     - CPU time was booked 2.5 to 3 times low.
     - moderate
     - Searches seeded and capped at four transients for each target, a six-point model sweep, a 1.5 us wake record.
     - The CPU time of each bench in the CI run, and one transient timed alone.
     - See the README for one transient of pa_top with the extracted stage and the CI run's time. Fingers merged in extraction (C3), since the flat netlist made each transient about four times slower.
   * - S1
     - PAE is never simulated at its worst point. Slow transistors at 125 C draw the most current for 14 dBm, and no corner runs them at 2.75 V, where the same current costs the most power.
     - serious
     - A row of the project's own runs large_signal at ss_hot with vdd raised to 2.75 V and holds it to the 18% limit.
     - Row power_added_efficiency_ss_hot_high_supply.
     - 18.01% at ss_hot with vdd at 2.75 V (met, margin 0.01 point, C5).
   * - S2
     - The power-down row passes only if the bench removes the 20 uA reference, while the wake row needs it present, so no single use of the macro is shown to meet both.
     - serious
     - pa_bias cuts iref off while en_bias is low. Every deck uses the same always-on, compliance-limited reference source, and its current counts in idd_ua and idd_ma.
     - Rows power_down_current and wake_time with the same reference source.
     - power-down 0.92 uA at ff_hot with the reference source connected; wake 322 to 390 ns with the same source.
   * - R12
     - Gain falls with temperature, because both stages run at a current fixed by the bench reference: gain at 4 dBm fell from 18.5 to 12.5 dB at ss and from 21.3 to 15.4 dB at ff between -40 C and 125 C.
     - serious
     - A class-B current from a degenerated (Widlar) mirror that rises about as T^1.4, taken half with a fixed copy of the reference (R18, C5), and the neutralized driver biased from the rising current.
     - Rows power_gain and compression at every corner, with gain_low_db printed at each.
     - gain at 4 dBm 17.0 dB (ss_hot) to 20.0 dB (ss_cold), a spread of 3.0 dB against the 5 dB aim. Gain at 14 dBm at least 15.4 dB (ss_hot), below the 16 dB target there.
   * - R13
     - The driver clips in voltage at ss_hot, since about 700 Ohm at its drains asks for more swing than 2.25 V allows at 125 C.
     - serious
     - A neutralized 500 um driver in place of the 250 um pair, about 450 Ohm at its drains (interstage primary 9 nH) and a 6 Ohm feed. Shunt feedback, the plan's choice, cost about 6 dB of gain at every corner and is not used (doc/failures.rst).
     - large_signal prints the lowest drain voltage of each stage and the power into the power-stage inputs.
     - Lowest driver drain 0.48 V at ss_hot (0.10 V in the first cut). The driver still compresses about 1.7 dB there, and compression is 1.63 dB at ss_hot (missed, pending after three attempts, C2).
   * - R14
     - The neutralization was centred too low, Cn/Cgd 0.71 at ff, and mu_dm was 0.924 at ff_cold.
     - serious
     - See R19.
     - Row mu_differential at every corner.
     - mu_dm at least 1.015 at every corner.
   * - R15
     - The mu_dm minimum lay at 20 GHz, where extraction adds capacitance.
     - moderate
     - 8.2 Ohm in series with each neutralization capacitor makes that path lossy at 20 GHz. The first drawing had lost most of the margin there (1.001 to 1.018).
     - Row power_stage_mu_differential on the drawn stage, and mu_differential with its frequency printed.
     - Every minimum of the amplifier's mu_dm now lies between 1.8 and 2.4 GHz, none at 20 GHz. The drawn stage alone: 1.005 (ff_cold) to 1.052.
   * - R16
     - The temperature-rising bias had no circuit.
     - serious
     - A Widlar diode fed from a long copy of the reference, with a res_high_po divider across it whose tap drives the Widlar output (R48). It has no loop, so it needs no start-up.
     - Rows power_down_current and wake_time at every corner, quiescent_current at tt.
     - Power-down 0.92 uA at ff_hot, wake at most 391 ns over 40 samples, quiescent 15.6 mA at tt.
   * - R17
     - A 50 mV limit on the primary feed would remove its common-mode damping.
     - serious
     - The feed is 6 Ohm, its drop (about 0.1 V at ss_hot and 14 dBm) booked in the driver's headroom. See C1 for the tap's supply lead.
     - Row mu_common_mode at every corner.
     - mu_cm at least 1.179 (1.119 with the fingers unmerged).
   * - R18
     - PAE was booked with 27 C currents.
     - serious
     - The 125 C currents are simulated. The class-B pair runs at 6.8 mA at tt and 7.5 mA at ss_hot, the driver at 8.3 and 11.4 mA. The driver's rising bias costs PAE at 2.75 V (C5).
     - Rows power_added_efficiency at every corner and power_added_efficiency_ss_hot_high_supply.
     - PAE at least 19.7% (ff_hot) and 18.01% at ss_hot with vdd at 2.75 V, met by 0.01 point.
   * - R19
     - No scale of Cn fits a window around 1, because the spread from fast to slow is 1.39.
     - serious
     - Cn chosen where the worst mu_dm of ss_cold, ss_hot and ff_cold is largest, on the schematic and again on the extracted stage. No value reached 1 at all three with the first cut's gate network, which was changed. The crossing at ss_cold and 2.75 V moved the drawn side from 12.3 to 12 um.
     - Both sweeps in doc/failures.rst, and make crossings with Cn from 0.7 to 1.3.
     - Worst of the three corners 1.019 at 12.3 um and 1.016 at 12 um, and 1.005 at ss_cold with 2.75 V (scratch runs on the extracted stage). Sign-off run: 1.015 at ff_cold, 1.006 at ss_cold with 2.75 V.
   * - R20
     - The planted layout fault could change nothing, since the two capacitors are equal and mirrored.
     - moderate
     - The layout fault lands one capacitor on its own side's gate.
     - The [[fault]] layout_neutralization_own_gate on lvs in signoff/pa_power_stage.toml.
     - Caught: netgen finds gate_p and gate_n unmatched.
   * - R21
     - bias_ready drops on every wake, because closing the power-stage switch shares vbias_power's charge with the tap network.
     - moderate
     - A 16 pF reservoir on vbias_power, and the wake benches print ready_falls.
     - Row bias_ready_steady, ready_falls at most 0 at every corner and sample.
     - 0 falls over 40 samples. Lowest vbias_power after en_power 0.52 V (ff_hot, nominal devices) against falling trips of 0.42 to 0.45 V.
   * - R22
     - One row of A B B A is not symmetric.
     - moderate
     - Common centroid in two rows, A B over B A, with the cross-coupling wires mirror images.
     - LVS, the extracted mu rows and power_stage_mu_differential.
     - Extracted couplings match between the sides within 0.01 fF.
   * - C1
     - Any supply inductance at the interstage primary's tap makes the driver's common-mode input conductance negative: with 0.5 nH mu_cm fell to -2.5 at four corners near 2.3 GHz.
     - serious
     - The supply lead (0.5 nH) is modelled in pa_core, and the tap is damped to vss by 10 Ohm and 5 pF.
     - Row mu_common_mode, and make crossings with every lead of pa_core from half to double.
     - mu_cm 1.179 to 1.196. Scratch runs with the lead at 0.5, 1 and 2 nH gave the same figures.
   * - C2
     - The ss_hot compression comes from the driver compressing near its knee, so the lower interstage impedance has not closed R13.
     - serious
     - Three attempts recorded in doc/failures.rst. The row stays pending.
     - Row compression at every corner.
     - 1.63 dB at ss_hot (missed), 0.44 to 0.77 dB elsewhere.
   * - C3
     - The merged-finger netlist makes the stability rows look better: the kit's model puts a fixed 50 Ohm body network behind every instance, so mu_cm reads 0.06 to 0.08 high and mu_dm about 0.02 high.
     - moderate
     - signoff/pa_flat.toml holds both mu rows on the unmerged extraction, which an sp run can afford. The transients keep the merged netlist for speed.
     - Rows mu_differential_flat and mu_common_mode_flat.
     - mu_dm 1.023 and mu_cm 1.119 at worst, unmerged.
   * - C4
     - No bench sees the interstage node: with both stages neutralized the four-port reads the output stage alone, and a per-finger driver shows a slightly negative output conductance above 15 GHz at the slow corners. The node stays capacitive, so no oscillation was shown.
     - moderate
     - A bench kicks the driver drains with 2 mA for 50 ps, first in opposite and then in the same sense, with the real 50 Ohm terminations and no drive, and compares the ringing 7 ns later with its first peak (benches/interstage_kick.sp).
     - Rows interstage_ringing_differential and interstage_ringing_common_mode at every corner, at most 0.01 (a mode near 2.4 GHz with a Q above about 11 would keep more).
     - Differential ringing falls to 1e-6 or less of its first peak and common-mode ringing to 2.4e-4 or less at every corner (signoff sim of the kick bench, now part of ringing, extracted stage with merged fingers). The bench shows decay with the real terminations, not unconditional stability of the node.
   * - C5
     - The PAE row at ss_hot and 2.75 V missed mostly because of the driver's rising current, 28% of the dc power there.
     - moderate
     - The class-B pair at 6.8 mA instead of 8 mA at tt. A fixed floor in the driver's current is the next step with the compression row.
     - Row power_added_efficiency_ss_hot_high_supply.
     - 18.01%, met by 0.01 point.
   * - D1
     - A model curve with three or four parameters, chosen by its error at its own fit points, averages away the class-B pair's gain droop below compression and places OP1dB 0.3 to 1.4 dB early.
     - serious
     - The model's AM-AM is a monotone-cubic table through the transistor points, chosen against dense transistor sweeps at every corner (doc/model_forms.rst).
     - Row model_agreement at every corner, and make model_forms outside CI.
     - gain_error_db 0.003 to 0.029 dB. OP1dB of the table within 0.45 dB of the dense sweeps, 0.2 dB at four corners.
   * - D2
     - The model's OP1dB at ss_hot falls below 14 dBm with the compression of C2, and while it does signoff cannot judge the planted balun fault on that row.
     - serious
     - None beyond C2. The fault's effect is shown at four corners in doc/model.rst.
     - Row model_op1db, fault output_balun_swapped, both in signoff/pending.
     - 13.07 dBm at ss_hot (missed), 14.69 to 18.07 dBm elsewhere. With the fault 9.8 to 11.0 dBm.
   * - D3
     - rst_n of the sequencer is an asynchronous reset with no synchronizer, so its release is timed only if it comes from a register on clk outside the block.
     - moderate
     - Recorded in doc/sequencer_flow.rst as a condition on the chip's reset.
     - The flow's recovery and removal checks against the 7.81 ns port budget.
     - Met under that condition.
   * - D4
     - The bias state counts a low bias_ready sampled through the synchronizer at the edge that raised en_bias, which can be the comparator's forced low of the off state.
     - minor
     - Kept, because a quick re-enable needs it and the comparator holds bias_ready low while en_bias is low. Documented in doc/sequencer.rst and modelled by the testbench.
     - Row sequencer_bench, and the row wake_after_reenable.
     - 0 failures in 176332 checks, second wake 330 ns at worst.
   * - R26
     - mu has no margin under mismatch: mu_dm at ss_cold with vdd at 2.75 V was 1.0057 nominally and 0.999 in 2 of 64 samples, following the driver's total current, which mismatch in the bias network moves by about 6%.
     - serious
     - The stability corners are judged with mismatch samples. The margin itself (1.05 nominally) is a target of the power stage's second cut.
     - Rows of the project's own in signoff/pa_flat.toml, mu_dm and mu_cm with 16 samples at ff_cold and at ss_cold with vdd at 2.75 V, on the flat netlist.
     - Least of 16 samples: mu_dm 1.013 at ff_cold and 1.024 at ss_cold with 2.75 V, mu_cm 1.132 (the sign-off run named in the README, extracted stage, fingers unmerged). Every sample met. The 1.05 target is not met.
   * - R27
     - The output balun's center tap was fed from an ideal supply. With a 0.5 nH lead and no decoupling, gain at 14 dBm at ss_hot was 14.4 dB and PAE at ss_hot with 2.75 V 17.0%.
     - serious
     - pa_top carries 23 pF of MIM at the output tap (at least 20 pF at the low capacitance corner) and a 6 Ohm, 70 pF damper beside it, and every bench feeds the tap through an estimated 0.5 nH, 0.1 Ohm supply lead (spice/pa_top.spice).
     - Every row of signoff/pa.toml runs with the lead and decoupling in place. The crossing supply_leads_1n repeats stability, large signal and ringing with 1 nH at both taps.
     - With the tap network alone, at ss_hot: gain at 14 dBm 15.60 dB, compression 1.50 dB, PAE at 2.75 V 18.26% (signoff sim large_signal at 656bec6, extracted stage). In the sign-off run, with the changes of R25 too, every row but compression holds at every corner. With 1 nH at tt every row holds (doc/crossings.rst).
   * - R28
     - Ground shared between the macro's vss and the RF source and load returns feeds the output back to the input.
     - moderate
     - The datasheet's conditions of use require the RF returns at the macro's vss, with ground shared between them well under 0.1 nH.
     - The crossing ground_lead_0p1n, with 0.1 nH between vss and the ground of the supplies and the RF ports, large signal and ringing at tt.
     - Gain at 14 dBm rose from 18.17 to 19.05 dB and compression from 0.66 to 0.74 dB, and the kicks at both drain pairs decay to 4.0e-4 of their first peak or less in 7 ns (make crossings at 9d65eef). The four-port stability bench has no ground lead, so the ringing stands in for it.
   * - R29
     - The third harmonic at rf_out is high and nothing printed it.
     - moderate
     - large_signal prints the second and third harmonics at rf_out at every corner, and the datasheet gives them against the spurious limits of EN 300 328 and 47 CFR 15.209 with the filtering an application must add.
     - Figures harmonic2_dbc and harmonic3_dbc of large_signal at every corner of the sign-off run.
     - Second harmonic -69.3 to -73.0 dBc, third -25.6 (ff_cold) to -30.3 dBc (sign-off run). About 25 to 30 dB of filtering at 7.32 GHz is needed for -41.2 dBm EIRP.
   * - R30
     - Load mismatch was not characterised.
     - moderate
     - make load_mismatch drives pa_top at the matched 14 dBm input into VSWR 2:1 and 3:1 at eight phases and removes the drive to see the ringing (doc/load_mismatch.rst), and the datasheet gives the figures.
     - make load_mismatch at tt, ss_hot and ff_hot, outside CI.
     - At 3:1 output moves -3.01 to -0.30 dB, PAE 10.6 to 25.5%, peak Vds at most 4.99 V (ff_hot) against 10.5 V, and the drains ring down steadily after the drive is removed (extracted stage, make load_mismatch at cacdae8).
   * - R31
     - make test rewrote the committed datasheet and its four plots.
     - low
     - make test writes the datasheet of its run under build/datasheet. make datasheet alone updates doc/.
     - git status after .ci/run on a clean clone.
     - git status was clean after .ci/run on a clean clone at 46490d6.
   * - R32
     - Eight samples understate the comparator's spread: over samples 9 to 64 the least hysteresis was 13.05 mV.
     - low
     - The comparator's own bench takes 30 samples at every corner.
     - Row bias_ready_hysteresis, 30 samples at every corner.
     - Least hysteresis 15.8 mV (ff_cold, sample 29) over 30 samples at every corner of the sign-off run.
   * - R34
     - The output tap's decoupling with the supply lead forms a resonance near 1.5 GHz that pa_core's stability bench, which has no output balun, cannot see.
     - serious
     - The 6 Ohm, 70 pF damper beside the 23 pF. The bench ringing kicks the power-stage drains as well as the driver drains, with the output balun, lead and decoupling in place.
     - Rows output_ringing_differential and output_ringing_common_mode at every corner, and the crossing supply_leads_1n.
     - Common-mode ringing 7 ns after the kick 1.1e-5 of its first peak at tt, 2.3e-3 with the damper's resistor left open (signoff sim ringing at tt), 1.08e-5 with 1 nH.
   * - R23
     - The drawn stage's metal resistance is unseen, because signoff extracts capacitance only. The landed layout has 3.30 Ohm of source path, 0.57 Ohm of drain path and 7.1 to 11.4 Ohm of gate wiring.
     - serious
     - Closed by the third cut (R38, R43): the stage drawn again for its currents, and pa_core carrying its source, drain and gate paths in every row, written from the RC extraction by make stage_paths.
     - Rows power_stage_source_path, power_stage_drain_path, power_stage_gate_spread and the core_paths rows of signoff/pa_power_stage.toml, and every locked row.
     - Drawing columns: source 0.177 Ohm, drain 0.187 Ohm, gate path 5.16 Ohm a side, all rows met in the sign-off run; the amplifier reaches 14 dBm with 0.82 dB of compression at ss_hot.
   * - R24
     - The vss ring and several vias are over their current limits.
     - serious
     - Closed: widths and cut counts drawn for the 125 C currents, with the limits of the tech LEF derated to 125 C by Black's equation (0.2825), each piece judged by its layer parts.
     - Row power_stage_current_density.
     - Largest ratio 0.88 (a drain column's via4) on the drawing columns, against 16.9 on the landed layout.
   * - R25
     - The drive budget is spent in the gate resistors, and the driver compresses at ss_hot.
     - serious
     - large_signal prints the drive budget. The interstage is 8 nH : 2.8 nH, the output balun's secondary 1.5 nH and the driver's bias copy 33 um, so the driver runs nearer class A with 0.7 V of headroom at 125 C.
     - Row compression at every corner, with the budget printed.
     - Compression 0.82 dB at ss_hot in the sign-off run with the stage's resistance counted, and at most 0.34 dB elsewhere. Met. The stage's series loss moved into a drain resistor and a lower gate-to-gate resistor, and the pair idles at 5.5 mA (doc/failures.rst, "Design point of the third cut").
   * - R33
     - The resistor between the gates costs as much drive in band as a series resistor of the same damping, and damps nothing in common mode.
     - serious
     - Confirmed by measurement rather than fixed: at equal worst mu the series resistors and a lower bridge resistance gave the same stage gain (5.5 against 5.6 dB at ss_hot). The drawn stage's common-mode mu has a row of its own.
     - Row power_stage_mu_common_mode, and the stage's S-parameters at each mu minimum (doc/stability_minima.rst).
     - power_stage_mu_common_mode 1.008 at worst on the drawing columns, stage-alone mu_dm 1.023 (sign-off run of signoff/pa_power_stage.toml).
   * - R35
     - A stage of 7 dB still leaves the driver compressing.
     - serious
     - The budget is set at the driver. The stage gives 5.2 to 5.6 dB at ss_hot under the mu rows, so the driver's load line and current were changed instead (R25).
     - large_signal's driver_compression_db at every corner.
     - Driver compression at ss_hot 1.29 dB in the sign-off run, above the 0.5 dB aim.
   * - R36
     - A source path of 0.2 Ohm costs more than 0.2 dB, so the source budget is 0.07 Ohm.
     - moderate
     - Superseded by R38: 0.2 Ohm of source and 0.3 Ohm of drain as mean finger values, with the resistance counted in every row.
     - Rows power_stage_source_path and power_stage_drain_path.
     - Source 0.177 Ohm and drain 0.187 Ohm. Met.
   * - R37
     - PAE of 20% at 2.75 V and 125 C leaves no room for the driver's current.
     - moderate
     - The output balun's higher load (about 125 Ohm) pays for the driver's larger bias. large_signal prints each stage's dc current.
     - Row power_added_efficiency_ss_hot_high_supply, and idd_power_stage_ma and idd_driver_ma at every corner.
     - 18.70% at ss_hot with 2.75 V and 19.9% at ff_hot in the sign-off run (18.26% and 19.7% before). The 20% target is not met.
   * - R38
     - The path budgets came from an overstated slope and lie under the device's own diffusion contacts, so two redrawings spent gate capacitance on metal to chase a source budget no drawing can meet.
     - serious
     - Budgets of 0.2 Ohm of source and 0.3 Ohm of drain a side at nominal values, as mean finger values, and the resistance counted in every row instead of a lumped check.
     - Rows power_stage_source_path and power_stage_drain_path of signoff/pa_power_stage.toml, and every locked row with pa_core's paths.
     - Source 0.177 Ohm and drain 0.187 Ohm a side (mean finger) on the drawing columns, both rows met; 0.105 Ohm of the source is the diffusion contacts.
   * - R39
     - The finger poly (2.7 Ohm a side at 10 um with one contacted end) is in no simulation.
     - serious
     - The metal bench books it by hand as 48.2 x W / (3 L) over the fingers, after taking out the poly that Magic lumps under half of each gate, and pa_core carries it as res_generic_po.
     - The metal bench's finger_poly_ohm and gate_ohm, and every locked row.
     - 2.68 Ohm of finger poly in a gate path of 5.16 Ohm a side.
   * - R40
     - A drawing was judged with values tuned for another, and its script was not kept.
     - serious
     - Each drawing is a named set of the one layout script, and Cn, the gate-to-gate resistor and the output balun were set again on the drawing before it was judged.
     - doc/failures.rst, "Drawings of the third cut", with each set's capacitances, resistances and figures.
     - Five drawings recorded, the last (columns) signed off with Cn 12.3 um, a 270 Ohm gate-to-gate resistor and a 1.3 nH output balun secondary.
   * - R41
     - Gate damping is an expensive way to hold mu at ff_cold, where mu is the drain port's own small loss.
     - serious
     - A 2 kOhm res_high_po between the drains inside the drawn cell, its loss booked in the drive budget (drain_shunt_mw).
     - Both mu rows at every corner and in the mismatch rows of signoff/pa_flat.toml, and the PAE row at ss_hot with 2.75 V.
     - mu_dm at least 1.036 (1.026 flat, every mismatch sample at least 1.026), PAE 18.62% at ss_hot with 2.75 V, the resistor taking 2.3 mW at ss_hot.
   * - R42
     - The path figure was the worst finger, while a lumped element stands for the mean finger voltage over the side's current.
     - moderate
     - The mean is the effective value, with the worst finger and the spread printed.
     - The metal bench's figures.
     - Source worst finger 0.216 Ohm against a mean of 0.177, gate spread 10.5%.
   * - R43
     - Metal and poly booked at nominal values hold at no corner (about 1.5 times at ss_hot and 0.6 times at ff_cold).
     - serious
     - Each path in pa_core is its layers' shares, each a kit resistor of its layer with the kit's own corner values and temperature coefficients.
     - Every locked row at every corner with pa_core's paths.
     - Every locked row met at every corner in the sign-off run with the paths (compression 0.82 dB at worst).
   * - R44
     - No measured point met mu, compression and PAE together.
     - serious
     - Three recorded attempts on the landed extraction with the budget paths, then the chosen point moved onto each drawing: drain resistor, 3.6 Ohm behind each Cn and the class-B pair idling at 5.5 mA.
     - doc/failures.rst, "Design point of the third cut", and the locked rows.
     - Compression 0.82 dB at ss_hot, PAE 18.62% at ss_hot with 2.75 V, flat mu_dm at least 1.026 in every sample. Stage gain 6.1 dB against the plan's 6.5 dB (signoff/pending).
   * - R45
     - Narrower fingers bring back gate-bar capacitance, and a small drawn resistor adds capacitance and head resistance of its own.
     - serious
     - The three finger choices compared by stage gain with their capacitance booked; the drawn gate resistor is left out, since its heads alone cost more than the series resistance the design takes.
     - doc/failures.rst, "Design point of the third cut" and "Drawings of the third cut".
     - 10 um fingers contacted at one end, 0.10 to 0.14 dB ahead of the other two at ss_hot. No drawn gate resistor.
   * - R46
     - A one-sided margin on pa_core's resistance flatters mu.
     - moderate
     - pa_core's nominal values within 5% of the metal bench's in both directions, with pa_core's file written from the bench.
     - Rows power_stage_core_paths_high and power_stage_core_paths_low.
     - +3.8% and -3.4% before pa_core's file was written from the final drawing, -0.64% and +0.65% after (the sides are averaged in pa_core).
   * - R47
     - The current-density booking leaves out the drain resistor's share of the current.
     - low
     - Densities at the currents of the large-signal run at ss_hot with 2.75 V and the drain resistor in place, stated in the bench with that run.
     - Row power_stage_current_density.
     - Densities at 15.9 mA dc and 24.9 mA rms a side from that run: largest ratio 0.88 (via4 of a drain column).
   * - R48
     - ss, -40 C, low passives: driver bias 1.3 mA, gain at 14 dBm 13.7 dB. ff, 125 C, high passives: PAE 17.8%.
     - serious
     - Widlar gate at a resistor tap, lightly degenerated.
     - Two crossing rows in signoff/pa.toml.
     - Gain 17.1 dB, PAE 18.35%.
