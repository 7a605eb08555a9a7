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
C {sky130_fd_pr/res_high_po_5p73.sym} 220 250 0 0 {name=R1 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 220 0 1 {name=l30 lab=in_p}
C {lab_pin.sym} 220 280 0 1 {name=l31 lab=gate_p}
C {lab_pin.sym} 200 250 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 270 250 0 0 {name=R2 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 270 220 0 1 {name=l33 lab=in_p}
C {lab_pin.sym} 270 280 0 1 {name=l34 lab=gate_p}
C {lab_pin.sym} 250 250 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 250 0 0 {name=R3 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 220 0 1 {name=l36 lab=in_p}
C {lab_pin.sym} 320 280 0 1 {name=l37 lab=gate_p}
C {lab_pin.sym} 300 250 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 370 250 0 0 {name=R4 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 370 220 0 1 {name=l39 lab=in_p}
C {lab_pin.sym} 370 280 0 1 {name=l40 lab=gate_p}
C {lab_pin.sym} 350 250 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 250 0 0 {name=R5 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 220 0 1 {name=l42 lab=in_p}
C {lab_pin.sym} 420 280 0 1 {name=l43 lab=gate_p}
C {lab_pin.sym} 400 250 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 470 250 0 0 {name=R6 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 470 220 0 1 {name=l45 lab=in_p}
C {lab_pin.sym} 470 280 0 1 {name=l46 lab=gate_p}
C {lab_pin.sym} 450 250 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 250 0 0 {name=R7 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 220 0 1 {name=l48 lab=in_p}
C {lab_pin.sym} 520 280 0 1 {name=l49 lab=gate_p}
C {lab_pin.sym} 500 250 0 0 {name=l50 lab=vss}
T {Seven 5.73 um segments in parallel, 14.6 Ohm at tt, damp the under-neutralized corner} 200 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 250 0 0 {name=R8 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 220 0 1 {name=l51 lab=in_n}
C {lab_pin.sym} 620 280 0 1 {name=l52 lab=gate_n}
C {lab_pin.sym} 600 250 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 250 0 0 {name=R9 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 670 220 0 1 {name=l54 lab=in_n}
C {lab_pin.sym} 670 280 0 1 {name=l55 lab=gate_n}
C {lab_pin.sym} 650 250 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 250 0 0 {name=R10 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 720 220 0 1 {name=l57 lab=in_n}
C {lab_pin.sym} 720 280 0 1 {name=l58 lab=gate_n}
C {lab_pin.sym} 700 250 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 770 250 0 0 {name=R11 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 770 220 0 1 {name=l60 lab=in_n}
C {lab_pin.sym} 770 280 0 1 {name=l61 lab=gate_n}
C {lab_pin.sym} 750 250 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 250 0 0 {name=R12 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 820 220 0 1 {name=l63 lab=in_n}
C {lab_pin.sym} 820 280 0 1 {name=l64 lab=gate_n}
C {lab_pin.sym} 800 250 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 870 250 0 0 {name=R13 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 870 220 0 1 {name=l66 lab=in_n}
C {lab_pin.sym} 870 280 0 1 {name=l67 lab=gate_n}
C {lab_pin.sym} 850 250 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 250 0 0 {name=R14 L='gate_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 920 220 0 1 {name=l69 lab=in_n}
C {lab_pin.sym} 920 280 0 1 {name=l70 lab=gate_n}
C {lab_pin.sym} 900 250 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1020 250 0 0 {name=R15 L=2.75 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 220 0 1 {name=l72 lab=gate_p}
C {lab_pin.sym} 1020 280 0 1 {name=l73 lab=gate_n}
C {lab_pin.sym} 1000 250 0 0 {name=l74 lab=vss}
T {932 Ohm gate to gate, differential loss only} 1040 240 0 0 0.2 0.2 {}
C {code_shown.sym} 620 300 0 0 {name=s1 only_toplevel=false value=".param gate_res_length=0.6"}
T {Segment length, the same variable as in layout/pa_power_stage.tcl} 620 340 0 0 0.2 0.2 {}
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
