# pirouette-pa

pirouette-pa is a 2.4 GHz power amplifier hard macro for an industrial wireless sensor chip on SKY130. It delivers 14 dBm into 50 Ohm from a 2.25 to 2.75 V supply over -40 to 125 C, and sleeps between bursts in a power-down state from which a sequencer wakes it in well under a microsecond.

The power stage is a differential class-B pair of nfet_g5v0d10v5 devices biased near threshold. Cross-coupled cap_mim_m3_1 capacitors at about 0.85 of Cgd cancel most of the gate-drain feedback in differential mode, and a poly resistor between the gates with small series gate resistors keeps the stability factor mu above 1. A class-AB driver feeds it through an interstage transformer, and baluns turn the 50 Ohm single-ended ports into the differential core. A mirror bias generator, three level shifters and a bias-ready comparator bring the stages up in order under the control of a 1.8 V sequencer.

```
            vdd_logic domain (1.8 V)            |            vdd domain (2.25 to 2.75 V)
 enable --> pa_sequencer --en_*--> pa_level_shifter x3 --> pa_bias ---- bias_driver, bias_power
 clk, rst_n       ^                                           |   iref (bench, 20 uA)
                  +------------ bias_ready <---- pa_bias_ready (vbias_power vs vthreshold)

 rf_in --> input balun --> pa_driver --> interstage --> pa_power_stage --> output balun --> rf_out
         (ct: R, bias_driver) (ct: R, vdd) (ct: R, bias_power)  (ct: vdd)
```

## Results

The figures below come from `signoff run signoff/pa.toml` as `make test` runs it, on the schematic netlists (leaf cells from xschem, estimated wire loads, no layout yet). The run writes every value to build/signoff/pa/spec/values.csv. The worst corner is named for each row, and the five corners are those of the locked limits: tt (2.5 V, 27 C), ss_hot (2.25 V, 125 C), ss_cold (2.25 V, -40 C), ff_hot (2.75 V, 125 C) and ff_cold (2.75 V, -40 C).

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| Output power at 2.44 GHz | at least 13.95 dBm | 14.00 dBm | 13.98 dBm (ss_hot) | met |
| Compression, gain at 4 dBm minus gain at 14 dBm output | at most 1 dB | 0.86 dB | 9.41 dB (ss_hot) | missed at ss_hot and ff_hot |
| Power-added efficiency at 14 dBm | at least 18% | 23.1% | 12.2% (ss_hot) | missed at ss_hot |
| Power gain at 14 dBm | at least 15 dB | 16.8 dB | 3.1 dB (ss_hot) | missed at ss_hot and ff_hot |
| PAE at ss, 125 C, 2.75 V | at least 18% | | 18.7% | met |
| Differential mu, 10 MHz to 20 GHz | above 1 | 1.041 | 0.924 (ff_cold) | missed at ff_cold |
| Common-mode mu, 10 MHz to 20 GHz | above 1 | 1.312 | 1.268 (ss_hot) | met |
| Wake time, enable to gate bias within 5%, 8 mismatch samples | at most 1000 ns | 295 to 337 ns | 359 ns (ss_cold) | met |
| Second wake 100 ns after enable falls | at most 1000 ns | | 369 ns (ss_cold) | met |
| Power-down current | at most 5 uA | 0.002 uA | 0.78 uA (ff_hot) | met |
| Quiescent current | at most 17 mA | 14.3 mA | | met |
| Reference missing: en_driver never rises, timeout after en_bias | 0, and 4000 ns within one cycle | 0, 3999.9 ns | | met |
| S11, 2.40 to 2.48 GHz (stretch) | at most -10 dB | -14.7 dB | | met |

At typical the stage sits at a peak drain-source voltage of 3.9 V and a peak drain-gate voltage of 3.3 V at 14 dBm, against the 10.5 V rating of the device. The behavioural model, the sequencer's own bench and flow, and the drawn power stage are not built yet. signoff/pending lists them with every row still missed, and doc/failures.rst keeps the design failures met so far.

One 25 ns single-tone transient of pa_top at 14 dBm output takes 4.1 s of wall time on one thread, SKY130 model loading included (ngspice 45, `set num_threads=1`, a deck of the large_signal search at tt run alone). The whole of `.ci/run` on a clean clone, `make test` included, took 96 s of wall time on 8 cores.

## Use

```
make typ       # every bench once at the typical corner, with figures (CORNER=ss_hot for another)
make test      # netlists and sequencer from source, pytest, signoff run, then signoff/pending
```

Other targets: `make build`, `make stability`, `make wake`, `make corners` (every row at every corner) and one target for each bench.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/pa.toml` runs every bench at every corner and judges each row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| ngspice 45 | all simulation, with d_cosim and Icarus for the sequencer in the wake benches |
| xschem | netlists the leaf cells |
| Icarus Verilog | compiles rtl/pa_sequencer.sv for d_cosim |
| SKY130 (sky130A under PDK_ROOT) | g5v0d10v5 devices, cap_mim_m3_1, res_high_po and sky130_fd_sc_hd buffers in the wake benches |
| Python 3 with numpy, scipy, scikit-rf, pytest | measurement code in pirouette_pa/ and its tests (requirements.txt) |

.ci/run installs the Python packages in a virtual environment under build/, checks that the other tools are present, and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: pa_power_stage, pa_driver, pa_bias, pa_level_shifter, pa_bias_ready |
| spice/ | hand-written levels above them (pa_control, pa_core, pa_top) and the transformer model |
| benches/ | ngspice decks and the large-signal command bench |
| rtl/ | pa_sequencer |
| pirouette_pa/ | measurement code (fundamental power, PAE, compression, mixed-mode mu, search) |
| tests/ | pytest tests, cases/ written here, faults/ with the planted faults |
| signoff/ | pa.toml, the locked limits copy, pending |
| doc/ | design review table and failure notes |
