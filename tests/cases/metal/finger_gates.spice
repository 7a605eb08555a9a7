* Two fingers a side behind a generic poly gate resistor. Each gate terminal lies in the middle of its
* channel and reaches the gate bar through 482 Ohm of poly under half the gate and 26.5 Ohm beyond it.
X1 label7x.t0 label0x.t0 label4x.t0 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X2 label4x.t1 label0x.t1 label7x.t1 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X3 label8x.t0 label1x.t0 label4x.t2 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X4 label8x.t1 label1x.t1 label4x.t3 label4x.t9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X5 label2x.t0 label0x.t2 sky130_fd_pr__res_generic_po w=26.5 l=1.65
X6 label1x.t2 label3x.t0 sky130_fd_pr__res_generic_po w=26.5 l=1.65
R1 label4x.t0 label4x 1
R2 label4x.t1 label4x 1
R3 label4x.t2 label4x 1
R4 label4x.t3 label4x 1
R5 label7x.t0 label7x 1
R6 label7x.t1 label7x 1
R7 label8x.t0 label8x 1
R8 label8x.t1 label8x 1
R9 label4x.t9 label4x 100
R10 label0x.t0 label0x.b0 508.5
R11 label0x.t1 label0x.b1 508.5
R12 label0x.b0 label0x.t2 1
R13 label0x.b1 label0x.b0 1
R14 label1x.t0 label1x.b0 508.5
R15 label1x.t1 label1x.b1 508.5
R16 label1x.b0 label1x.t2 1
R17 label1x.b1 label1x.b0 1
R18 label2x.t0 label2x 0.5
R19 label3x.t0 label3x 0.25
