* Two-device stage in the shape of the finger-merged extraction, written for the lumped-path tests
.subckt pa_power_stage in_p in_n out_p out_n vss
X0 in_p gate_p vss sky130_fd_pr__res_high_po_5p73 l=0.6
Xmerged0 out_n gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=174 pd=1234.8 as=179.8 ps=1275.96 w=1200 l=0.5 nf=120
X1 gate_n in_n vss sky130_fd_pr__res_high_po_5p73 l=0.6
Xmerged1 out_p gate_p vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=174 pd=1234.8 as=179.8 ps=1275.96 w=1200 l=0.5 nf=120
Cw0 gate_p vss 1.1e-13
.ends pa_power_stage
.subckt pa_driver in_p in_n out_p out_n vss
.ends pa_driver
