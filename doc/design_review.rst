Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it by hand from the kit's model files and reported faults that they could show. A second reading of the plan and the specification added two cases (S1 and S2). The table keeps each finding with the fix that the design carries and the bench or run that covers it. Results are from the schematic, in the sign-off run named in the README unless the row says otherwise.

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
     - Cn sized at about 0.85 Cgd at typical, series gate resistors of 10 to 20 Ohm, both slow corners treated as stability corners.
     - Row mu_differential at every corner. The typical run with Cn scaled from 0.7 to 1.2 is outside CI.
     - mu_dm 1.041 at tt, 1.035 at ss_hot, 1.037 at ss_cold, 0.924 at ff_cold (missed, pending). Scratch runs at tt: 0.983 with Cn x 0.7, 1.028 with Cn x 1.2.
   * - R2
     - Nothing damps common mode, since the gate-to-gate resistor and the neutralization carry no common-mode current, so abs(Scc) can exceed 1 between about 1 and 19 GHz.
     - serious
     - About 20 Ohm between the interstage primary center tap and vdd, 25 to 50 Ohm between the secondary center tap and the bias bypass, a resistor at the input balun center tap, lead inductance kept in pa_core after extraction.
     - Row mu_common_mode at every corner, with the largest abs(Scc11) and abs(Scc22) printed. The typical run with lead inductances halved and doubled is outside CI.
     - mu_cm at least 1.268 at every corner, largest abs(Scc22) 0.79. Scratch runs at tt with leads halved and doubled: mu_cm 1.305 and 1.296.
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
     - wake_ns 282 to 359 ns over 40 samples, worst at ss_cold.
   * - R5
     - A stage biased near threshold expands, so compression prints negative and the stage is not linear as first claimed.
     - moderate
     - 8 mA of power-stage bias and 6 mA of driver bias. Compression is printed signed and listed in as_printed.
     - Row compression at every corner, and the measurement test on an expanding curve.
     - compression 0.86 dB at tt, 0.71 to 0.74 dB at the cold corners. ss_hot and ff_hot compress (pending).
   * - R6
     - Clipping headroom at ss_hot was about 1 dB, because Vdsat near the current peak is about 0.5 V at 125 C and the winding drops 0.1 V.
     - moderate
     - A differential load of about 100 Ohm, which puts clipping near 15.8 dBm output.
     - Rows compression and output_power at ss_hot.
     - ss_hot reaches 14 dBm only deep in compression (9.4 dB). Pending.
   * - R7
     - Transformer loss was booked below the bound of a Q = 10 transformer, and the gate loading of the secondary moves loss between stages.
     - moderate
     - k of 0.75 to 0.8, self-resonance at 15 GHz or above, interstage and power stage booked as one figure.
     - Row power_gain at every corner.
     - gain at 14 dBm 16.8 dB at tt, 3.1 dB at ss_hot and 14.3 dB at ff_hot (pending).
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
     - wake_ns 341 ns and power-down 6.5e-5 uA at that crossing (nominal devices, outside CI).
   * - R10
     - Diode-connected replicas set the current at Vds near Vgs while the stages sit at 2.5 V, so DIBL raises the power-stage current about 1.5 times.
     - moderate
     - Replica ratios set by simulation with each stage at its own drain voltage, and each stage's current printed.
     - Row quiescent_current at tt, with idd_power_ma and idd_driver_ma printed.
     - quiescent 14.3 mA at tt: power stage 8.10 mA, driver 6.00 mA, control 0.20 mA.
   * - R11
     - CPU time was booked 2.5 to 3 times low.
     - moderate
     - Searches seeded and capped at four transients for each target, a six-point model sweep, a 1.5 us wake record.
     - The CPU time of each bench in the CI run, and one transient timed alone.
     - one 25 ns transient of pa_top 4.1 s on one thread, whole .ci/run on a clean clone 96 s on 8 cores.
   * - S1
     - PAE is never simulated at its worst point. Slow transistors at 125 C draw the most current for 14 dBm, and no corner runs them at 2.75 V, where the same current costs the most power.
     - serious
     - A row of the project's own runs large_signal at ss_hot with vdd raised to 2.75 V and holds it to the 18% limit.
     - Row power_added_efficiency_ss_hot_high_supply.
     - 18.7% at ss_hot with vdd at 2.75 V (met, margin 0.7 point).
   * - S2
     - The power-down row passes only if the bench removes the 20 uA reference, while the wake row needs it present, so no single use of the macro is shown to meet both.
     - serious
     - pa_bias cuts iref off while en_bias is low. Every deck uses the same always-on, compliance-limited reference source, and its current counts in idd_ua and idd_ma.
     - Rows power_down_current and wake_time with the same reference source.
     - power-down 0.78 uA at ff_hot with the reference source connected; wake 282 to 359 ns with the same source.
