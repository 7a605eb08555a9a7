# pirouette-pa

pirouette-pa is a 2.4 GHz power amplifier hard macro for an industrial wireless sensor chip on SKY130. It delivers 14 dBm into 50 Ohm from a 2.25 to 2.75 V supply over -40 to 125 C, and sleeps between bursts in a power-down state from which a sequencer wakes it in well under a microsecond.

The power stage is a differential class-B pair of nfet_g5v0d10v5 devices biased near threshold. Cross-coupled cap_mim_m3_1 capacitors, each behind an 8 Ohm resistor, cancel most of the gate-drain feedback in differential mode, and 12 Ohm gate resistors with about 450 Ohm between the gates keep the stability factor mu above 1. The class-AB driver is a 2 x 500 um pair neutralized the same way, biased at about 9.5 mA at tt so that it stays near class A at 125 C, and it feeds the power stage through an interstage transformer of 8 nH : 2.8 nH (about 360 Ohm at its drains). The output balun puts about 125 Ohm across the power-stage drains. Baluns turn the 50 Ohm single-ended ports into the differential core, and the output balun's center tap carries the macro's own decoupling (23 pF of MIM with a 6 Ohm, 70 pF damper). A mirror bias generator sets both stages from the bench reference: the driver's current and half of the power stage's rise with temperature, from a degenerated (Widlar) mirror, so that gain holds from -40 C to 125 C. Three level shifters and a bias-ready comparator bring the stages up in order under the control of a 1.8 V sequencer. The power stage is drawn in Magic, and every row of the amplifier simulates its extracted netlist.

```
            vdd_logic domain (1.8 V)            |            vdd domain (2.25 to 2.75 V)
 enable --> pa_sequencer --en_*--> pa_level_shifter x3 --> pa_bias ---- bias_driver, bias_power
 clk, rst_n       ^                                           |   iref (bench, 20 uA)
                  +------------ bias_ready <---- pa_bias_ready (vbias_power vs vthreshold)

 rf_in --> input balun --> pa_driver --> interstage --> pa_power_stage --> output balun --> rf_out
         (ct: R, bias_driver) (ct: R, vdd) (ct: R, bias_power)  (ct: vdd)
```

## Results

