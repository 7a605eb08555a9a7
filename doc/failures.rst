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

Still open: gain and compression at 125 C
-----------------------------------------
At ss_hot the interstage and power stage give about 4.6 dB against the 6.5 dB budget, so the driver must deliver about 10 mW where its linear limit at 6 mA from 2.25 V is about 5 mW, and it saturates in voltage. Gain at 14 dBm is then 3.1 dB with 9.4 dB of compression and 12.2% PAE. ff_hot misses by less (14.3 dB gain, 1.17 dB compression). A wider driver at 300 to 350 um brings tt compression down to 0.35 to 0.63 dB but drops mu_dm to 0.99 at tt, and 8 mA in the driver helps tt but not ss_hot. Closing ss_hot needs a change to the driver, for example neutralizing it so that it can be wider and carry more current.

Still open: differential mu at ff_cold
--------------------------------------
mu_dm is 0.924 at 2.0 GHz at ff_cold. Cn/Cgd falls to about 0.71 at the fast corner (0.99 at the slow one), so the pair is under-neutralized where its gain is highest. 20 Ohm gate resistors give 1.037 at ff_cold, but gain at tt then drops to 15.0 dB with 1.76 dB of compression, and 350 Ohm between the gates gives 1.000 at a cost of 1.1 dB. Neutralization scaled at tt gave mu_dm 0.983 at 0.7 times and 1.028 at 1.2 times, and lead inductances halved or doubled moved mu_dm by less than 0.003 (scratch runs with the same netlists).
