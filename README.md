# pirouette-pa

pirouette-pa is a 2.4 GHz power amplifier hard macro for an industrial wireless sensor chip on SKY130. It delivers 14 dBm into 50 Ohm from a 2.25 to 2.75 V supply over -40 to 125 C, and sleeps between bursts in a power-down state from which a sequencer wakes it in well under a microsecond.

The power stage is a differential class-B pair of nfet_g5v0d10v5 devices biased near threshold. Cross-coupled cap_mim_m3_1 capacitors, each behind a 3.6 Ohm resistor, cancel most of the gate-drain feedback in differential mode. The gate wiring and finger poly (about 5 Ohm a side), about 270 Ohm between the gates and 2 kOhm between the drains keep the stability factor mu above 1, and the pair idles at 5.6 mA at tt. The class-AB driver is a 2 x 500 um pair neutralized the same way, biased at about 9.7 mA at tt so that it stays near class A at 125 C, and it feeds the power stage through an interstage transformer of 8 nH : 2.8 nH (about 360 Ohm at its drains). The output balun (4.5 nH : 1.3 nH) puts about 125 Ohm across the power-stage drains. Baluns turn the 50 Ohm single-ended ports into the differential core, and the output balun's center tap carries the macro's own decoupling (23 pF of MIM with a 6 Ohm, 70 pF damper). A mirror bias generator sets both stages from the bench reference: the driver's current and half of the power stage's rise with temperature, from a degenerated (Widlar) mirror, so that gain holds from -40 C to 125 C. The Widlar output takes its gate from a tap of the resistor across the Widlar diode, so a resistor ratio sets that rise and the resistor corner moves the bias little. Three level shifters and a bias-ready comparator bring the stages up in order under the control of a 1.8 V sequencer. The power stage is drawn in Magic, and every row of the amplifier simulates its extracted netlist with the drawn stage's resistance carried in pa_core.

```
            vdd_logic domain (1.8 V)            |            vdd domain (2.25 to 2.75 V)
 enable --> pa_sequencer --en_*--> pa_level_shifter x3 --> pa_bias ---- bias_driver, bias_power
 clk, rst_n       ^                                           |   iref (bench, 20 uA)
                  +------------ bias_ready <---- pa_bias_ready (vbias_power vs vthreshold)

 rf_in --> input balun --> pa_driver --> interstage --> pa_power_stage --> output balun --> rf_out
         (ct: R, bias_driver) (ct: R, vdd) (ct: R, bias_power)  (ct: vdd)
```

## Results

