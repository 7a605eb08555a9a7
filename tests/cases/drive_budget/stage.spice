* Stand-in power stage of plain resistors and capacitors, for the drive budget tests
.subckt pa_power_stage in_p in_n out_p out_n vss
.param rseries=12
* p side in two parallel halves, n side in one
r1 in_p gate_p {2*rseries}
r2 gate_p in_p
+ {2*rseries}
r3 in_n gate_n {rseries} ; one segment
rshunt gate_p gate_n 400
cn_p cap_top_p gate_n 1p
cn_n cap_top_n gate_p 1p
rn_p out_p cap_top_p 8
rn_n cap_top_n out_n 8
* devices' inputs, loads defined by the test deck
xdevice_p gate_p vss device_input
xdevice_n gate_n vss device_input
cw_in in_p vss 10f
cw_cross in_p gate_p 5f
.ends pa_power_stage
