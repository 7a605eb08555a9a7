pirouette-pa stability: four-port S-parameters of pa_core, 10 MHz to 20 GHz

.include spice/pa_core.spice

* supplies, reference and threshold
.include supplies.spice
.include reference.spice

* enables held on
venable enable 0 {vdd_logic}
ren_bias enable en_bias 1k
ren_driver enable en_driver 1k
ren_power enable en_power 1k

xcore drv_in_p drv_in_n out_p out_n bias_driver vdd vdd_logic 0 iref vthreshold en_bias en_driver
+ en_power bias_ready pa_core
cready bias_ready 0 10f

* Bias feeds are 1 mH chokes and 1 uF blocks, so that no bias element loads
* a port even at 10 MHz.
lfeed_in_p bias_driver drv_in_p 1m
lfeed_in_n bias_driver drv_in_n 1m
lfeed_out_p vdd out_p 1m
lfeed_out_n vdd out_n 1m
cblock_1 port_1 drv_in_p 1u
cblock_2 port_2 drv_in_n 1u
cblock_3 port_3 out_p 1u
cblock_4 port_4 out_n 1u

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