The figures below come from `signoff run signoff/pa.toml` as `make test` runs it: leaf cells from their xschem netlists, the power stage extracted from its layout (capacitance only, fingers merged into one device a side), and the levels above as hand-written SPICE. The run writes every row to build/signoff/pa/spec/values.csv. The five corners are those of the locked limits: tt (2.5 V, 27 C), ss_hot (2.25 V, 125 C), ss_cold (2.25 V, -40 C), ff_hot (2.75 V, 125 C) and ff_cold (2.75 V, -40 C). The model rows come from the behavioural model fitted at each corner, and the sequencer rows from its testbenches in Icarus and its routed layout.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| Output power at 2.44 GHz | at least 13.95 dBm | 14.00 dBm | 13.99 dBm (ss_hot) | met |
| Compression, gain at 4 dBm minus gain at 14 dBm output | at most 1 dB | 0.66 dB | 1.06 dB (ss_hot) | missed at ss_hot, pending |
| Power-added efficiency at 14 dBm | at least 18% | 23.7% | 19.9% (ff_hot) | met |
| PAE at ss, 125 C, 2.75 V (row of the project's own) | at least 18% | | 18.70% | met |
| Power gain at 14 dBm | at least 15 dB | 18.2 dB | 16.0 dB (ss_hot) | met |
| Differential mu, 10 MHz to 20 GHz | above 1 | 1.040 | 1.013 (ff_cold, 1.8 GHz) | met |
| Differential mu at ss, -40 C, 2.75 V (row of the project's own) | above 1 | | 1.021 | met |
| Common-mode mu, 10 MHz to 20 GHz | above 1 | 1.187 | 1.178 (ff_hot) | met |
| Both mu rows with the stage's 240 fingers unmerged (signoff/pa_flat.toml) | above 1 | | mu_dm 1.014, mu_cm 1.108 | met |
| The same with 16 mismatch samples at ff_cold and at ss_cold with 2.75 V (rows of the project's own) | above 1 | | mu_dm 1.013 (ff_cold, sample 14), mu_cm 1.132 | met |
| Ringing at the driver drains 7 ns after a 50 ps kick, against its first peak (rows of the project's own) | at most 0.01 | 6e-9 differential, 2.9e-4 common | 7e-7 (ff_cold), 2.9e-4 (tt) | met |
| Ringing at the power-stage drains, balun, supply lead and tap decoupling in place (rows of the project's own) | at most 0.01 | 1.8e-8 differential, 1.1e-5 common | 7.7e-7 and 1.3e-5 (ff_cold) | met |
| Wake time, enable to gate bias within 5%, 8 mismatch samples | at most 1000 ns | 334 to 369 ns | 390 ns (ss_cold) | met |
| Falls of bias_ready during a wake, 8 samples | 0 | 0 | 0 | met |
| Second wake 100 ns after enable falls | at most 1000 ns | | 330 ns (ff_cold) | met |
| Comparator hysteresis, 30 untrimmed samples | above 0 | | 15.8 mV (ff_cold) | met |
| Power-down current | at most 5 uA | | 0.92 uA (ff_hot) | met |
| Quiescent current | at most 17 mA | 16.6 mA | | met |
| Reference missing: en_driver never rises, timeout after en_bias | 0, and 4000 ns within one cycle | 0, 3999.9 ns | | met |
| S11, 2.40 to 2.48 GHz (stretch) | at most -10 dB | -15.6 dB | | met |
| Model gain at 14 dBm against a transistor transient kept out of the fit | within 0.5 dB | 0.005 dB | 0.037 dB (ff_cold) | met |
| Model OP1dB, gain referred to 4 dBm output | at least 14 dBm | 15.00 dBm | 13.83 dBm (ss_hot) | missed at ss_hot, pending |
| ACPR of 16-QAM at 6 dB back-off, from the model (stretch) | at most -30 dBc | -47.5 dBc | -43.9 dBc (ff_cold) | met |
| Sequencer testbench failures against its reference model (176332 checks) | 0 | 0 | | met |
| Sequencer outputs unknown after reset in Icarus (692 checks) | 0 | 0 | | met |
| Sequencer setup and hold slack at the slow and fast views, 5% derate | at least 0 ns | | 21.22 ns and 0.101 ns | met |
| Sequencer routing, DRC and antenna violations | 0 | 0 | | met |

Gain at 4 dBm output spans 17.0 dB (ss_hot) to 20.0 dB (ss_cold), 3.0 dB over the five corners, where the first cut spanned 8.8 dB. At ss_hot the drive budget that large_signal prints shows where compression comes from: the driver delivers 10.6 dBm and compresses by 1.29 dB, the interstage loses 1.16 dB, and the power stage gives 5.6 dB from its inputs to its drains while its series gate resistors take 6.9 of the 8.9 mW reaching its inputs. At typical the pair sits at a peak drain-source voltage of 4.0 V and a peak drain-gate voltage of 3.5 V at 14 dBm (4.25 V and 3.9 V at worst, ss_hot at 2.75 V and ff_hot), against the 10.5 V rating. The drawn stage alone meets its own rows in signoff/pa_power_stage.toml (DRC, LVS and extraction pass, its differential mu fed through the interstage secondary is 1.005 at ff_cold and 1.05 at tt, and its common-mode mu at least 1.014). Its metal is not yet sized for its currents: an RC extraction gives 3.30 Ohm of source path against a budget of 0.07 Ohm (make metal), and with the paths lumped in the amplifier does not reach 14 dBm at ss_hot (make lumped_paths), so signoff/pending lists it and doc/failures.rst records the redrawings tried. doc/extracted.rst sets the schematic and extracted figures side by side, doc/stability_minima.rst gives the terms of mu at each minimum, doc/crossings.rst holds the runs outside the locked corners, doc/load_mismatch.rst the load-mismatch runs, and doc/failures.rst the design failures met so far. The behavioural model (doc/model.rst) takes its parameters from pa_top's transistors at each corner and holds its gain within 0.04 dB of a check transient, and its OP1dB misses at ss_hot for the same reason as the compression row. The sequencer's testbench, reset test and flow are described in doc/sequencer.rst and doc/sequencer_flow.rst. doc/datasheet.rst is generated from the sign-off run with its plots. signoff/pending lists the open rows with their figures, the planted balun fault that waits for model_op1db, the stage's metal and the crossing misses.

One 25 ns single-tone transient of pa_top at 14 dBm output takes 8.4 s of wall time on one thread with the extracted, finger-merged stage, against the 30 s budget (ngspice 45, `set num_threads=1`, a deck of the large_signal search at tt run alone on an idle machine, SKY130 model loading included). The same deck takes 7.8 s with the stage's schematic and 33.3 s with the 240 fingers unmerged. The whole of `.ci/run` on a clean clone with shared/ beside it and an empty HOME, the venv, `make test` and the datasheet included, took 8 min 54 s of wall time on 8 cores (commit 53053c1). Of that, the amplifier's rows took 246 s and its planted faults 182 s. Its figures are the same as those of the run of 46490d6, and doc/datasheet.rst and its plots were written from it with make datasheet.

## Conditions of use

The figures assume the surroundings that the benches model, and the datasheet repeats them.

- Supply. vdd reaches the center taps of the interstage primary and of the output balun through a supply lead, 0.5 nH and 0.1 Ohm in every bench. The macro carries its own decoupling at both taps: 23 pF of MIM beside a 6 Ohm, 70 pF damper at the output tap, and a 10 Ohm, 5 pF snubber at the interstage tap. Leads of up to 1 nH are allowed. With 1 nH at both taps every row holds at tt, and the ringing at the drains 7 ns after a kick is 1.1e-5 of its first peak in common mode (make crossings at 9d65eef, doc/crossings.rst, extracted stage).
- Ground. The RF source and load return to the macro's vss, and ground shared between vss and those returns must stay well under 0.1 nH. With 0.1 nH the gain at 14 dBm at tt rose from 18.17 to 19.05 dB and compression from 0.66 to 0.74 dB (the same crossings run), because the shared inductance feeds the output back to the input. With the same lead under vss the ringing bench's kicks still decay, to 4.0e-4 of their first peak or less 7 ns later (the same crossings run).
- Harmonics. At 14 dBm the third harmonic at rf_out is -25.6 (ff_cold) to -30.3 dBc (ss_hot), -28.0 dBc at tt, and the second -69.3 to -73.0 dBc (the sign-off run above, extracted stage). Both fall in restricted bands of 47 CFR 15.205 (4.88 and 7.32 GHz), where 47 CFR 15.209 allows about -41.2 dBm EIRP, and in the spurious domain of EN 300 328 (-30 dBm from 1 to 12.75 GHz). A transmitter therefore needs about 25 to 30 dB of filtering at 7.32 GHz beyond the macro, before antenna gain. The datasheet gives both harmonics at every corner of the sign-off run.
- Load. The figures are into 50 Ohm. At VSWR 3:1, over eight phases and at the matched 14 dBm drive, output moves -3.01 to -0.30 dB, PAE spans 10.6 to 25.5% and peak Vds stays at or below 4.99 V (ff_hot) against the 10.5 V rating. At 2:1 output moves -1.68 to +0.26 dB. Once the drive is removed the drains ring down steadily, to 4.4e-2 of their driven swing or less 3 to 5 ns later (make load_mismatch at cacdae8, doc/load_mismatch.rst, extracted stage, tt, ss_hot and ff_hot).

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
| layout | build/layout/pa_power_stage.gds from layout/pa_power_stage.tcl |
| pex | extracts the power stage and prints its wiring capacitance net pair by net pair |
| metal | the power stage's path resistances and current densities from an RC extraction of its layout (benches/power_stage_metal.toml, outside CI, doc/extracted.rst) |
| lumped_paths | large_signal at ss_hot with those path resistances lumped into the merged netlist, against the sign-off figures |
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
