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

Metal resistance and current density
------------------------------------

The sign-off extracts the stage with capacitance only, so the bench power_stage_metal checks its metal. It stands in benches/power_stage_metal.toml with its rows, outside CI (``make metal``), until a drawing meets them, and then moves into signoff/pa_power_stage.toml. On every run it writes a copy of signoff/pa_power_stage.toml with ``parasitics = "rc"`` into its own folder and runs ``signoff extract`` on the GDS the configuration names (about 20 s). It then reads Magic's own resistor network from the extraction's log folder, before signoff reduces it, because the reduced netlist no longer has one resistor for each drawn piece. The network is solved with scipy.sparse in about 15 s.

Path resistances are found with every port held at 0 V and equal current fed into each finger of one side, the other side carrying none. The class-B pair conducts one side at a time, so the source figure is the drop from each finger to the vss label over the whole current of its side, shared metal included, and the worst finger of both sides is kept. The drain figure is the same to out_p or out_n. The gate figure runs from the heads of the res_high_po gate resistors, tied together, to each finger's gate.

For current density we use about 15 mA dc and 22 mA rms a side at 14 dBm and 125 C (constants in benches/power_stage_metal.py). The dc of both sides adds in shared metal, and their rms adds in quadrature because they conduct in turn. Magic writes no layer or width for its resistors, so each piece that carries current is matched against the extracted GDS. A via is a resistor whose value is the kit's cut resistance (sky130A.tech, nominal) over a whole number of cuts, with that cut drawn within 1 um. A metal piece gets its width from its resistance, its length and the layer's sheet value, and that width must fit the shape drawn under it. Where more than one reading fits, the one nearest its limit is kept, so the figure errs high. The limits are read from the tech LEF of sky130_fd_sc_hd, dc against the average limit and rms against the rms limit, and per cut for vias. The kit gives them at 90 C only. We derate them to 125 C with Black's equation (n = 2, Ea = 0.9 eV for aluminium), which gives a factor of 0.2825, and apply the same factor to the rms limits, which is conservative.

The figures below are those of the landed layout, the failing case that a redrawn layout must clear, from ``signoff sim signoff/pa_power_stage.toml power_stage_metal`` at commit 6c19ee3, repeated by ``make metal`` on the same GDS with the same figures (extracted layout, RC network of 35,144 resistors).

==========================================  ===========  ===================
Figure                                      Today        Row of our own
==========================================  ===========  ===================
Source path, worst finger (Ohm)             3.295        at most 0.07
Drain path, worst finger (Ohm)              0.573        at most 0.15
Gate wiring by finger (Ohm)                 7.11 to 11.42
Gate wiring spread (% of the mean)          43.7
Largest density over its derated limit      16.3         at most 1
==========================================  ===========  ===================

The source path spans 2.83 to 3.30 Ohm by finger (mean 3.18 Ohm), and the drain path 0.25 to 0.57 Ohm (mean 0.40 to 0.41 Ohm). The gate wiring averages 10.0 Ohm on side p and 9.7 Ohm on side n. The largest ratio is in the metal1 ring next to the vss label, where 15 mA dc crosses 1.17 um (12.9 mA/um against 0.79 mA/um derated). Single via4 cuts carry up to 1.24 mA dc (1.76 times the derated limit), and single via1 cuts and mcon also exceed theirs.

li1, licon, diffusion, poly and the wells have no limit in the tech LEF, so their pieces are not judged. On today's layout, 9,386 pieces that carry current match no layer with a limit, and the largest of them carries 11 mA. That piece has not been traced yet, so the density figure covers the pieces that were matched and may read low where a metal piece failed to match.
