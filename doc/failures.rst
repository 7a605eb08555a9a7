Design failures
===============

Each note gives what failed, why, and what the design or bench does now. Notes up to "Compression 1.21 dB at tt" are from the first cut, on the schematic. The later notes name their runs: scratch runs of the repository's netlists with ngspice 45 at the corner's models, or signoff sim, and whether the power stage was the schematic or its extraction.

Reference current short at ss_cold
----------------------------------
With the nfet switch placed between the iref pin and the reference diode, only 9.6 uA of the 20 uA reached the diode at ss_cold. The pin sat near 1.2 V with the switch gate at 2.25 V, so the switch had no overdrive left once body effect was counted. The switch now sits at the diode's source, and a matched switch sits under the mirror device so that the ratio holds.

Sequencer stepping twice in one clock
-------------------------------------
The wake bench's adc bridge gave an unknown state between its two thresholds, so Icarus saw a slow clock edge as a rise to x and then to 1, two posedges, and en_driver came one cycle early in some samples. The bridges now use one threshold at half of vdd_logic.

No separate operating point beside d_cosim
------------------------------------------
d_cosim runs only in the first analysis of an ngspice session. A second analysis finds no co-simulator ports and ngspice reports mismatched input counts. The wake decks therefore take the reference bias from the transient's own initial operating point, with bench sources holding every enable on for the first 20 ns. The enables then stay low for 480 ns before enable rises, and a run started from the power-down operating point gives the same wake_ns (298.9 ns at tt).

Comparator hysteresis twice the target
--------------------------------------
A cross-coupled load pair at 1.5 times the diode width gave 61 mV of hysteresis. At 1.25 times it gives 32 mV (trip points 0.466 V rising and 0.434 V falling at tt, block bench with nominal devices).

Stability grid short of 20 GHz
------------------------------
``sp dec 100 10e6 20e9`` puts its last point at 19.95 GHz, so the post script refused the record as not covering the band. The stability deck now sweeps to 20.5 GHz and the post script reads mu up to exactly 20 GHz.

Common-mode reflection above 1 at the driver gates
--------------------------------------------------
At tt, abs(Scc11) exceeded 1 from 40 MHz to 8 GHz. The driver's Cgd, working into an inductive common-mode drain load (half a winding and the leads), gave about -5.6 Ohm of series input resistance, and the gate shunt resistor carried no common-mode current. The shunt is now split into two halves whose midpoint goes to vss through 2 pF, so common mode sees half the shunt.

The same failure at ff_cold
---------------------------
With the split shunt, ff_cold still showed abs(Scc11) = 1.07 between 5.5 and 8.1 GHz. A 4 Ohm resistor in series with each driver gate outweighs the negative input resistance, at a cost of 0.5 dB of gain.

Differential mu at 1.001 with 11 Ohm gate resistors
---------------------------------------------------
The residual, under-neutralized Cgd of the power stage meets an inductive gate network near 2.1 GHz. With 11 Ohm in each gate, mu_dm was 1.001 at tt and 0.82 at ff_cold. 15 Ohm gives 1.04 at tt. ff_cold is still open (below).

Driver shunt raised for gain
----------------------------
A 700 Ohm driver gate shunt, tried for gain, dropped mu_dm to 0.58 at tt. The shunt stays at 450 Ohm.

Compression 1.21 dB at tt
-------------------------
The driver compressed by 1.4 dB before the power stage did. The interstage was redesigned for the measured power-stage input (33 - j60 Ohm differential) to show about 750 Ohm at the driver drains, and the input balun was retuned at large signal. Compression at tt is now 0.86 dB.

Gain and compression at 125 C in the first cut
----------------------------------------------
At ss_hot the first cut reached 14 dBm only at 3.1 dB of gain and 9.4 dB of compression, with 12.2% PAE, and ff_hot missed by less (14.3 dB, 1.17 dB). Both stages ran at a current fixed by the 20 uA reference, so their gm fell with temperature (gain at 4 dBm fell from 18.5 to 12.5 dB at ss between -40 C and 125 C), and the 250 um driver clipped in voltage at 125 C (drains from 0.10 V to 4.32 V). An ac probe of pa_top at 2.44 GHz put 3.7 to 4.1 dB of the spread in the power stage at a nearly fixed current. The fixes are in the notes below: a bias that rises with temperature, a neutralized 500 um driver, a lower impedance at the driver drains, and a different output load.

Power-stage current against temperature
---------------------------------------
Scratch ac probes of pa_top on the first-cut netlists, with the class-B replica's mirror scaled at each corner, showed that the stage's gain holds from -40 C to 125 C when its quiescent current goes about as T^1.5: ss_hot and ss_cold then gave 4.65 and 4.63 dB of power-stage voltage gain, against 2.7 and 6.5 dB at a fixed current. A plain weak-inversion Widlar mirror of the fixed reference gave only 0.87 times the 27 C current at -40 C and 1.15 times at 125 C, because the ln(K iref / I) term shrinks as the output rises and res_high_po's temperature coefficient is positive (+0.51e-3/K in the kit). Subtracting a fixed copy of iref to steepen it amplified the resistor corner (ss at 27 C fell to 0.74 of tt). The first cell in pa_bias instead fed a Widlar diode whose feed lost Vgs/R through a long res_high_po, and summed its Widlar output with a plain copy, which gave about T^1.4 at tt (5.17, 7.92 and 11.59 mA at -40, 27 and 125 C) but followed the resistor corner (see "Bias that followed the resistor corner"). Short devices in that feed multiplied mismatch about four times (class-B current sigma 15% at tt), so the feed and mirror devices are 2 to 4 um long.

