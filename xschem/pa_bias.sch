v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 80 0 0 {name=p3 lab=iref}
C {ipin.sym} 0 120 0 0 {name=p4 lab=bias_on}
C {ipin.sym} 0 160 0 0 {name=p5 lab=bias_off}
C {ipin.sym} 0 200 0 0 {name=p6 lab=driver_on}
C {ipin.sym} 0 240 0 0 {name=p7 lab=driver_off}
C {ipin.sym} 0 280 0 0 {name=p8 lab=power_on}
C {ipin.sym} 0 320 0 0 {name=p9 lab=power_off}
C {opin.sym} 0 360 0 0 {name=p10 lab=tail_gate}
C {opin.sym} 0 400 0 0 {name=p11 lab=bias_driver}
C {opin.sym} 0 440 0 0 {name=p12 lab=bias_power}
C {opin.sym} 0 480 0 0 {name=p13 lab=vbias_power}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=M1 L=4 W=32 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference diode, 20 uA, long for matching} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 280 300 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 320 330 0 1 {name=l3 lab=reference_source}
C {lab_pin.sym} 320 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 300 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {iref cut-off at the diode source: a drain-side nfet switch has no overdrive left at ss_cold} 660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 270 0 1 {name=l5 lab=reference_source}
C {lab_pin.sym} 600 300 0 0 {name=l6 lab=bias_on}
C {lab_pin.sym} 640 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 300 0 0 {name=M3 L=4 W=32 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1:1 into the pfet diode} 980 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 270 0 1 {name=l9 lab=tail_gate}
C {lab_pin.sym} 920 300 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 960 330 0 1 {name=l11 lab=mirror_source}
C {lab_pin.sym} 960 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 300 0 0 {name=M4 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches the drop of M2} 1300 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 270 0 1 {name=l13 lab=mirror_source}
C {lab_pin.sym} 1240 300 0 0 {name=l14 lab=bias_on}
C {lab_pin.sym} 1280 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 300 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet diode, 20 uA} 1620 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1600 330 0 1 {name=l18 lab=tail_gate}
C {lab_pin.sym} 1560 300 0 0 {name=l19 lab=tail_gate}
C {lab_pin.sym} 1600 300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 560 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 530 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 590 0 1 {name=l22 lab=tail_gate}
C {lab_pin.sym} 280 560 0 0 {name=l23 lab=bias_on}
C {lab_pin.sym} 320 560 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 560 0 0 {name=M7 L=2 W=45.5 nf=7 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of the rising current, half of the class-B replica's 160 uA at tt} 660 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 640 590 0 1 {name=l26 lab=vbias_power}
C {lab_pin.sym} 600 560 0 0 {name=l27 lab=rising_gate}
C {lab_pin.sym} 640 560 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 560 0 0 {name=M8 L=2 W=33 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of the rising current into the class-AB replica, so the driver's gm holds at 125 C. Sized so the driver stays near class A at 10 dBm out at 125 C, 9.7 mA at tt within the quiescent limit} 980 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 530 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 960 590 0 1 {name=l30 lab=driver_replica}
C {lab_pin.sym} 920 560 0 0 {name=l31 lab=rising_gate}
C {lab_pin.sym} 960 560 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 560 0 0 {name=M9 L=0.5 W=120 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {class-B replica, 120 um against the pair's 1200 um, set for 5.5 mA in the pair at tt. Below 6.8 mA the pair expands at 14 dBm and offsets the driver's compression at 125 C} 1300 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 530 0 1 {name=l33 lab=vbias_power}
C {lab_pin.sym} 1240 560 0 0 {name=l34 lab=vbias_power}
C {lab_pin.sym} 1280 590 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1280 560 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 560 0 0 {name=M10 L=0.5 W=8.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {class-AB replica, width set against 4.2 mA a side at vdd and 27 C} 1620 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 530 0 1 {name=l37 lab=driver_replica}
C {lab_pin.sym} 1560 560 0 0 {name=l38 lab=driver_replica}
C {lab_pin.sym} 1600 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1600 560 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 820 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears the replica node, so every wake starts from 0 V} 340 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 790 0 1 {name=l41 lab=vbias_power}
C {lab_pin.sym} 280 820 0 0 {name=l42 lab=bias_off}
C {lab_pin.sym} 320 850 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 320 820 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 820 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 790 0 1 {name=l45 lab=driver_replica}
C {lab_pin.sym} 600 820 0 0 {name=l46 lab=bias_off}
C {lab_pin.sym} 640 850 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 640 820 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 820 0 0 {name=C1 W=45 L=45 MF=1 spiceprefix=X}
T {Reservoir, 16 pF with C2 to C4. Closing the class-B switch shares this charge
with the discharged tap network, and vbias_power must stay above the comparator's
falling trip.} 980 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 790 0 1 {name=l49 lab=vbias_power}
C {lab_pin.sym} 940 850 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 820 0 0 {name=C2 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 790 0 1 {name=l51 lab=vbias_power}
C {lab_pin.sym} 1260 850 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 820 0 0 {name=M13 L=0.5 W=20 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {class-B series switch} 1620 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 790 0 1 {name=l53 lab=vbias_power}
C {lab_pin.sym} 1560 820 0 0 {name=l54 lab=power_on}
C {lab_pin.sym} 1600 850 0 1 {name=l55 lab=bias_power}
C {lab_pin.sym} 1600 820 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1080 0 0 {name=M14 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {class-B gate-side pull-down} 340 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1050 0 1 {name=l57 lab=bias_power}
C {lab_pin.sym} 280 1080 0 0 {name=l58 lab=power_off}
C {lab_pin.sym} 320 1110 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 1080 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1080 0 0 {name=M15 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {class-AB series switch} 660 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1050 0 1 {name=l61 lab=driver_replica}
C {lab_pin.sym} 600 1080 0 0 {name=l62 lab=driver_on}
C {lab_pin.sym} 640 1110 0 1 {name=l63 lab=bias_driver}
C {lab_pin.sym} 640 1080 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 1080 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {class-AB gate-side pull-down} 980 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 1050 0 1 {name=l65 lab=bias_driver}
C {lab_pin.sym} 920 1080 0 0 {name=l66 lab=driver_off}
C {lab_pin.sym} 960 1110 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 960 1080 0 1 {name=l68 lab=vss}
T {Class-B current rising with temperature} 200 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1400 0 0 {name=M23 L=4 W=32 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second 1:1 copy of iref} 340 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1370 0 1 {name=l69 lab=feed_gate}
C {lab_pin.sym} 280 1400 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 320 1430 0 1 {name=l71 lab=feed_source}
C {lab_pin.sym} 320 1400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1400 0 0 {name=M24 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cut-off, matches M2} 660 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1370 0 1 {name=l73 lab=feed_source}
C {lab_pin.sym} 600 1400 0 0 {name=l74 lab=bias_on}
C {lab_pin.sym} 640 1430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 640 1400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 1400 0 0 {name=M25 L=4 W=16 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet diode, 20 uA} 980 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 1370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 920 1400 0 0 {name=l78 lab=feed_gate}
C {lab_pin.sym} 960 1430 0 1 {name=l79 lab=feed_gate}
C {lab_pin.sym} 960 1400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1400 0 0 {name=M17 L=4 W=16 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1:1 feed of the Widlar diode} 1300 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1240 1400 0 0 {name=l82 lab=feed_gate}
C {lab_pin.sym} 1280 1430 0 1 {name=l83 lab=widlar_ref}
C {lab_pin.sym} 1280 1400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 1400 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds the feed off in power-down} 1620 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1370 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1560 1400 0 0 {name=l86 lab=bias_on}
C {lab_pin.sym} 1600 1430 0 1 {name=l87 lab=feed_gate}
C {lab_pin.sym} 1600 1400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1660 0 0 {name=M18 L=1 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak inversion at the 12 uA that R1A and R1B leave of the feed (tt)} 340 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1630 0 1 {name=l89 lab=widlar_ref}
C {lab_pin.sym} 280 1660 0 0 {name=l90 lab=widlar_ref}
C {lab_pin.sym} 320 1690 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 320 1660 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 1660 0 0 {name=R1A L=18 model=res_high_po_0p69 spiceprefix=X mult=1}
T {Gate tap 8.7% below widlar_ref. A fixed share of a Vgs that falls with T, against an nVt
that rises, makes M19's current rise steeply with T, and a ratio of two resistors
does not follow their corner. R1A and R1B take 8 of the feed's 20 uA at tt.} 660 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1630 0 1 {name=l93 lab=widlar_ref}
C {lab_pin.sym} 620 1690 0 1 {name=l94 lab=widlar_tap}
C {lab_pin.sym} 600 1660 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 1660 0 0 {name=M19 L=1 W=280 nf=28 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Widlar output, 7:1, gate at the tap, 14 uA at tt} 980 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 1630 0 1 {name=l96 lab=rising_gate}
C {lab_pin.sym} 920 1660 0 0 {name=l97 lab=widlar_tap}
C {lab_pin.sym} 960 1690 0 1 {name=l98 lab=widlar_degen}
C {lab_pin.sym} 960 1660 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 1660 0 0 {name=R2 L=4.3 model=res_high_po_1p41 spiceprefix=X mult=1}
T {Light degeneration, about half of nVt at tt. Low resistors raise the output
here and lower the diode current above, and the two cancel.} 1300 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1630 0 1 {name=l100 lab=widlar_degen}
C {lab_pin.sym} 1260 1690 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1240 1660 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1580 1660 0 0 {name=R1B L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 1630 0 1 {name=l103 lab=widlar_tap}
C {lab_pin.sym} 1580 1690 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1560 1660 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1920 0 0 {name=M21 L=2 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet diode of the rising current} 340 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1890 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 280 1920 0 0 {name=l108 lab=rising_gate}
C {lab_pin.sym} 320 1950 0 1 {name=l109 lab=rising_gate}
C {lab_pin.sym} 320 1920 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1920 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds M7 off in power-down} 660 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1890 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 600 1920 0 0 {name=l112 lab=bias_on}
C {lab_pin.sym} 640 1950 0 1 {name=l113 lab=rising_gate}
C {lab_pin.sym} 640 1920 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1920 0 0 {name=C3 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 1890 0 1 {name=l115 lab=vbias_power}
C {lab_pin.sym} 940 1950 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1920 0 0 {name=C4 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 1 {name=l117 lab=vbias_power}
C {lab_pin.sym} 1260 1950 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2300 0 0 {name=M27 L=1 W=16.25 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4:1 copy of iref, the fixed half of the class-B replica. The pair's current
then rises with T more slowly than the driver's, so the stage still expands at
14 dBm at 125 C and offsets the driver's compression.} 340 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2270 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 320 2330 0 1 {name=l120 lab=vbias_power}
C {lab_pin.sym} 280 2300 0 0 {name=l121 lab=tail_gate}
C {lab_pin.sym} 320 2300 0 1 {name=l122 lab=vdd}
