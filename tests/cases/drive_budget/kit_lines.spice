* Stage in the forms the schematic and the extraction write, for the drive budget reader
.subckt other a b
r1 a b 1
.ends other
.subckt pa_power_stage in_p in_n out_p out_n vss
.param gate_res_length=0.6
XM1 out_p gate_p vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1200 nf=120 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
Xmerged0 out_n gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=174 pd=1234.8 w=1200 l=0.5 nf=120
XR1 gate_p in_p vss sky130_fd_pr__res_high_po_5p73 L='gate_res_length' mult=1 m=1
XR2 gate_p in_p vss sky130_fd_pr__res_high_po_5p73 L='gate_res_length' mult=1 m=1
X24 gate_n in_n vss sky130_fd_pr__res_high_po_5p73 l=0.6
X154 gate_p gate_n vss sky130_fd_pr__res_high_po_1p41 l=0.6
X105 cap_top_p gate_n sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X238 cap_top_n gate_p sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X61 out_p cap_top_p vss sky130_fd_pr__res_high_po_5p73 l=0.6
X28 cap_top_n out_n vss sky130_fd_pr__res_high_po_5p73 l=0.6
Cw1 cap_top_n gate_p 1.46684e-14
Cw2 cap_top_n out_n 4.49034e-14
Cw15 gate_p in_p 5.51523e-15
.ends pa_power_stage