Rising class-B current took the expansion out of the stage
----------------------------------------------------------
With the whole class-B replica from the rising current the stage carried 10.6 mA at ss_hot, no longer expanded at 14 dBm, and compression at ss_hot was 2.6 dB on the extracted stage (scratch run, same netlists as signoff). Half of the replica's current now comes from a fixed copy of the reference and half from the rising current. With a quarter from the rising current, ff_hot's compression fell from 1.06 to 0.93 dB but ff_cold's rose from 0.69 to 1.07 dB and ss_hot's was still 1.68 dB (signoff sim large_signal, extracted stage), so the half split stays. The pair then went from 8 mA to 6.8 mA at tt (below), and carries 7.5 mA at ss_hot, 5.2 mA at ss_cold, 9.2 mA at ff_hot and 6.0 mA at ff_cold (signoff sim quiescent at each corner).

A wider driver without neutralization
-------------------------------------
Widening the driver to 400 um for headroom made the whole pa_core four-port unconditionally unstable in differential mode, mu_dm -1.09 at ss_hot and -0.35 at ff_hot near 1.9 GHz, and the input match fell apart (schematic, scratch run). Shunt feedback of 1.5 kOhm from each drain to its gate held it stable but cost about 6 dB of gain at every corner through the input match. The driver is now neutralized like the power stage, with cross-coupled MIM capacitors from each drain to the other gate, which made the same pair stable at every corner (mu_dm at least 1.03) with the spread of small-signal gain over the corners at 3.9 dB. The shunt feedback of the plan is not used.

Extracted stage four times slower
---------------------------------
Magic writes each of the 240 fingers of the pair as its own device. One 25 ns transient of pa_top took 33 s on an idle machine with that netlist (58 s while other runs shared it) against 8 s with the schematic's two devices (a deck of the large_signal search at tt, one thread), past the 30 s budget. make merges the fingers of the extracted netlist into one device a side (layout/merge_fingers.py, widths, areas and perimeters summed, nf counted), and signoff matches the merged netlist against the schematic before it simulates it. The merged netlist is not identical: the kit's model puts a fixed 50 Ohm body network behind every instance, so one device a side reads about 0.15 dB less large-signal gain and mu 0.02 (mu_dm) to 0.07 (mu_cm) higher than the fingers. signoff/pa_flat.toml therefore holds the two stability rows on the flat netlist too, where an sp run costs seconds.

Drawn drain-gate capacitance
----------------------------
The first layout added 55 fF from each drain to its own gate and 120 fF from each gate to vss. With it the power needed into the stage's inputs at 14 dBm rose from 8.4 to 9.8 dBm at ss_hot and gain at 14 dBm fell 2 dB (scratch runs, schematic against extracted stage, same everything else). The second layout takes the drain straps out at the end of the fingers away from the gate contacts and moves the gate resistors onto the track ends. Gate to vss fell to 111 fF and drain to vss from 216 to 178 fF, but the own-gate coupling stayed at 55 fF: a 60-finger half extracted alone, with only a gate bar and a small drain strap, gives 24 fF, so about 48 fF a side comes from the kit device's own drain contacts beside the poly and no wiring change removes it.

Gate resistors eat the drive
----------------------------
At ss_hot and 14 dBm each gate takes 22 mA peak into about 2.2 pF, and the 14.6 Ohm series gate resistor of the first layout dissipated 3.45 of the 4.6 mW that each input took (scratch run on the extracted stage, phasors of the lead current and the gate voltages). Lowering it to 8 Ohm gave 2 to 3 dB more gain but dropped mu_dm to 0.99 at ff_cold near 1.8 GHz, 6 Ohm to 0.92 at ss_cold and 4 Ohm below zero there. On the second layout, 6 Ohm with 230 Ohm between the gates still gave 0.97 at ss_cold. The drawn stage has 11.9 Ohm in each gate and about 450 Ohm between the gates, which damps the in-band dip at less drive than a larger series resistor costs.

Differential mu at 20 GHz after extraction
------------------------------------------
With the first layout every corner's mu_dm fell to 1.001 to 1.018 at 20 GHz (power_stage_stability on the extracted stage), where the schematic gave 1.014 to 1.043. A resistor in series with each neutralization capacitor makes that path lossy at 20 GHz at little cost at 2.44 GHz: 5 Ohm raised the 20 GHz figure from 1.005 to 1.028 and 10 Ohm to 1.05 (scratch runs, extracted stage). The drawn stage has 8.2 Ohm, and the least mu_dm of the amplifier now lies in band, not at 20 GHz.

