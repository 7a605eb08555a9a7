v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} 0 40 0 0 {name=p2 lab=in_n}
C {iopin.sym} 0 80 0 0 {name=p3 lab=out_p}
C {iopin.sym} 0 120 0 0 {name=p4 lab=out_n}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
T {Class-AB pair, 4.2 mA a side at the gate bias at 27 C} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M1 L=0.5 W=500 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {500 um in 10 um fingers, wide for headroom at ss_hot once neutralized} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=0.5 W=500 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M1} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {Gate resistors} 200 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R3 W=136 L=0.5 model=res_high_po spiceprefix=X mult=1}
T {4 Ohm in each gate. It outweighs the negative common-mode input
resistance that Cgd and the inductive drain load give near 7 GHz at ff_cold.} 320 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 220 0 1 {name=l17 lab=in_p}
C {lab_pin.sym} 300 280 0 1 {name=l18 lab=gate_p}
C {lab_pin.sym} 280 250 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R4 W=136 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 1 {name=l20 lab=in_n}
C {lab_pin.sym} 600 280 0 1 {name=l21 lab=gate_n}
C {lab_pin.sym} 580 250 0 0 {name=l22 lab=vss}
T {Gate shunt} 800 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=R1 W=4 L=1.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 1 {name=l9 lab=in_p}
C {lab_pin.sym} 900 280 0 1 {name=l10 lab=shunt_mid}
C {lab_pin.sym} 880 250 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 390 0 0 {name=R2 W=4 L=1.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 360 0 1 {name=l12 lab=shunt_mid}
C {lab_pin.sym} 900 420 0 1 {name=l13 lab=in_n}
C {lab_pin.sym} 880 390 0 0 {name=l14 lab=vss}
T {Two halves of 225 Ohm load the gates with 450 Ohm for the match and the
Miller feedback} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=C1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 1 {name=l15 lab=shunt_mid}
C {lab_pin.sym} 1200 350 0 1 {name=l16 lab=vss}
T {The midpoint is grounded through 2 pF so that common mode sees 225 Ohm at
each gate. Without it an inductive drain load turns Cgd into a negative
common-mode input resistance.} 1240 300 0 0 0.2 0.2 {}
T {Neutralization} 200 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 650 0 0 {name=C2 W=9.2 L=9.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 620 0 1 {name=l23 lab=out_p}
C {lab_pin.sym} 300 680 0 1 {name=l24 lab=gate_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 650 0 0 {name=C3 W=9.2 L=9.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 620 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 600 680 0 1 {name=l26 lab=gate_p}
T {About 175 fF each, cross-coupled like the power stage, sized for the input match. Without them the
500 um pair has mu below zero near 1.9 GHz, and shunt feedback that holds
it costs about 6 dB of gain at every corner.} 640 620 0 0 0.2 0.2 {}
