* Two fingers a side, a gate resistor head each, in Magic's form, with the input labels behind the resistors
X1 label7x.t0 label0x.t0 label4x.t0 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X2 label4x.t1 label0x.t1 label7x.t1 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X3 label8x.t0 label1x.t0 label4x.t2 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X4 label8x.t1 label1x.t1 label4x.t3 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X5 label2x.t0 label0x.t2 label4x.t9 sky130_fd_pr__res_high_po_5p73 l=0.6
X6 label1x.t2 label3x.t0 label4x.t9 sky130_fd_pr__res_high_po_5p73 l=0.6
R1 label4x.t0 label4x.n0 1
R2 label4x.t1 label4x.n0 1
R3 label4x.t2 label4x.n0 2
R4 label4x.t3 label4x.n0 2
R5 label4x.n0 label4x 0.5
R6 label7x.t0 label7x 1
R7 label7x.t1 label7x 1
R8 label8x.t0 label8x 1
R9 label8x.t1 label8x 1
R10 label0x.t0 label0x.t2 4
R11 label0x.t1 label0x.t2 8
R12 label1x.t0 label1x.t2 4
R13 label1x.t1 label1x.t2 4
R14 label4x.t9 label4x 100
R15 label2x.t0 label2x 0.5
R16 label3x.t0 label3x 0.25