Neutralization capacitance, schematic and extracted
---------------------------------------------------
Cn is chosen where the worst mu_dm of ss_cold, ss_hot and ff_cold is largest. On the schematic (first-cut stage with 15 Ohm gate resistors and 950 Ohm between the gates, class-B current scaled as T^1.5, whole pa_core four-port, scratch runs):

======== ======= ======= =======
Cn side  ss_hot  ss_cold ff_cold
======== ======= ======= =======
11 um    1.049   1.035   0.904
12 um    1.037   1.034   0.949
12.2 um  1.035   0.991   0.959
12.4 um  0.988   0.928   0.970
12.6 um  0.942   0.866   0.981
13 um    0.856   0.756   1.003
14 um    0.673   0.532   1.025
======== ======= ======= =======

No value reached 1 at all three, so the gate network was changed (above). On the second extracted layout with its final resistors, driver and bias (scratch runs of the merged netlist with only the two MIM sides changed; the last column is ss_cold with vdd at 2.75 V, a crossing):

======== ======= ======= ======= ==============
Cn side  ss_hot  ss_cold ff_cold ss_cold 2.75 V
======== ======= ======= ======= ==============
11.7 um  1.047   1.025   1.011   1.006
12.0 um  1.045   1.025   1.016   1.005
12.3 um  1.040   1.019   1.021   0.995
12.6 um  1.026   1.002   1.026
======== ======= ======= ======= ==============

12.3 um gave the largest worst case of the three locked corners, 1.019, and was drawn first. The crossings then showed mu_dm 0.995 at 2.455 GHz at ss_cold with vdd at 2.75 V, where the slow pair is over-neutralized most, so the stage is now drawn at 12 um, the largest worst case of all four (1.005), and that crossing is a row of the project's own (mu_differential_ss_cold_high_supply).

Supply lead at the interstage tap
---------------------------------
pa_core fed the interstage primary's center tap from an ideal vdd through its resistor. With 0.5 nH of supply lead in series the driver's common-mode input conductance turned negative and mu_cm fell to -2.5 at tt, ss_cold, ff_hot and ff_cold near 2.3 GHz (abs(Scc11) 1.07 to 1.09). Lowering the feed resistor to 3.6 Ohm for headroom had the same effect. The lead is now modelled (0.5 nH), and the tap is damped to vss by 10 Ohm and 5 pF, which keep it resistive from 1 to 4 GHz: mu_cm returns to 1.19 to 1.21 with leads of 0.5, 1 and 2 nH (scratch runs, extracted stage).

bias_ready dropped on every wake
--------------------------------
Closing the power-stage switch shared vbias_power's charge with the discharged tap network, so vbias_power dipped to 0.24 to 0.34 V and bias_ready fell once on every wake at every corner (twice in the re-enable run). The replica node now has a 16 pF MIM reservoir. The lowest dip is 0.54 V at ff_hot against falling trips of 0.42 to 0.45 V, and the wake benches print ready_falls, held at zero by a row of the project's own.

Wake slowed by large Widlar gates
---------------------------------
With the Widlar devices 2 um long, about 1100 um2 of gate on the Widlar reference took about 200 ns to charge and coupled rising_gate about 0.5 V above vdd, and one ff_cold sample woke in 1135 ns. The Widlar devices are now 1 um long and the replica branch carries 200 uA, and the worst wake is well inside 1 us.

Bias that followed the resistor corner
--------------------------------------
The Widlar diode of pa_bias was fed 20 uA from the reference, and a 104 um res_high_po_0p69 across it took Vgs/R, 16 uA at tt. The diode current was the 4 uA left over, so it moved about three times as far as the resistors did between their corners (about 15% each way), and the rising current, the driver's bias and half of the class-B bias moved with it. The five locked corners pair slow transistors with high resistors and fast ones with low resistors, where the two cancel, so no row saw it. At ss, -40 C and 2.25 V with low passives the driver was left with 1.3 mA and the quiescent current with 4.35 mA, and the amplifier expanded from 10.68 dB of gain at 4 dBm to 13.65 dB at 13.81 dBm, where the search stopped short of 14 dBm. At ff, 125 C and 2.75 V with high passives it drew 26.35 mA, and PAE at 14 dBm was 17.79% (make crossings at 4921271, extracted stage). With R1 and R2 replaced by ideal resistors at their nominal value and temperature coefficient, a scratch diagnostic and not a design, gain at the first crossing was 16.9 dB and PAE at the second 18.3%, so the resistor corner alone made both misses.

Each attempt was judged first by the driver replica current of pa_bias alone at 2.5 V, over three processes, three resistor corners and -40, 27 and 125 C, and then by large_signal on copies of the sign-off netlists at the locked corners and the crossings (extracted stage):

