* pa_core excerpt for the crossing edits

.subckt pa_core drv_in_p drv_in_n out_p out_n vdd vss
lin_p drv_in_p in_lead_p 0.1n
rin_p in_lead_p drv_gate_p 0.1
ldrv_p drv_out_p drv_lead_p 150p
xrct_primary ist_pct feed_lead vss sky130_fd_pr__res_high_po W=90 L=0.5
lfeed feed_lead vdd 0.4n
xinterstage ist_p1 ist_p2 ist_pct ist_s1 ist_s2 ist_sct pa_transformer lp=9n ls=2.55n
.ends pa_core
