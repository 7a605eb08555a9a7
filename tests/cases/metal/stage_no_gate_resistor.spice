* One finger a side with its gate on the input net, and a drain resistor between the outputs
X1 label7x.t0 label2x.t0 label4x.t0 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X2 label8x.t0 label3x.t0 label4x.t1 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X3 label7x.t1 label8x.t1 label4x.t9 sky130_fd_pr__res_high_po_1p41 l=20
R1 label4x.t0 label4x 1
R2 label4x.t1 label4x 1
R3 label7x.t0 label7x 1
R4 label8x.t0 label8x 1
R5 label7x.t1 label7x 1
R6 label8x.t1 label8x 1
R7 label2x.t0 label2x 2
R8 label3x.t0 label3x 3
R9 label4x.t9 label4x 100