1. A 400 um diode deeper in weak inversion with R1 at 90 um, no plain copy, and a Widlar output degenerated so hard that its own resistor dependence cancels the diode current's. At 125 C the nine cases spread by 1.14, and the hot crossings improved (14.67 dB of gain at ss_hot_low_passives, 19.07% PAE at ff_hot_high_passives). At -40 C with low resistors the diode current still vanished, because R1 then takes the whole feed, and the search at ss_cold_low_passives found only 11.66 dB of gain at 4 dBm.
2. A floor of 5% and 10% of the reference added to the rising current, with the cell of attempt 1. The cold spread only fell to 2.5 and 2.0, and the current at ss, 125 C with high resistors fell to 1.28 and 1.23 times the tt value at 27 C, short of the roughly 1.4 that compression at ss_hot asks within the quiescent limit at tt (pa_bias alone, not run in the amplifier). That estimate comes from the old cell with its driver bias copy scaled by 0.8 and 1.1, which gave 1.08 and 0.71 dB of compression at ss_hot.
3. The Widlar output's gate at a tap of the resistor. R1 became R1A and R1B (18 and 200 um), which take 8 of the 20 uA, so the diode current follows them less, and M19 (280 um, 7:1) takes its gate 8.7% below the diode's. That share of a Vgs that falls with temperature, against an nVt that rises, makes the output rise as steeply as before, and a resistor ratio sets it. R2 (res_high_po_1p41, 4.3 um) degenerates M19 by about half of nVt, enough to cancel what the diode current still follows. The nine cases now spread by 1.33 at -40 C, 1.19 at 27 C and 1.12 at 125 C (8.2, 2.75 and 1.63 before), and what remains is mostly process, with fast transistors about 10% above slow ones at 125 C. This is the design. The crossings rerun on it meet every row that they judge (doc/crossings.rst).

Compression at 125 C
--------------------
The compression row still misses at ss_hot, 1.63 dB against 1 dB, in the sign-off run (0.44 to 0.77 dB at the other corners). At ss_hot the driver compresses by about 1.7 dB between 4 and 14 dBm while its drain reaches 0.48 V, and the interstage and the power stage together move by about 0.1 dB. Attempts, each on the extracted stage at ss_hot and 2.25 V, large_signal:

1. Lower impedance at the driver drains. Interstage primary 10 nH, then 9 nH (about 500 and 450 Ohm), feed resistor from 20 Ohm to 9 and 6 Ohm, output load about 110 Ohm instead of 100 Ohm: compression went from 4.3 dB (first neutralized driver) to 1.6 to 2.6 dB, depending on the bias. A 7 nH primary (about 350 Ohm) gave 1.69 dB, but gain at 14 dBm fell to 14.9 dB, under its 15 dB row.
2. More driver current at 125 C. A driver bias rising as T^2 instead of T^1.4 gave 1.40 to 1.55 dB against 1.61 to 1.73 dB, and cost PAE at 2.75 V (17.3% against 17.9%).
3. Less power-stage current, so the stage expands and offsets the driver. A class-B bias fixed over temperature gave 1.61 dB with ff_hot at 0.72 dB. Half fixed and half rising at 8 mA gave 1.87 dB, with tt at 1.01 dB and ff_hot at 1.09 dB. The same split at 6.8 mA, as drawn, gives 1.63 dB and brings every other corner to 0.77 dB or less.

The driver compresses even with 1 V of drain headroom (0.9 dB at ss_hot with vdd at 2.75 V), so the class-AB pair's own gm compression dominates, not only its knee. The next step is a driver with a fixed floor current and a larger device, which must be booked against the 17 mA quiescent limit (15.4 mA at tt now).

