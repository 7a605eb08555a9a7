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
T {Class-B pair, 2.75 mA a side at the gate bias at tt} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M1 L=0.5 W=1200 nf=120 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1200 um in 10 um fingers} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=0.5 W=1200 nf=120 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M1} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {Gate to gate} 1200 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1220 250 0 0 {name=R19 L=1.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 220 0 1 {name=l154 lab=in_p}
C {lab_pin.sym} 1220 280 0 1 {name=l155 lab=in_n}
C {lab_pin.sym} 1200 250 0 0 {name=l156 lab=vss}
T {About 270 Ohm gate to gate. With no drawn series gate resistor, the gate wiring and finger poly (about 5 Ohm a side) leave the in-band dip of mu undamped, and this resistor takes it at less drive than series resistance would} 1240 240 0 0 0.2 0.2 {}
C {code_shown.sym} 720 300 0 0 {name=s1 only_toplevel=false value=".param series_res_length=0.6 drain_res_length=7.5"}
T {Segment sizes, the same variables as in layout/pa_power_stage.tcl} 720 340 0 0 0.2 0.2 {}
T {Neutralization} 200 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 570 0 0 {name=C1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 540 0 1 {name=l18 lab=cap_top_p}
C {lab_pin.sym} 300 600 0 1 {name=l19 lab=in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 570 0 0 {name=C2 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 540 0 1 {name=l20 lab=cap_top_n}
C {lab_pin.sym} 600 600 0 1 {name=l21 lab=in_p}
T {12.3 x 12.3 um, the neutralization_side of the layout script, chosen with the
resistance of the drawn stage counted. Each capacitor meets its drain through a series resistor.} 640 530 0 0 0.2 0.2 {}
T {Series resistors} 200 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 750 0 0 {name=R201 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 720 0 1 {name=l201a lab=out_p}
C {lab_pin.sym} 220 780 0 1 {name=l201b lab=cap_top_p}
C {lab_pin.sym} 200 750 0 0 {name=l201c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 270 750 0 0 {name=R202 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 270 720 0 1 {name=l202a lab=out_p}
C {lab_pin.sym} 270 780 0 1 {name=l202b lab=cap_top_p}
C {lab_pin.sym} 250 750 0 0 {name=l202c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 750 0 0 {name=R203 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 720 0 1 {name=l203a lab=out_p}
C {lab_pin.sym} 320 780 0 1 {name=l203b lab=cap_top_p}
C {lab_pin.sym} 300 750 0 0 {name=l203c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 370 750 0 0 {name=R204 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 370 720 0 1 {name=l204a lab=out_p}
C {lab_pin.sym} 370 780 0 1 {name=l204b lab=cap_top_p}
C {lab_pin.sym} 350 750 0 0 {name=l204c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 750 0 0 {name=R205 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 720 0 1 {name=l205a lab=out_p}
C {lab_pin.sym} 420 780 0 1 {name=l205b lab=cap_top_p}
C {lab_pin.sym} 400 750 0 0 {name=l205c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 470 750 0 0 {name=R206 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 470 720 0 1 {name=l206a lab=out_p}
C {lab_pin.sym} 470 780 0 1 {name=l206b lab=cap_top_p}
C {lab_pin.sym} 450 750 0 0 {name=l206c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 750 0 0 {name=R207 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 720 0 1 {name=l207a lab=out_p}
C {lab_pin.sym} 520 780 0 1 {name=l207b lab=cap_top_p}
C {lab_pin.sym} 500 750 0 0 {name=l207c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 570 750 0 0 {name=R208 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 570 720 0 1 {name=l208a lab=out_p}
C {lab_pin.sym} 570 780 0 1 {name=l208b lab=cap_top_p}
C {lab_pin.sym} 550 750 0 0 {name=l208c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 750 0 0 {name=R209 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 720 0 1 {name=l209a lab=out_p}
C {lab_pin.sym} 620 780 0 1 {name=l209b lab=cap_top_p}
C {lab_pin.sym} 600 750 0 0 {name=l209c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 750 0 0 {name=R210 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 670 720 0 1 {name=l210a lab=out_p}
C {lab_pin.sym} 670 780 0 1 {name=l210b lab=cap_top_p}
C {lab_pin.sym} 650 750 0 0 {name=l210c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 750 0 0 {name=R211 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 720 720 0 1 {name=l211a lab=out_p}
C {lab_pin.sym} 720 780 0 1 {name=l211b lab=cap_top_p}
C {lab_pin.sym} 700 750 0 0 {name=l211c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 770 750 0 0 {name=R212 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 770 720 0 1 {name=l212a lab=out_p}
C {lab_pin.sym} 770 780 0 1 {name=l212b lab=cap_top_p}
C {lab_pin.sym} 750 750 0 0 {name=l212c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 750 0 0 {name=R213 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 820 720 0 1 {name=l213a lab=out_p}
C {lab_pin.sym} 820 780 0 1 {name=l213b lab=cap_top_p}
C {lab_pin.sym} 800 750 0 0 {name=l213c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 870 750 0 0 {name=R214 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 870 720 0 1 {name=l214a lab=out_p}
C {lab_pin.sym} 870 780 0 1 {name=l214b lab=cap_top_p}
C {lab_pin.sym} 850 750 0 0 {name=l214c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 750 0 0 {name=R215 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 920 720 0 1 {name=l215a lab=out_p}
C {lab_pin.sym} 920 780 0 1 {name=l215b lab=cap_top_p}
C {lab_pin.sym} 900 750 0 0 {name=l215c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 850 0 0 {name=R216 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 880 0 1 {name=l216a lab=out_p}
C {lab_pin.sym} 220 820 0 1 {name=l216b lab=cap_top_p}
C {lab_pin.sym} 200 850 0 0 {name=l216c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 270 850 0 0 {name=R217 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 270 880 0 1 {name=l217a lab=out_p}
C {lab_pin.sym} 270 820 0 1 {name=l217b lab=cap_top_p}
C {lab_pin.sym} 250 850 0 0 {name=l217c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 850 0 0 {name=R218 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 880 0 1 {name=l218a lab=out_p}
C {lab_pin.sym} 320 820 0 1 {name=l218b lab=cap_top_p}
C {lab_pin.sym} 300 850 0 0 {name=l218c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 370 850 0 0 {name=R219 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 370 880 0 1 {name=l219a lab=out_p}
C {lab_pin.sym} 370 820 0 1 {name=l219b lab=cap_top_p}
C {lab_pin.sym} 350 850 0 0 {name=l219c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 850 0 0 {name=R220 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 880 0 1 {name=l220a lab=out_p}
C {lab_pin.sym} 420 820 0 1 {name=l220b lab=cap_top_p}
C {lab_pin.sym} 400 850 0 0 {name=l220c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 470 850 0 0 {name=R221 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 470 880 0 1 {name=l221a lab=out_p}
C {lab_pin.sym} 470 820 0 1 {name=l221b lab=cap_top_p}
C {lab_pin.sym} 450 850 0 0 {name=l221c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 850 0 0 {name=R222 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 880 0 1 {name=l222a lab=out_p}
C {lab_pin.sym} 520 820 0 1 {name=l222b lab=cap_top_p}
C {lab_pin.sym} 500 850 0 0 {name=l222c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 570 850 0 0 {name=R223 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 570 880 0 1 {name=l223a lab=out_p}
C {lab_pin.sym} 570 820 0 1 {name=l223b lab=cap_top_p}
C {lab_pin.sym} 550 850 0 0 {name=l223c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 850 0 0 {name=R224 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 880 0 1 {name=l224a lab=out_p}
C {lab_pin.sym} 620 820 0 1 {name=l224b lab=cap_top_p}
C {lab_pin.sym} 600 850 0 0 {name=l224c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 850 0 0 {name=R225 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 670 880 0 1 {name=l225a lab=out_p}
C {lab_pin.sym} 670 820 0 1 {name=l225b lab=cap_top_p}
C {lab_pin.sym} 650 850 0 0 {name=l225c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 850 0 0 {name=R226 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 720 880 0 1 {name=l226a lab=out_p}
C {lab_pin.sym} 720 820 0 1 {name=l226b lab=cap_top_p}
C {lab_pin.sym} 700 850 0 0 {name=l226c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 770 850 0 0 {name=R227 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 770 880 0 1 {name=l227a lab=out_p}
C {lab_pin.sym} 770 820 0 1 {name=l227b lab=cap_top_p}
C {lab_pin.sym} 750 850 0 0 {name=l227c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 850 0 0 {name=R228 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 820 880 0 1 {name=l228a lab=out_p}
C {lab_pin.sym} 820 820 0 1 {name=l228b lab=cap_top_p}
C {lab_pin.sym} 800 850 0 0 {name=l228c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 870 850 0 0 {name=R229 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 870 880 0 1 {name=l229a lab=out_p}
C {lab_pin.sym} 870 820 0 1 {name=l229b lab=cap_top_p}
C {lab_pin.sym} 850 850 0 0 {name=l229c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 850 0 0 {name=R230 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 920 880 0 1 {name=l230a lab=out_p}
C {lab_pin.sym} 920 820 0 1 {name=l230b lab=cap_top_p}
C {lab_pin.sym} 900 850 0 0 {name=l230c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 950 0 0 {name=R231 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 920 0 1 {name=l231a lab=out_n}
C {lab_pin.sym} 220 980 0 1 {name=l231b lab=cap_top_n}
C {lab_pin.sym} 200 950 0 0 {name=l231c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 270 950 0 0 {name=R232 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 270 920 0 1 {name=l232a lab=out_n}
C {lab_pin.sym} 270 980 0 1 {name=l232b lab=cap_top_n}
C {lab_pin.sym} 250 950 0 0 {name=l232c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 950 0 0 {name=R233 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 920 0 1 {name=l233a lab=out_n}
C {lab_pin.sym} 320 980 0 1 {name=l233b lab=cap_top_n}
C {lab_pin.sym} 300 950 0 0 {name=l233c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 370 950 0 0 {name=R234 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 370 920 0 1 {name=l234a lab=out_n}
C {lab_pin.sym} 370 980 0 1 {name=l234b lab=cap_top_n}
C {lab_pin.sym} 350 950 0 0 {name=l234c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 950 0 0 {name=R235 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 920 0 1 {name=l235a lab=out_n}
C {lab_pin.sym} 420 980 0 1 {name=l235b lab=cap_top_n}
C {lab_pin.sym} 400 950 0 0 {name=l235c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 470 950 0 0 {name=R236 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 470 920 0 1 {name=l236a lab=out_n}
C {lab_pin.sym} 470 980 0 1 {name=l236b lab=cap_top_n}
C {lab_pin.sym} 450 950 0 0 {name=l236c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 950 0 0 {name=R237 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 920 0 1 {name=l237a lab=out_n}
C {lab_pin.sym} 520 980 0 1 {name=l237b lab=cap_top_n}
C {lab_pin.sym} 500 950 0 0 {name=l237c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 570 950 0 0 {name=R238 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 570 920 0 1 {name=l238a lab=out_n}
C {lab_pin.sym} 570 980 0 1 {name=l238b lab=cap_top_n}
C {lab_pin.sym} 550 950 0 0 {name=l238c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 950 0 0 {name=R239 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 920 0 1 {name=l239a lab=out_n}
C {lab_pin.sym} 620 980 0 1 {name=l239b lab=cap_top_n}
C {lab_pin.sym} 600 950 0 0 {name=l239c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 950 0 0 {name=R240 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 670 920 0 1 {name=l240a lab=out_n}
C {lab_pin.sym} 670 980 0 1 {name=l240b lab=cap_top_n}
C {lab_pin.sym} 650 950 0 0 {name=l240c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 950 0 0 {name=R241 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 720 920 0 1 {name=l241a lab=out_n}
C {lab_pin.sym} 720 980 0 1 {name=l241b lab=cap_top_n}
C {lab_pin.sym} 700 950 0 0 {name=l241c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 770 950 0 0 {name=R242 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 770 920 0 1 {name=l242a lab=out_n}
C {lab_pin.sym} 770 980 0 1 {name=l242b lab=cap_top_n}
C {lab_pin.sym} 750 950 0 0 {name=l242c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 950 0 0 {name=R243 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 820 920 0 1 {name=l243a lab=out_n}
C {lab_pin.sym} 820 980 0 1 {name=l243b lab=cap_top_n}
C {lab_pin.sym} 800 950 0 0 {name=l243c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 870 950 0 0 {name=R244 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 870 920 0 1 {name=l244a lab=out_n}
C {lab_pin.sym} 870 980 0 1 {name=l244b lab=cap_top_n}
C {lab_pin.sym} 850 950 0 0 {name=l244c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 950 0 0 {name=R245 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 920 920 0 1 {name=l245a lab=out_n}
C {lab_pin.sym} 920 980 0 1 {name=l245b lab=cap_top_n}
C {lab_pin.sym} 900 950 0 0 {name=l245c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 1050 0 0 {name=R246 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 1080 0 1 {name=l246a lab=out_n}
C {lab_pin.sym} 220 1020 0 1 {name=l246b lab=cap_top_n}
C {lab_pin.sym} 200 1050 0 0 {name=l246c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 270 1050 0 0 {name=R247 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 270 1080 0 1 {name=l247a lab=out_n}
C {lab_pin.sym} 270 1020 0 1 {name=l247b lab=cap_top_n}
C {lab_pin.sym} 250 1050 0 0 {name=l247c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 1050 0 0 {name=R248 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 1080 0 1 {name=l248a lab=out_n}
C {lab_pin.sym} 320 1020 0 1 {name=l248b lab=cap_top_n}
C {lab_pin.sym} 300 1050 0 0 {name=l248c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 370 1050 0 0 {name=R249 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 370 1080 0 1 {name=l249a lab=out_n}
C {lab_pin.sym} 370 1020 0 1 {name=l249b lab=cap_top_n}
C {lab_pin.sym} 350 1050 0 0 {name=l249c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 1050 0 0 {name=R250 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1080 0 1 {name=l250a lab=out_n}
C {lab_pin.sym} 420 1020 0 1 {name=l250b lab=cap_top_n}
C {lab_pin.sym} 400 1050 0 0 {name=l250c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 470 1050 0 0 {name=R251 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 470 1080 0 1 {name=l251a lab=out_n}
C {lab_pin.sym} 470 1020 0 1 {name=l251b lab=cap_top_n}
C {lab_pin.sym} 450 1050 0 0 {name=l251c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1050 0 0 {name=R252 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1080 0 1 {name=l252a lab=out_n}
C {lab_pin.sym} 520 1020 0 1 {name=l252b lab=cap_top_n}
C {lab_pin.sym} 500 1050 0 0 {name=l252c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 570 1050 0 0 {name=R253 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 570 1080 0 1 {name=l253a lab=out_n}
C {lab_pin.sym} 570 1020 0 1 {name=l253b lab=cap_top_n}
C {lab_pin.sym} 550 1050 0 0 {name=l253c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 1050 0 0 {name=R254 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 1080 0 1 {name=l254a lab=out_n}
C {lab_pin.sym} 620 1020 0 1 {name=l254b lab=cap_top_n}
C {lab_pin.sym} 600 1050 0 0 {name=l254c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 1050 0 0 {name=R255 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 670 1080 0 1 {name=l255a lab=out_n}
C {lab_pin.sym} 670 1020 0 1 {name=l255b lab=cap_top_n}
C {lab_pin.sym} 650 1050 0 0 {name=l255c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1050 0 0 {name=R256 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1080 0 1 {name=l256a lab=out_n}
C {lab_pin.sym} 720 1020 0 1 {name=l256b lab=cap_top_n}
C {lab_pin.sym} 700 1050 0 0 {name=l256c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 770 1050 0 0 {name=R257 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 770 1080 0 1 {name=l257a lab=out_n}
C {lab_pin.sym} 770 1020 0 1 {name=l257b lab=cap_top_n}
C {lab_pin.sym} 750 1050 0 0 {name=l257c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 1050 0 0 {name=R258 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1080 0 1 {name=l258a lab=out_n}
C {lab_pin.sym} 820 1020 0 1 {name=l258b lab=cap_top_n}
C {lab_pin.sym} 800 1050 0 0 {name=l258c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 870 1050 0 0 {name=R259 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 870 1080 0 1 {name=l259a lab=out_n}
C {lab_pin.sym} 870 1020 0 1 {name=l259b lab=cap_top_n}
C {lab_pin.sym} 850 1050 0 0 {name=l259c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 1050 0 0 {name=R260 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1080 0 1 {name=l260a lab=out_n}
C {lab_pin.sym} 920 1020 0 1 {name=l260b lab=cap_top_n}
C {lab_pin.sym} 900 1050 0 0 {name=l260c lab=vss}
T {Thirty 5.73 um segments in parallel a side, in two rows of fifteen drawn head to head, about 3.6 Ohm at tt} 200 1150 0 0 0.2 0.2 {}
T {Drain resistor} 1100 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 750 0 0 {name=R46 L='drain_res_length' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 720 0 1 {name=l235 lab=out_p}
C {lab_pin.sym} 1120 780 0 1 {name=l236 lab=out_n}
C {lab_pin.sym} 1100 750 0 0 {name=l237 lab=vss}
T {About 2.0 kOhm between the drains. It damps the differential drain port
that sets mu at ff_cold and carries only differential current (2 mA peak)} 1160 740 0 0 0.2 0.2 {}