The figures below come from `signoff run signoff/pa.toml` as `make test` runs it: leaf cells from their xschem netlists, the power stage extracted from its layout (capacitance only, fingers merged into one device a side), and the levels above as hand-written SPICE. The run writes every row to build/signoff/pa/spec/values.csv. Five corners are those of the locked limits, where the kit's resistors and capacitors move with the transistors: tt (2.5 V, 27 C), ss_hot (2.25 V, 125 C), ss_cold (2.25 V, -40 C), ff_hot (2.75 V, 125 C) and ff_cold (2.75 V, -40 C). Two crossings of the passives against the transistors are corners of signoff/pa.toml too, ss_cold_low_passives (ss, 2.25 V, -40 C, low passives) and ff_hot_high_passives (ff, 2.75 V, 125 C, high passives), and every row that names no corner is judged at all seven. The model rows come from the behavioural model fitted at each corner, and the sequencer rows from its testbenches in Icarus and its routed layout.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| Output power at 2.44 GHz | at least 13.95 dBm | 14.00 dBm | 13.98 dBm (ss_cold_low_passives) | met |
| Compression, gain at 4 dBm minus gain at 14 dBm output | at most 1 dB | 0.26 dB | 0.84 dB (ss_hot) | met |
| Power-added efficiency at 14 dBm | at least 18% | 23.5% | 18.35% (ff_hot_high_passives), 19.2% (ff_hot) of the locked corners | met |
| PAE at ss, 125 C, 2.75 V (row of the project's own) | at least 18% | | 18.90% | met |
| PAE at ff, 125 C, 2.75 V, high passives (row of the project's own) | at least 18% | | 18.35% | met |
| Power gain at 14 dBm | at least 15 dB | 19.3 dB | 16.8 dB (ss_hot) | met |
| Power gain at ss, -40 C, 2.25 V, low passives (row of the project's own) | at least 15 dB | | 17.1 dB | met |
| Differential mu, 10 MHz to 20 GHz | above 1 | 1.041 | 1.037 (ff_cold, 20 GHz) | met |
| Differential mu at ss, -40 C, 2.75 V (row of the project's own) | above 1 | | 1.046 | met |
| Common-mode mu, 10 MHz to 20 GHz | above 1 | 1.142 | 1.130 (ss_cold_low_passives) | met |
| Both mu rows with the stage's 240 fingers unmerged (signoff/pa_flat.toml) | above 1 | | mu_dm 1.027, mu_cm 1.094 | met |
| The same with 16 mismatch samples at ff_cold and at ss_cold with 2.75 V (rows of the project's own) | above 1 | | mu_dm 1.027 (ff_cold), mu_cm 1.102 | met |
| Ringing at the driver drains 7 ns after a 50 ps kick, against its first peak (rows of the project's own) | at most 0.01 | 2e-7 differential, 3.0e-4 common | 1.0e-5 and 4.2e-4 (ff_cold) | met |
| Ringing at the power-stage drains, balun, supply lead and tap decoupling in place (rows of the project's own) | at most 0.01 | 4.1e-7 differential, 2.2e-6 common | 9.7e-6 and 5.7e-6 (ff_cold) | met |
| Wake time, enable to gate bias within 5%, 8 mismatch samples | at most 1000 ns | 333 to 366 ns | 391 ns (ss_cold) | met |
| Falls of bias_ready during a wake, 8 samples | 0 | 0 | 0 | met |
| Second wake 100 ns after enable falls | at most 1000 ns | 290 ns | 322 ns (ff_cold) | met |
| Comparator hysteresis, 30 untrimmed samples | at least 1 mV | | 4.1 mV (ff_cold) | met |
| Power-down current | at most 5 uA | | 0.92 uA (ff_hot and ff_hot_high_passives) | met |
| Quiescent current | at most 17 mA | 15.6 mA | | met |
| Reference missing: en_driver never rises, timeout after en_bias | 0, and 4000 ns within one cycle | 0, 3999.9 ns | | met |
| S11, 2.40 to 2.48 GHz (stretch) | at most -10 dB | -18.0 dB | | met |
| Model gain at 14 dBm against a transistor transient kept out of the fit | within 0.5 dB | 0.010 dB | 0.046 dB (ss_hot) | met |
| Model OP1dB, gain referred to 4 dBm output | at least 14 dBm | 15.58 dBm | 14.30 dBm (ss_hot) | met |
| ACPR of 16-QAM at 6 dB back-off, from the model (stretch) | at most -30 dBc | -50.0 dBc | -47.2 dBc (ss_cold) | met |
| Sequencer testbench failures against its reference model (176332 checks) | 0 | 0 | | met |
| Sequencer outputs unknown after reset in Icarus (692 checks) | 0 | 0 | | met |
| Sequencer setup and hold slack at the slow and fast views, 5% derate | at least 0 ns | | 21.22 ns and 0.101 ns | met |
| Sequencer routing, DRC and antenna violations | 0 | 0 | | met |

Gain at 4 dBm output spans 17.6 dB (ss_hot) to 20.4 dB (ff_cold) over the five locked corners, and is 17.2 dB at ss_cold_low_passives. The comparator's worst sample of hysteresis, 4.1 mV, shows its spread over mismatch, against a nominal 29.9 mV at tt and 26.4 mV at ff_cold (signoff sim bias_ready_threshold with no samples, netlists of bfad624). Every row carries the drawn stage's resistance: pa_core holds its source path and a drain and gate path a side as kit resistors of each layer (spice/pa_stage_paths.spice, written by make stage_paths from the RC extraction of the same layout), so that they follow the corner and the temperature. The drawn stage meets its own rows in signoff/pa_power_stage.toml: DRC, LVS and extraction pass, its mu fed through the interstage secondary is at least 1.023 differential and 1.008 common-mode, and its metal bench reads 0.177 Ohm of source path, 0.187 Ohm of drain path and 5.16 Ohm of gate path a side (mean finger, nominal sheet values), a gate spread of 10.5% between fingers and at most 0.88 of the derated current density limit. At ss_hot the drive budget that large_signal prints reads: the driver delivers 10.3 dBm and compresses by 1.37 dB, the interstage loses 1.22 dB, and of the 8.1 mW at the stage's inputs the gate paths take 4.5 mW and the gate-to-gate resistor 3.1 mW. The stage gives 6.0 dB from its inputs to its drains and the drain resistor takes 2.3 mW. Compression holds at 0.84 dB because the pair, idling at 5.6 mA, expands with drive and offsets the driver. Peak drain-source voltage is 4.1 V at tt and 4.4 V at worst (ss_hot at 2.75 V) against the 10.5 V rating. doc/failures.rst records the third cut's design point and its five drawings and the bias that followed the resistor corner, doc/extracted.rst the metal bench, doc/stability_minima.rst the terms of mu at each minimum, doc/crossings.rst the runs outside the locked corners, doc/load_mismatch.rst the load-mismatch runs (not rerun on this drawing) and doc/design_review.rst the review findings. The figures of this section come from the sign-off runs of .ci/run at 02a7919. The targets of the third cut beyond the locked limits, PAE of 20%, mu of 1.05, compression of 0.8 dB and 6.5 dB of stage gain at ss_hot, are not met and stand in signoff/pending with their figures.

One 25 ns single-tone transient of pa_top at 14 dBm output takes 8.4 s of wall time on one thread with the extracted, finger-merged stage, against the 30 s budget (ngspice 45, `set num_threads=1`, a deck of the large_signal search at tt run alone on an idle machine, SKY130 model loading included). The same deck takes 7.8 s with the stage's schematic and 33.3 s with the 240 fingers unmerged. The whole of `.ci/run` on a clean clone with shared/ beside it and an empty HOME, the venv, `make test` and the datasheet included, took 8 min 45 s of wall time on 8 cores (commit 02a7919). Of that, the amplifier's rows at seven corners took 148 s and its planted faults 212 s, and the drawn stage's rows, its metal bench among them, 103 s. All three configurations gave SIGNOFF PASS, and doc/datasheet.rst and its plots were written from that CI run with make datasheet.

## Conditions of use

The figures assume the surroundings that the benches model, and the datasheet repeats them.

- Supply. vdd_logic must be present whenever vdd is. It rises no later than vdd and is never removed while vdd is up. While vdd_logic is absent the level shifters turn every bias on, and the macro leaves power-down. vdd reaches the center taps of the interstage primary and of the output balun through a supply lead, 0.5 nH and 0.1 Ohm in every bench. The macro carries its own decoupling at both taps: 23 pF of MIM beside a 6 Ohm, 70 pF damper at the output tap, and a 10 Ohm, 5 pF snubber at the interstage tap. Leads of up to 1 nH are allowed. With 1 nH at both taps every row holds at tt, and the ringing at the drains 7 ns after a kick is 1.8e-6 of its first peak in common mode (make crossings at 0d31820, doc/crossings.rst, extracted stage).
- Ground. The RF source and load return to the macro's vss, and ground shared between vss and those returns must stay well under 0.1 nH. With 0.1 nH the gain at 14 dBm at tt rises from 19.27 to 20.26 dB and compression from 0.26 to 0.31 dB (make crossings at 0d31820), because the shared inductance feeds the output back to the input. With the same lead under vss the ringing bench's kicks still decay, to 4.3e-4 of their first peak or less 7 ns later (that crossings run).
- Harmonics. At 14 dBm the third harmonic at rf_out is -25.4 (ss_cold_low_passives) to -30.2 dBc (ff_hot_high_passives), -28.1 dBc at tt, and the second -67.9 to -71.7 dBc (the sign-off run above, extracted stage). Both fall in restricted bands of 47 CFR 15.205 (4.88 and 7.32 GHz), where 47 CFR 15.209 allows about -41.2 dBm EIRP, and in the spurious domain of EN 300 328 (-30 dBm from 1 to 12.75 GHz). A transmitter therefore needs about 25 to 30 dB of filtering at 7.32 GHz beyond the macro, before antenna gain. The datasheet gives both harmonics at every corner of the sign-off run.
- Load. The figures are into 50 Ohm. At VSWR 3:1, over eight phases and at the matched 14 dBm drive, output moves -3.01 to -0.30 dB, PAE spans 10.6 to 25.5% and peak Vds stays at or below 4.99 V (ff_hot) against the 10.5 V rating. At 2:1 output moves -1.68 to +0.26 dB. Once the drive is removed the drains ring down steadily, to 4.4e-2 of their driven swing or less 3 to 5 ns later (not rerun on the third cut's drawing or with the present pa_bias; make load_mismatch at cacdae8, doc/load_mismatch.rst, extracted stage, tt, ss_hot and ff_hot).

## Use

```
make typ       # every bench once at the typical corner, with figures (CORNER=ss_hot for another)
make test      # venv, netlists, layout, extraction and sequencer from source, pytest, signoff run, the datasheet, then signoff/pending
```

`make` builds its own Python environment under build/venv from requirements.txt, so these two commands need nothing else on a machine with the tools below. Other targets:

| Target | What it does |
|---|---|
| build | venv, leaf netlists, sequencer, the power stage's GDS and its extracted and merged netlists |
| stability, wake, large_signal, model, ringing, quiescent, power_down, input_match, bias_ready_threshold | one bench at CORNER (tt by default), with its figures |
| sequencer | the sequencer's self-checking testbench and reset test in Icarus, once (doc/sequencer.rst) |
| backoff | the model bench at tt, then build/backoff/backoff_spectrum.png and the ACPR and output of the 16-QAM burst at 6 dB back-off |
| datasheet | doc/datasheet.rst and its plots from the sign-off run that make test leaves in build/signoff |
| corners | every row at every corner of the locked limits |
| model_forms | the model's four AM-AM forms against dense transistor sweeps at the five corners, written to doc/model_forms.rst (about 3 minutes on 5 cores) |
| load_mismatch | pa_top at the matched 14 dBm drive into VSWR 2:1 and 3:1 loads at eight phases, at tt, ss_hot and ff_hot, written to doc/load_mismatch.rst (3 cores) |
| layout | build/layout/pa_power_stage.gds from layout/pa_power_stage.tcl, its default drawing or the named set DRAWING=name (doc/failures.rst) |
| pex | extracts the power stage and prints its wiring capacitance net pair by net pair |
| metal | the power stage's path resistances, layer shares and current densities from an RC extraction of its layout (the power_stage_metal bench of signoff/pa_power_stage.toml, doc/extracted.rst) |
| stage_paths | spice/pa_stage_paths.spice, the drawn stage's resistance that pa_core carries, from the layer shares of the last make metal |
| layout_png | redraws doc/pa_power_stage_layout.png from the GDS |
| crossings | each block's shortest bench at the crossings outside the locked corners, written to doc/crossings.rst |
| stability_minima | both stability benches at the five corners, with \|S11\|, \|S22\| and \|S12 S21\| of each mode at its least mu, written to doc/stability_minima.rst (under a minute on 2 cores) |
| flow | the sequencer through the stock OpenROAD flow on sky130hd into build/flow, with its worst slack at the slow and fast views and its routing violations |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. `signoff run CONFIG` runs every bench at every corner and judges each row of the specification, and for the drawn stage DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| ngspice 45 | all simulation, with d_cosim and Icarus for the sequencer in the wake benches |
| xschem | netlists the leaf cells |
| Magic | draws the power stage from layout/pa_power_stage.tcl with the kit's device generators, and extracts it (through signoff) |
| netgen | LVS of the drawn stage (through signoff) |
| KLayout | the kit's DRC deck (through signoff), and the layout picture through $PYTHON_EXE |
| Icarus Verilog | compiles rtl/pa_sequencer.sv for d_cosim, and runs the sequencer's testbench and reset test |
| OpenROAD flow scripts ($FLOW_HOME), Yosys, OpenROAD | the sequencer from RTL to routed layout on sky130_fd_sc_hd (flow/run.py) |
| SKY130 (sky130A under PDK_ROOT) | g5v0d10v5 devices, cap_mim_m3_1, res_high_po and sky130_fd_sc_hd buffers in the wake benches |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest | measurement and model code in pirouette_pa/, the command benches, the datasheet and its plots, layout/merge_fingers.py, crossings/run.py and their tests (requirements.txt) |

.ci/run checks that the tools are present and runs `make test`, which builds the venv itself.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: pa_power_stage, pa_driver, pa_bias, pa_level_shifter, pa_bias_ready |
| spice/ | hand-written levels above them (pa_control, pa_core, pa_top) and the transformer model |
| layout/ | the power stage's Magic script, the finger merge of its extraction, the wiring report and the picture script |
| benches/ | ngspice decks and the command benches (large_signal, model, model_forms, load_mismatch, sequencer) |
| rtl/ | pa_sequencer |
| tb/ | the sequencer's self-checking testbench and its reset test |
| flow/ | the sequencer's OpenROAD configuration, constraints and run script |
| pirouette_pa/ | measurement code (fundamental power, PAE, compression, mixed-mode mu, search), the behavioural model, the 16-QAM burst, the datasheet and its plots |
| tests/ | pytest tests, cases/ written here, faults/ with the planted faults |
| signoff/ | pa.toml (the amplifier), pa_power_stage.toml (the drawn stage), pa_flat.toml (stability on the unmerged extraction), the locked limits copies, pending |
| crossings/ | the configuration and script of the crossings, run outside CI |
| doc/ | datasheet and its plots, design review table, failure notes, model, sequencer and flow notes, crossings, schematic against extracted figures, layout picture |
