v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 40 0 0 {name=p2 lab=out}
C {opin.sym} 0 80 0 0 {name=p3 lab=out_b}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd_logic}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input inverter on vdd_logic} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l1 lab=vdd_logic}
C {lab_pin.sym} 320 330 0 1 {name=l2 lab=in_b}
C {lab_pin.sym} 280 300 0 0 {name=l3 lab=in}
C {lab_pin.sym} 320 300 0 1 {name=l4 lab=vdd_logic}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 300 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 270 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 600 300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 640 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 560 0 0 {name=M3 L=0.5 W=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair wide against the pfets: it must flip them with 1.62 V of drive at ss, -40 C, vdd 2.75 V} 340 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 530 0 1 {name=l9 lab=out_b}
C {lab_pin.sym} 280 560 0 0 {name=l10 lab=in}
C {lab_pin.sym} 320 590 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 560 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 560 0 0 {name=M4 L=0.5 W=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 530 0 1 {name=l13 lab=out}
C {lab_pin.sym} 600 560 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 640 590 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 640 560 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 820 0 0 {name=M5 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak cross-coupled load} 340 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 790 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 320 850 0 1 {name=l18 lab=out_b}
C {lab_pin.sym} 280 820 0 0 {name=l19 lab=out}
C {lab_pin.sym} 320 820 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 820 0 0 {name=M6 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 790 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 640 850 0 1 {name=l22 lab=out}
C {lab_pin.sym} 600 820 0 0 {name=l23 lab=out_b}
C {lab_pin.sym} 640 820 0 1 {name=l24 lab=vdd}
