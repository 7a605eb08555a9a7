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
T {Class-B pair, 4 mA a side at the gate bias} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M1 L=0.5 W=1200 nf=120 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1200 um in 10 um fingers} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=0.5 W=1200 nf=120 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M1} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {Gate resistors} 200 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R1 W=40 L=0.5 model=res_high_po spiceprefix=X mult=1}
T {15 Ohm, damps the under-neutralized corner} 320 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 220 0 1 {name=l9 lab=in_p}
C {lab_pin.sym} 300 280 0 1 {name=l10 lab=gate_p}
C {lab_pin.sym} 280 250 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R2 W=40 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 1 {name=l12 lab=in_n}
C {lab_pin.sym} 600 280 0 1 {name=l13 lab=gate_n}
C {lab_pin.sym} 580 250 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=R3 W=1 L=1.75 model=res_high_po spiceprefix=X mult=1}
T {950 Ohm gate to gate, differential loss only} 920 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 220 0 1 {name=l15 lab=gate_p}
C {lab_pin.sym} 900 280 0 1 {name=l16 lab=gate_n}
C {lab_pin.sym} 880 250 0 0 {name=l17 lab=vss}
T {Neutralization} 200 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 470 0 0 {name=C1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 440 0 1 {name=l18 lab=out_p}
C {lab_pin.sym} 300 500 0 1 {name=l19 lab=gate_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 470 0 0 {name=C2 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 440 0 1 {name=l20 lab=out_n}
C {lab_pin.sym} 600 500 0 1 {name=l21 lab=gate_p}
T {12 x 12 um gives 295 fF at tt, 0.85 of the 348 fF Cgd that an ac run
finds for one device at 0.875 V gate and 2.5 V drain. The MIM moves
about 12% with its corner and Cgd about 4% against it, so at ss the
ratio is near 1 and no corner is over-neutralized.} 640 430 0 0 0.2 0.2 {}