A fourth look, once the model and the sequencer were built, split the gain between the stages (scratch transients of the sign-off run's netlists at ss_hot, extracted stage). From 4 to 14 dBm output the driver, counted from the available input power to the power into the power-stage gates, loses 2.06 dB, and the power stage gains 0.44 dB. The power stage has only 3.6 to 4.0 dB of gain at ss_hot (5.7 to 6.3 dB at tt), because its 11.9 Ohm gate resistors take most of the 10 dBm that reaches the gates. The driver must therefore deliver 10 dBm at 125 C.

4. A wider driver at the same current (650 and 750 um a side, replica and neutralization scaled) compressed more, 2.66 and 2.92 dB, and a narrower one (400 um) less, 1.40 dB, but with its gain at 14 dBm down to 13.5 dB through the input match. Fewer gate ohms raise the power stage's gain (12 segments, about 8.9 Ohm: 4.9 dB, and 18 segments, about 5.9 Ohm: 5.9 dB at ss_hot), but mu_dm of pa_core then falls to 0.986 and 0.950 at ff_cold on the merged netlist, which reads about 0.02 high.

The row is held by the power stage's stability resistors and the driver's class-AB gm compression together. Closing it needs a stage with more gain per milliwatt of drive at 125 C than these devices give under the mu rows, and it stays pending with its best figure, 1.63 dB.

Compression at 125 C, second cut
--------------------------------
The second cut set out to move the power stage's stabilizing loss out of the drive path. The large-signal bench now prints the drive budget, and at ss_hot the drawn stage spent 7.6 of the 9.8 mW reaching its inputs in the series gate resistors, gave 5.2 dB from its inputs to its drains, and left the driver delivering 11.1 dBm with 1.9 dB of its own compression (compression 1.50 dB, signoff sim large_signal at 67ef14b, extracted stage). Attempts 1 to 3 were scratch runs of the sign-off netlists at ss_hot with the stage's values edited in the finger-merged extraction of the landed layout (its capacitances, no metal resistance). Each mu figure is the worst of pa_core's stability bench at the five corners and at ss_cold with vdd at 2.75 V. The four attempts of the first cut are not counted again.

1. Loss moved between the series gate resistors and the resistor between the gates. At equal worst mu the two cost the same drive. Ten gate segments (10.7 Ohm) with a res_high_po_2p85 bridge gave mu 1.006 and 5.50 dB of stage gain (compression 1.41 dB, driver 10.8 dBm with 1.81 dB), nine segments with the drawn bridge mu 1.006 and 5.24 dB, and twelve segments (8.9 Ohm) with the drawn bridge mu 0.956. The S-parameters at the mu minima say why no placement wins (doc/stability_minima.rst). At ff_cold the minimum lies at 1.78 GHz with abs(Sdd22) 0.985 and abs(Sdd12 Sdd21) 4e-4, so mu there is the drain port's own small loss, which the gate damping supplies through Cgd and Cn. At ss_cold with 2.75 V it lies at 2.34 GHz with abs(Sdd12 Sdd21) 0.025, the feedback of the over-neutralized slow pair. Both minima sit within 0.7 GHz of the carrier, so no frequency-selective damping separates them from 2.44 GHz.
2. Less resistance behind Cn. The slow corner's feedback falls with it, which leaves room for less gate resistance: 3.6 Ohm behind each Cn (thirty segments), 10.7 Ohm in the gates and 12.25 um capacitors gave mu 1.008 (ff_cold) and 1.016 at ss_cold with 2.75 V. At ss_hot the stage gave 5.58 dB, the driver 10.8 dBm with 1.75 dB, and compression was 1.32 dB.
3. Load lines and a driver that stays near class A at 125 C, on top of attempt 2. An interstage of 8 nH : 2.8 nH (about 360 Ohm at the driver drains, 0.7 V of headroom left) gave 1.13 dB with the driver at 1.56 dB but 15.3 dB of gain, and a 10 nH primary 1.64 to 1.88 dB. The driver's bias copy 33 um wide instead of 28 um (9.5 mA at tt, quiescent 16.6 mA against 17 mA) then gave 0.92 dB but 17.5% PAE at ss_hot with 2.75 V, under that row's 18%. An output balun secondary of 1.5 nH (about 125 Ohm at the drains) takes less current for 14 dBm: 0.94 dB, 16.7 dB of gain and 18.7% at 2.75 V, and at the other corners 0.50 to 0.66 dB with PAE at least 20.1%.
4. The stage redrawn for its currents with the values of attempt 2 (next note). The wider metal and the gates contacted at both finger ends added gate capacitance, and at ss_hot the drawn stage gave 1.30 dB, 14.87 dB of gain (row 15 dB), 17.9% PAE at 2.75 V and a stage-alone mu_dm of 0.998 at ff_cold (signoff sim on the redrawn, extracted stage). It was not landed.

A further lever was measured but not built, because it needs the stage's gate network redrawn. Since the mu minimum at ff_cold is the drain port's own small loss, a resistor across the drains adds margin where it is needed: 1.5 kOhm between pwr_out_p and pwr_out_n lifted the worst mu_dm from 1.013 to 1.067 with the drawn gate resistors, and kept it at 1.021 with 7.1 Ohm in the gates (fifteen segments). With both, the stage gave 6.6 dB at ss_hot and compression was 0.86 dB, but PAE at ss_hot with 2.75 V fell to 17.9% with the resistor's loss. With the driver's bias copy back at 28 um, 2 kOhm gave 1.02 dB and 18.8% (scratch runs of the sign-off netlists at 46490d6, an ideal resistor in pa_core, the stage's gate segments edited in the merged extraction).

The interstage, the output balun and the driver's bias of attempt 3 are in the design, with the drawn stage's own values. On the landed extraction they give 1.06 dB at ss_hot, 15.95 dB of gain and 18.7% PAE at 2.75 V (signoff sim large_signal at a50e915, and the same in the sign-off run at 46490d6). The row stays open at that figure. What limits it is the gain that the power stage can give under its mu rows with resistive damping, about 5.2 to 5.6 dB at ss_hot from its inputs to its drains, against the 9 dB of the plan. The third cut closes it (below).

Power stage redrawn for its currents
------------------------------------
The landed layout's metal is not sized for its currents. Its RC extraction gives 3.30 Ohm of source path (worst finger to the vss label, one side carrying its whole current), 0.57 Ohm of drain path and 7.1 to 11.4 Ohm of gate wiring, and the metal1 ring at the vss label carries 16 times its derated current density (make metal, doc/extracted.rst). With those paths lumped into the merged netlist the amplifier no longer reaches 14 dBm at ss_hot: the gain at 4 dBm output falls from 17.0 to 11.3 dB and the output stops at 13.9 dBm (make lumped_paths on the landed layout, a target the third cut removed once every row carried the resistance). Capacitance-only extraction hid all of it.

Two redrawings were made, with vss in metal4 and metal5 over both source bands, drains stacked to metal5, and the gates contacted at both finger ends from metal4 feeders. The first cut the paths to 0.09 to 0.21 Ohm of source, 0.19 to 0.29 Ohm of drain and 4.5 to 4.7 Ohm of gate wiring, but doubled the wiring capacitance (gate to vss 252 fF a side against 110 fF, gate to own drain 92 against 55 fF, drain to vss 429 against 178 fF), and at ss_hot the gain at 14 dBm fell to 11.25 dB with 3.36 dB of compression. The second kept each net's plates over its own straps and took the vss metal off the channel: gate to vss 207 fF, gate to own drain 84 fF, drain to vss 217 fF, source path 0.22 Ohm, drain path 0.30 Ohm, density 1.5 times its derated limit (a 12-cut via4 on vss), gate wiring 3.9 to 4.7 Ohm. With the values of attempt 2 above it gave the figures of attempt 4, so neither drawing landed. About 90 fF of gate to vss, 42 fF of gate to drain and 145 fF of drain to vss a side lie inside the kit's device cell (hierarchical extraction of an intermediate drawing), and the rest comes from the wiring around it: the second gate bar and its connectors that both-end contacts need, the gate feeders, and the vss metal beside them that the source path needs. Counted from Magic's finger terminals, as the bench counts, each finger's own contact chain adds about 0.14 Ohm a side to the source and drain paths (first redrawing), twice the source budget, so that budget cannot be met with the fingers contacted as the kit's generator draws them. Both redrawings' scripts were lost; the third cut below keeps every drawing as a named set.

The stage's resistance in every row
-----------------------------------
Capacitance-only extraction hid the drawn stage's metal, and the second cut's notes above tried to judge it with lumped paths beside the sign-off figures. pa_core now carries the stage's resistance at its pins in every row: a source path shared by both sides, and a drain and a gate path a side (spice/pa_stage_paths.spice). Each path is written as its layers' shares, each a kit resistor of that layer (res_generic_m1 to _m5, _l1, _po, the diffusion and via contact models), so that it follows the corner and the temperature as the drawn metal does. ``make stage_paths`` writes the file from the metal bench's shares. A share is the path's sensitivity to that layer's sheet or contact value, found from one Magic session that extracts the GDS again with each layer's value raised by about 2%, because sorting Magic's resistors by layer left 40 to 84% of the redrawn paths unclassified (pieces joined in parallel fit no sum of layers).

With the budget values in that file before any redrawing (source 0.21 Ohm, drain 0.30 Ohm and gate 3.7 Ohm at nominal values), the landed extraction at ss_hot gave 13.0 dB of gain at 14 dBm (row 15 dB) and 1.90 dB of compression, with 4.2 dB of stage gain and the driver at 2.1 dB of its own compression (scratch run of the sign-off netlists, landed extraction). That is the failing case of this cut.

Two faults in the metal bench were met on the way. Magic ends each finger's gate at mid-channel, so its network holds 48.2 x (W/2) / L of poly under half of every gate, 4.0 Ohm a side, and adding the distributed finger poly on top counted it twice. The bench now takes that piece out and books the distributed value, 2.68 Ohm a side, once. The density matching also read a via3 tile with a short metal4 stub as narrow metal4 (ratio 1.10), and hid a drain column fed through two via4 cuts behind a wide metal5 reading. It now judges each piece by its layer parts.

Design point of the third cut
-----------------------------
The point was chosen on the landed extraction with the budget paths in pa_core before the stage was drawn again, then moved onto each drawing. Each line is a scratch run of the sign-off netlists: large_signal at ss_hot (compression and gain at 2.25 V, PAE at 2.75 V) and pa_core's stability bench at the five corners and at ss_cold with 2.75 V (merged fingers, which read about 0.01 to 0.02 above the flat netlist).

1. A drain resistor of 2 kOhm (1.5 kOhm) between the drains, and the 11.9 Ohm gate resistors replaced by 2.7 Ohm, since the finger poly and wiring now count: 0.96 dB (0.99 dB), 17.8 dB of gain, PAE 18.2% (18.0%), but mu_dm 0.977 (0.993) at ss_cold with 2.75 V near 2.34 GHz. Cn of 11.5 and 12.5 um lowered that minimum further (0.957 and 0.971).
2. Less resistance behind Cn, 3.6 Ohm (30 segments a side) instead of 8 Ohm, with Cn 12.3 um: 0.93 dB, 17.9 dB, 18.1% and mu_dm 1.030. This met all three, with little margin. 2.1 Ohm behind Cn and 12.6 um gave mu_dm 1.042 but 17.9% PAE, and 0.5 Ohm dropped PAE to 16.3%.
3. The class-B pair idling lower, 5.5 mA at tt instead of 6.8 mA (replica 120 um against 96 um), on top of attempt 2: 0.58 dB, 17.5 dB, 18.2% and mu_dm 1.036. Below its bias the pair expands with drive, which offsets the driver's own compression at 125 C. At the five corners compression was at most 0.58 dB, gain at least 17.3 dB and PAE at least 18.2%, the quiescent current fell to 15.3 mA and the slowest wake of eight samples was 386 ns (ss_cold). This point was drawn.

Levers measured on the way: a driver bias copy of 28 um gave 18.8% PAE but 1.15 dB; a gate-to-gate resistor of about 200 Ohm lifted mu_dm to 1.038 for 1.31 dB; an output balun secondary of 1.4 and 1.6 nH moved PAE by +0.5 and -0.5 point; an interstage secondary of 2.6 nH lowered mu_dm by 0.016.

Finger choice. With the point of attempt 3, fingers of 5 um contacted at one end and 10 um contacted at both ends both cut the finger poly to 0.67 Ohm, so the series resistance that mu needs must be drawn instead (2 Ohm more a side), and each adds gate capacitance: 53 fF to vss a side for 5 um fingers (extracted, drawing short_fingers) and about 40 fF for the second bar and feeders of both-end contacts (estimated, because drawing both_ends has the generator's far pads but no far bar). At ss_hot they gave 17.37 and 17.41 dB of gain at 14 dBm against 17.51 dB, and 0.61 and 0.61 dB of compression against 0.58 dB, with mu_dm within 0.003. The stage is drawn with 10 um fingers contacted at one end, whose 2.7 Ohm of poly is damping that mu needs anyway.

Drawings of the third cut
-------------------------
Each drawing is a named set in layout/pa_power_stage.tcl (``DRAWING=name make -B layout``). All have 1200 um a side in 10 um fingers contacted at one end, the common centroid of the landed layout, a 2 kOhm res_high_po_1p41 between the drain straps, source and drain bands in metal2 to metal4 with the drains in metal5 columns, and the vss label on metal5. Capacitances are per side from the extraction (``make pex``), path resistances are the metal bench's mean finger values at nominal sheet values, and the amplifier figures are at ss_hot as in the attempts above.

============  ======  ======  ======  ======  ======  ======  ======  ======
Drawing       Cg-vss  Cg-d    Cd-vss  Cgp-gn  Source  Drain   Gate    Density
============  ======  ======  ======  ======  ======  ======  ======  ======
landed        110.5   55.4    178.4   3.0     3.150   0.407   9.78    16.9
landing       126.1   54.2    267.5   12.9    0.191   0.203   about 30  1.47
damped        130.7   55.4    266.6   8.6     0.184   0.193   about 9   1.29
direct        123.2   55.5    266.4   7.4     0.177   0.193   5.01    see text
tuned         123.2   55.5    266.4   7.4     0.177   0.193   5.01    see text
middle_fed    124.4   55.5    266.6   11.4    0.177   0.193   5.16    2 via4
columns       124.4   55.5    266.6   11.4    0.177   0.187   5.16    0.88
============  ======  ======  ======  ======  ======  ======  ======  ======

Capacitances in fF, resistances in Ohm (gate: from the input label to the fingers, with the distributed finger poly and without a drawn resistor's body).

- landing drew the gate resistor as one res_generic_po of 26.5 um whose heads had a single row of contacts 2 um from the body, reached through a 2 um neck: about 13.7 Ohm a head that no SPICE model sees. Its tracks ran 1 um apart (12.9 fF gate to gate). All 32 mA of source current entered metal4 at one point under the vss label.
- damped carried the design point: Cn 12.3 um behind 30 segments, ten generic segments of 2.75 Ohm with four contact rows, tracks 3 um apart. Its heads still cost about 1.6 Ohm each and the finger contacts 1.3 Ohm, so the series gate resistance came to about 11.5 Ohm against the 6.4 Ohm of the design point. With the Cn and balun of the landed layout it gave 1.00 dB, 17.2 dB and 17.5% PAE (large_signal at ss_hot in its worktree, budget paths, 6.8 mA class-B bias).
- direct leaves the drawn gate resistor out, so the gate path is the finger poly, the finger contacts and about 0.8 Ohm of metal, 5.0 Ohm a side. With pa_core's paths written from it and the 5.5 mA bias it gave 0.51 dB, 17.9 dB, but 17.7% PAE and mu_dm 1.013, because its drains carry 88 fF more to vss than the landed layout's and the gate damping fell.
- tuned is direct with the gate-to-gate resistor lowered from about 420 to 270 Ohm (res_high_po_2p85, L = 1.2), and the output balun's secondary retuned from 1.5 to 1.3 nH for the larger drain capacitance. Cn was swept from 12.0 to 12.6 um on direct and stays at 12.3 um, where the worst mu_dm is largest (0.996, 1.013 and 1.010). With budget paths replaced by its own, it gave 0.80 dB, 17.2 dB, 18.6% PAE and mu_dm 1.036 (merged), and 1.026 on the flat netlist in every one of 16 mismatch samples at ff_cold and at ss_cold with 2.75 V. Its gate spread between fingers read 20.1% (row 20%), because each track was fed from one end.
- middle_fed feeds each track through a metal3 lead to the middle of its near half, with the tracks 0.5 um wider outside the drain columns: gate spread 10.5%, gate path 5.16 Ohm. Judged by each piece's layer parts, one right-half drain column reached its band through a single via4 tile of two cuts (2.4 mA dc, 1.70 times the derated limit), which the whole-piece reading had taken for wide metal5.
- columns joins each column to its band through one via4 field across its width (four cuts, 0.88). It is the drawing signed off. Its sign-off run (make test's signoff run at 5e8d733 on this tree, extracted stage) gives compression 0.82 dB at ss_hot and at most 0.34 dB elsewhere, gain at 14 dBm at least 16.9 dB (ff_hot), PAE 18.62% at ss_hot with 2.75 V and at least 19.9% elsewhere, mu_dm at least 1.036 and mu_cm at least 1.131, and on the flat netlist mu_dm 1.026 and mu_cm 1.090 at worst with 16 mismatch samples. At ss_hot the driver delivers 10.2 dBm with 1.29 dB of its own compression, the interstage loses 1.22 dB, and of the 8.0 mW at the stage's inputs the gate paths take 4.4 mW and the gate-to-gate resistor 3.1 mW; the drain resistor takes 2.3 mW and the drain paths 0.3 mW. The stage gives 6.1 dB from its inputs to its drains, short of the 6.5 dB the plan budgeted, and compression is met instead through the pair's lower idle current.

PAE at ss_hot and 2.75 V
------------------------
PAE at 14 dBm at ss_hot with vdd at 2.75 V, a row of the project's own, missed at 17.8% until the class-B pair went to 6.8 mA at tt, and met 18% by 0.01 point in the second cut (18.62% in the third). At that point the driver draws about 15 mA, 28% of the dc power, because its bias rises to 11.4 mA at 125 C, and the output load set for 2.25 V leaves the drains 1.24 V above ground at the bottom of the swing. An output load of about 120 Ohm (balun primary 4.9 nH) gave 20.7% but 1.6 dB of compression at 2.25 V, where the drains then reach 0.64 V, and a driver bias rising as T^0.7 gave 17.9% and more compression at 2.25 V. The margin is the thinnest of the met rows.

Output tap fed from an ideal supply
-----------------------------------
The output balun's center tap went straight to the bench's vdd, so no bench saw the supply lead that the chip puts in front of the macro. Copies of the sign-off decks with a 0.5 nH lead at that tap and no decoupling gave 14.4 dB of gain at 14 dBm at ss_hot (row 15 dB), 2.3 dB of compression there and 17.0% PAE at ss_hot with vdd at 2.75 V (row 18%). pa_top now carries 23 pF of MIM from the tap to vss, and every bench feeds the tap through 0.5 nH and 0.1 Ohm. The decoupling and the lead resonate near 1.5 GHz at about 4.6 Ohm, in common mode at both drains, so a 6 Ohm, 70 pF damper sits beside the 23 pF. Without the damper the common-mode ringing at the drains 7 ns after a kick is 2.3e-3 of its first peak at tt, and with it 1.1e-5 (signoff sim ringing at tt, extracted stage, once with the damper's resistor left open). With the tap network in place compression at ss_hot reads 1.50 dB, against 1.63 dB with the ideal tap (signoff sim large_signal at 656bec6).

Planted balun fault no longer applied
-------------------------------------
The output tap's supply lead and decoupling renamed the balun's tap net from vdd to out_tap, so tests/faults/output_balun_swapped.patch no longer matched pa_top and its patch failed in the sign-off run of 46490d6. signoff reported the error, but the fault was already pending (its row misses without it), so the verdict stayed OPEN and the run passed. The patch is now made against the current pa_top, with the 1.5 nH secondary. A fault that is pending should still be checked to apply after every edit of the file it patches.

Model OP1dB low by the choice of its form
-----------------------------------------
The first model bench fitted Rapp, Saleh and a cubic in the input power in dBm, and kept the one with the least rms error at its six fit points. The errors there were small (0.05 to 0.11 dB), but the curves averaged away the slow gain droop of the class-B pair below compression, so the gain at 4 dBm output came out a little high and the 1 dB point early. OP1dB read 14.77 dBm at tt and 14.00 dBm at ff_hot, where single-tone transients 1 dB apart put it at 15.32 and 14.90 dBm (signoff sim model and scratch sweeps of the same netlists, extracted stage). A monotone-cubic table through the points follows the droop, and ``make model_forms`` chose it by its error against 12 to 13 further transistor points at each corner (doc/model_forms.rst, doc/model.rst). Choosing by the error at points kept out of the fit was tried as well and picked Saleh at tt and ss_hot, where it sets OP1dB 0.4 and 1.0 dB low, so the bench prints that error but does not choose by it.

Model bench short of the 1 dB point at ff_cold
----------------------------------------------
At ff_cold with 2.75 V the amplifier had lost only 0.74 dB of gain at the top of the six fit points (17.4 dBm output), so OP1dB was nan. The bench now adds points 3 dB apart above the range until the fit finds the 1 dB point, at most three. ff_cold takes one, and OP1dB there is 18.07 dBm.
