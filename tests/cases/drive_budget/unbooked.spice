* A stage whose gate has a resistor to ground that no branch books
.subckt pa_power_stage in_p in_n out_p out_n vss
r1 in_p gate_p 12
r2 in_n gate_n 12
r3 gate_p gate_n 400
c1 cap_top_p gate_n 1p
c2 cap_top_n gate_p 1p
r4 out_p cap_top_p 8
r5 out_n cap_top_n 8
rleak gate_p vss 5k
.ends pa_power_stage
