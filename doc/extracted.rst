Schematic and extracted power stage
===================================

Every row of the amplifier simulates the power stage as extracted from its layout (capacitance only, with its 240 fingers merged into one device a side, see doc/failures.rst). The table sets those figures beside the same benches with the stage's schematic netlist, at the corner where each row is worst. Both columns come from signoff sim of signoff/pa.toml on the same commit, the extracted one from the sign-off run of make test and the schematic one with ``--schematic``. The schematic netlist of the stage no longer carries estimated wire loads, so the schematic column shows what the drawing costs.

======================================  ==============  =========  =========
Figure                                  Corner          Schematic  Extracted
======================================  ==============  =========  =========
Gain at 4 dBm output (dB)               ss_hot          18.73      17.03
Gain at 14 dBm output (dB)              ss_hot          17.82      15.39
Compression (dB)                        ss_hot          0.91       1.63
Compression (dB)                        tt              0.30       0.66
Power into the power-stage inputs (dBm) ss_hot          8.67       9.98
PAE at 14 dBm (%)                       ff_hot          19.76      19.68
PAE at 14 dBm (%)                       ss_hot, 2.75 V  19.12      18.01
mu_dm, 10 MHz to 20 GHz                 ss_cold         0.976      1.025
mu_dm, 10 MHz to 20 GHz                 ss_cold, 2.75 V 0.906      1.006
mu_dm, 10 MHz to 20 GHz                 ff_cold         1.024      1.015
mu_cm, 10 MHz to 20 GHz                 ff_hot          1.226      1.179
======================================  ==============  =========  =========

The drawing adds about 55 fF from each drain to its own gate and 111 fF from each gate to vss. The own-gate coupling raises the stage's input capacitance and the drain-gate feedback, so the power needed at its inputs at ss_hot rises by 1.3 dB and gain at 14 dBm falls by 2.4 dB. Because the neutralization capacitor is chosen on the extracted stage, the schematic stage with the same 12 um capacitor is over-neutralized at the slow cold corners (mu_dm 0.976 and 0.906), where the extracted stage is not.
