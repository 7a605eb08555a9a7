* pa_top: the amplifier macro, pa_core between its two baluns

.include pa_core.spice

.subckt pa_top rf_in rf_out vdd vss vdd_logic iref vthreshold en_bias en_driver en_power bias_ready

* input balun, 50 Ohm single-ended to the driver gates
xcin rf_in vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xin_balun rf_in vss in_pct drv_in_p drv_in_n in_sct pa_transformer lp=1.2n ls=9n
xrct_input in_sct bias_driver vss sky130_fd_pr__res_high_po W=2 L=0.5
xcbias_driver bias_driver vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

xcore drv_in_p drv_in_n out_p out_n bias_driver vdd vdd_logic vss iref vthreshold en_bias en_driver
+ en_power bias_ready pa_core

* Output balun, about 125 Ohm differential at the drains: enough current
* saved for PAE at 2.75 V and 125 C, with the drains still 0.7 V above vss at
* 2.25 V and 125 C. The secondary is retuned to the drawn stage's drain
* capacitance (about 265 fF to vss a side with the drain resistor's and
* the straps' share): 1.5 nH left PAE at ss_hot with 2.75 V at 17.7%.
xout_balun out_p out_n out_tap rf_out vss out_sct pa_transformer lp=4.5n ls=1.3n

* Output tap decoupling, at least 20 pF at the low cap corner. With the
* supply lead it resonates near 1.5 GHz at about 4.6 Ohm in common mode at
* both drains, so a 6 Ohm, 70 pF damper sits beside it.
xdecouple_1 out_tap vss sky130_fd_pr__cap_mim_m3_1 W=76 L=76 MF=1
xdecouple_2 out_tap vss sky130_fd_pr__cap_mim_m3_1 W=76 L=76 MF=1
xdamper_r out_tap damper vss sky130_fd_pr__res_high_po W=90 L=0.5
xdamper_1 damper vss sky130_fd_pr__cap_mim_m3_1 W=132 L=132 MF=1
xdamper_2 damper vss sky130_fd_pr__cap_mim_m3_1 W=132 L=132 MF=1

* Estimated supply lead to the output tap, outside the macro
lsupply out_tap supply_lead 0.5n
rsupply supply_lead vdd 0.1
xctune rf_out vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends pa_top
