pirouette-pa power stage stability: four-port S-parameters of the drawn stage behind the interstage, 10 MHz to 20 GHz

.include spice/pa_transformer.spice
.include spice/pa_stage_paths.spice
.include supplies.spice

* Class-B gate bias from an ideal source in place of pa_control
vbias_power bias_power 0 0.847

* interstage and its center-tap damping, as in pa_core but with the primary
* tap fed straight from vdd
xinterstage ist_p1 ist_p2 ist_pct ist_s1 ist_s2 ist_sct pa_transformer lp=8n ls=2.8n
xrct_primary ist_pct vdd 0 sky130_fd_pr__res_high_po W=90 L=0.5
xrct_secondary ist_sct bias_power 0 sky130_fd_pr__res_high_po W=16 L=0.5

* secondary to the power-stage gates
lgate_p ist_s1 gate_lead_p 0.1n
rgate_p gate_lead_p pwr_in_p 0.1
lgate_n ist_s2 gate_lead_n 0.1n
rgate_n gate_lead_n pwr_in_n 0.1

* the stage with its drawn resistance, as pa_core carries it
xdut stage_in_p stage_in_n stage_out_p stage_out_n stage_vss pa_power_stage
xgate_path_p pwr_in_p stage_in_p pa_stage_gate
xgate_path_n pwr_in_n stage_in_n pa_stage_gate
xdrain_path_p stage_out_p pwr_out_p pa_stage_drain
xdrain_path_n stage_out_n pwr_out_n pa_stage_drain
xsource_path stage_vss 0 pa_stage_source

* Drain feeds are 1 mH chokes and every port has a 1 uF block, so that no
* bias element loads a port even at 10 MHz.
lfeed_out_p vdd pwr_out_p 1m
lfeed_out_n vdd pwr_out_n 1m
cblock_1 port_1 ist_p1 1u
cblock_2 port_2 ist_p2 1u
cblock_3 port_3 pwr_out_p 1u
cblock_4 port_4 pwr_out_n 1u

vport_1 port_1 0 dc 0 ac 1 portnum 1 z0 50
vport_2 port_2 0 dc 0 ac 0 portnum 2 z0 50
vport_3 port_3 0 dc 0 ac 0 portnum 3 z0 50
vport_4 port_4 0 dc 0 ac 0 portnum 4 z0 50

.control
* The stop lies past 20 GHz because a decade sweep ends on its last point
* below the stop, and the figures must cover 20 GHz.
sp dec 100 10e6 20.5e9
set wr_singlescale
set wr_vecnames
wrdata stability_s.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
