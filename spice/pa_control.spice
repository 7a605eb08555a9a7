* pa_control: bias generator, enable level shifters and bias-ready comparator

.subckt pa_control vdd vdd_logic vss iref vthreshold en_bias en_driver en_power bias_ready bias_driver bias_power vbias_power

* enables up from vdd_logic
xshift_bias en_bias bias_on bias_off vdd vdd_logic vss pa_level_shifter
xshift_driver en_driver driver_on driver_off vdd vdd_logic vss pa_level_shifter
xshift_power en_power power_on power_off vdd vdd_logic vss pa_level_shifter

xbias vdd vss iref bias_on bias_off driver_on driver_off power_on power_off tail_gate bias_driver bias_power vbias_power pa_bias

xready vdd vdd_logic vss tail_gate bias_off vbias_power vthreshold bias_ready pa_bias_ready

* estimated wire loads
cw_bias_on bias_on vss 20f
cw_bias_off bias_off vss 30f
cw_driver_on driver_on vss 15f
cw_driver_off driver_off vss 15f
cw_power_on power_on vss 15f
cw_power_off power_off vss 15f
cw_tail_gate tail_gate vss 15f
cw_vbias_power vbias_power vss 20f

.ends pa_control
