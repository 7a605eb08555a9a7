* pa_top excerpt for the crossing edits

.subckt pa_top rf_in rf_out vdd vss
xout_balun out_p out_n out_tap rf_out vss out_sct pa_transformer lp=4.5n ls=1.7n
xdecouple_1 out_tap vss sky130_fd_pr__cap_mim_m3_1 W=76 L=76 MF=1
lsupply out_tap supply_lead 0.25n
rsupply supply_lead vdd 0.1
.ends pa_top
