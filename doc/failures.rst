Design failures
===============

Each note gives what failed, why, and what the design or bench does now. Figures are from the schematic.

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
