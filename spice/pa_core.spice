* pa_core: driver, interstage, power stage and control

.include pa_transformer.spice
.include pa_control.spice
.include pa_stage_paths.spice

.subckt pa_core drv_in_p drv_in_n out_p out_n bias_driver vdd vdd_logic vss iref vthreshold
+ en_bias en_driver en_power bias_ready

* bias, enables and bias-ready
xcontrol vdd vdd_logic vss iref vthreshold en_bias en_driver en_power bias_ready bias_driver
+ bias_power vbias_power pa_control

* input leads and driver
lin_p drv_in_p in_lead_p 0.1n
rin_p in_lead_p drv_gate_p 0.1
lin_n drv_in_n in_lead_n 0.1n
rin_n in_lead_n drv_gate_n 0.1
xdriver drv_gate_p drv_gate_n drv_out_p drv_out_n vss pa_driver
xcdrv drv_out_p drv_out_n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* driver to interstage primary
ldrv_p drv_out_p drv_lead_p 0.15n
rdrv_p drv_lead_p ist_p1 0.2
ldrv_n drv_out_n drv_lead_n 0.15n
rdrv_n drv_lead_n ist_p2 0.2

* Interstage, about 360 Ohm differential at the driver drains, low enough that
* the driver's swing fits 2.25 V at 125 C with 0.7 V to spare at 14 dBm. A
* 9 nH primary (about 450 Ohm) left 0.5 V and 1.9 dB of driver compression.
xinterstage ist_p1 ist_p2 ist_pct ist_s1 ist_s2 ist_sct pa_transformer lp=8n ls=2.8n

* Common-mode damping at both center taps. Differential current does not
* flow in these resistors, so they cost no gain. The primary's 6 Ohm carries
* the driver's whole current, so its drop is booked in the driver's headroom
* (about 0.1 V at ss_hot and 14 dBm). At 3.6 Ohm mu_cm falls below zero.
xrct_primary ist_pct feed_lead vss sky130_fd_pr__res_high_po W=90 L=0.5

* Estimated supply lead to the primary tap. Any inductance there makes the
* driver's common-mode input conductance negative (mu_cm about -2.5 with
* 0.5 nH), so the tap is damped by 10 Ohm and 5 pF to vss, which keep it
* resistive from 1 to 4 GHz for leads of 0.5 to 2 nH.
lfeed feed_lead vdd 0.5n
xsnub_r ist_pct snub vss sky130_fd_pr__res_high_po W=54 L=0.5
xsnub_c snub vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xrct_secondary ist_sct bias_power vss sky130_fd_pr__res_high_po W=16 L=0.5
xcbias bias_power vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

* interstage secondary to power-stage gates
lgate_p ist_s1 gate_lead_p 0.1n
rgate_p gate_lead_p pwr_in_p 0.1
lgate_n ist_s2 gate_lead_n 0.1n
rgate_n gate_lead_n pwr_in_n 0.1

* power stage, with its drawn resistance at its pins
xpower stage_in_p stage_in_n stage_out_p stage_out_n stage_vss pa_power_stage
xgate_path_p pwr_in_p stage_in_p pa_stage_gate
xgate_path_n pwr_in_n stage_in_n pa_stage_gate
xdrain_path_p stage_out_p pwr_out_p pa_stage_drain
xdrain_path_n stage_out_n pwr_out_n pa_stage_drain
xsource_path stage_vss vss pa_stage_source

* drains to the output balun
lout_p pwr_out_p out_lead_p 0.1n
rout_p out_lead_p out_p 0.05
lout_n pwr_out_n out_lead_n 0.1n
rout_n out_lead_n out_n 0.05
.ends pa_core
