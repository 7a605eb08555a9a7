v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vdd_logic}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vss}
C {ipin.sym} 0 120 0 0 {name=p4 lab=tail_gate}
C {ipin.sym} 0 160 0 0 {name=p5 lab=bias_off}
C {ipin.sym} 0 200 0 0 {name=p6 lab=vbias_power}
C {ipin.sym} 0 240 0 0 {name=p7 lab=vthreshold}
C {opin.sym} 0 280 0 0 {name=p8 lab=bias_ready}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=M1 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 10 uA from the bias mirror} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l2 lab=common}
C {lab_pin.sym} 280 300 0 0 {name=l3 lab=tail_gate}
C {lab_pin.sym} 320 300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 300 0 0 {name=M2 L=1 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet pair with its own well, for headroom at 0.45 V in at ss_cold} 660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 270 0 1 {name=l5 lab=common}
C {lab_pin.sym} 640 330 0 1 {name=l6 lab=side_a}
C {lab_pin.sym} 600 300 0 0 {name=l7 lab=vbias_power}
C {lab_pin.sym} 640 300 0 1 {name=l8 lab=common}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 300 0 0 {name=M3 L=1 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 270 0 1 {name=l9 lab=common}
C {lab_pin.sym} 960 330 0 1 {name=l10 lab=side_b}
C {lab_pin.sym} 920 300 0 0 {name=l11 lab=vthreshold}
C {lab_pin.sym} 960 300 0 1 {name=l12 lab=common}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 300 0 0 {name=M4 L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode loads} 1300 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 270 0 1 {name=l13 lab=side_a}
C {lab_pin.sym} 1240 300 0 0 {name=l14 lab=side_a}
C {lab_pin.sym} 1280 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 300 0 0 {name=M5 L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1600 270 0 1 {name=l17 lab=side_b}
C {lab_pin.sym} 1560 300 0 0 {name=l18 lab=side_b}
C {lab_pin.sym} 1600 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1600 300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 560 0 0 {name=M6 L=1 W=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled pair at 1.25 times the diodes: about 30 mV of hysteresis} 340 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 530 0 1 {name=l21 lab=side_a}
C {lab_pin.sym} 280 560 0 0 {name=l22 lab=side_b}
C {lab_pin.sym} 320 590 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 560 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 560 0 0 {name=M7 L=1 W=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 530 0 1 {name=l25 lab=side_b}
C {lab_pin.sym} 600 560 0 0 {name=l26 lab=side_a}
C {lab_pin.sym} 640 590 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 640 560 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 560 0 0 {name=M8 L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output stage} 980 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 530 0 1 {name=l29 lab=mirror}
C {lab_pin.sym} 920 560 0 0 {name=l30 lab=side_b}
C {lab_pin.sym} 960 590 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 960 560 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 560 0 0 {name=M9 L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 530 0 1 {name=l33 lab=decision}
C {lab_pin.sym} 1240 560 0 0 {name=l34 lab=side_a}
C {lab_pin.sym} 1280 590 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1280 560 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 560 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1600 530 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1600 590 0 1 {name=l38 lab=mirror}
C {lab_pin.sym} 1560 560 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 1600 560 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 820 0 0 {name=M11 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 790 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 320 850 0 1 {name=l42 lab=decision}
C {lab_pin.sym} 280 820 0 0 {name=l43 lab=mirror}
C {lab_pin.sym} 320 820 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 820 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds not-ready while the bias is off, since the stage above floats then} 660 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 790 0 1 {name=l45 lab=decision}
C {lab_pin.sym} 600 820 0 0 {name=l46 lab=bias_off}
C {lab_pin.sym} 640 850 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 640 820 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 820 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 790 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 960 850 0 1 {name=l50 lab=decision_b}
C {lab_pin.sym} 920 820 0 0 {name=l51 lab=decision}
C {lab_pin.sym} 960 820 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 820 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 790 0 1 {name=l53 lab=decision_b}
C {lab_pin.sym} 1240 820 0 0 {name=l54 lab=decision}
C {lab_pin.sym} 1280 850 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1280 820 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 820 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter on vdd_logic} 1620 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 790 0 1 {name=l57 lab=vdd_logic}
C {lab_pin.sym} 1600 850 0 1 {name=l58 lab=bias_ready}
C {lab_pin.sym} 1560 820 0 0 {name=l59 lab=decision_b}
C {lab_pin.sym} 1600 820 0 1 {name=l60 lab=vdd_logic}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1080 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1050 0 1 {name=l61 lab=bias_ready}
C {lab_pin.sym} 280 1080 0 0 {name=l62 lab=decision_b}
C {lab_pin.sym} 320 1110 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 1080 0 1 {name=l64 lab=vss}
