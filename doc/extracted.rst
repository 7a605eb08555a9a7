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

The table above is that of the second cut's drawing, before the stage's resistance was carried in pa_core, and was not run again on the third cut's drawing (columns). The drawing adds about 55 fF from each drain to its own gate and 111 fF from each gate to vss. The own-gate coupling raises the stage's input capacitance and the drain-gate feedback, so the power needed at its inputs at ss_hot rises by 1.3 dB and gain at 14 dBm falls by 2.4 dB. Because the neutralization capacitor is chosen on the extracted stage, the schematic stage with the same 12 um capacitor is over-neutralized at the slow cold corners (mu_dm 0.976 and 0.906), where the extracted stage is not.

Metal resistance and current density
------------------------------------

The sign-off extracts the stage with capacitance only, so the bench power_stage_metal in signoff/pa_power_stage.toml checks its metal on every run (``make metal`` runs it alone). It extracts the same GDS with resistance into its own folder, solves Magic's resistor network with equal current at each finger of one side and every port held at 0 V, and takes the mean finger voltage over the side's current as the path's effective resistance, the value a lumped element stands for. The worst finger and the spread are printed beside it. The gate path runs from the in_p or in_n label to the fingers. Magic ends each finger's gate at mid-channel, so the poly it lumps under half of every gate is taken out and the distributed finger poly, 48.2 Ohm a square times W / (3 L) over the fingers, is booked instead.

Each layer's share of a path is the path's sensitivity to that layer's sheet or contact value. One Magic session extracts the GDS again with each layer group raised by about 2%, and the shares must add up to the path within 1%. ``make stage_paths`` writes spice/pa_stage_paths.spice from them, one kit resistor a share, and pa_core carries those paths at the stage's pins in every row, so that they follow the corner and the temperature as the drawn metal does (about 1.5 times nominal at ss_hot and 0.6 times at ff_cold). Rows of the project's own hold pa_core's nominal values within 5% of the bench's in both directions.

Current density is taken at 15.9 mA dc and 24.9 mA rms a side (the large-signal run at ss_hot with 2.75 V, constants in benches/power_stage_metal.py). The dc of both sides adds in shared metal and their rms in quadrature. Each piece is judged by its layer parts: a via part by its number of cuts at the kit's cut resistance, a metal part by the width its value, length and sheet value give, which must fit the shape drawn under it. The limits come from the tech LEF of sky130_fd_sc_hd at 90 C, derated to 125 C with Black's equation (n = 2, Ea = 0.9 eV), a factor of 0.2825, applied to the rms limits too. li1, licon, diffusion, poly and the wells have no limit there and are not judged, and plate pieces that no width fits are reported by count and bound but are not in the figure.

The figures of the drawing columns are from the sign-off run of signoff/pa_power_stage.toml on this tree at 7550e5b (extracted layout, nominal sheet values).

==========================================  ==============  ===============
Figure                                      columns         Row of our own
==========================================  ==============  ===============
Source path, mean finger (Ohm)              0.177           at most 0.2
Source path, worst finger (Ohm)             0.216
Drain path a side, mean finger (Ohm)        0.187           at most 0.3
Gate path a side, mean finger (Ohm)         5.16
Gate spread between fingers (%)             10.5            at most 20
Largest density over its derated limit      0.88 (via4)     at most 1
pa_core against the bench (%)               -0.64 to +0.65  within 5
==========================================  ==============  ===============

Of the gate path, 2.68 Ohm is the distributed finger poly, 1.27 Ohm the finger contacts and about 0.8 Ohm metal. Of the source path, 0.105 Ohm is the diffusion contacts, a floor that depends on the total width and not on the wiring. The landed layout of the second cut read 3.15 Ohm of source, 0.41 Ohm of drain, 9.78 Ohm of gate path with 46.7% spread, and 16.9 times the derated density in its metal1 ring.
