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
C {sky130_fd_pr/res_generic_po.sym} 250 250 0 0 {name=R1 W='gate_res_width' L='gate_res_length' model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 220 0 1 {name=l100 lab=in_p}
C {lab_pin.sym} 250 280 0 1 {name=l101 lab=gate_p}
C {sky130_fd_pr/res_generic_po.sym} 450 250 0 0 {name=R2 W='gate_res_width' L='gate_res_length' model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 220 0 1 {name=l103 lab=in_n}
C {lab_pin.sym} 450 280 0 1 {name=l104 lab=gate_n}
T {One wide, short 48 Ohm/sq poly device a side, 3.0 Ohm. The finger poly
(2.7 Ohm) and the gate wiring make up the rest of the series resistance,
and one device adds far less capacitance than 5.73 um segments in parallel} 200 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 250 0 0 {name=R19 L=0.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 220 0 1 {name=l154 lab=gate_p}
C {lab_pin.sym} 1220 280 0 1 {name=l155 lab=gate_n}
C {lab_pin.sym} 1200 250 0 0 {name=l156 lab=vss}
T {About 420 Ohm gate to gate. It damps the in-band dip of mu at less drive than larger series gate resistors cost} 1240 240 0 0 0.2 0.2 {}
C {code_shown.sym} 720 300 0 0 {name=s1 only_toplevel=false value=".param gate_res_width=26.5 gate_res_length=1.65 series_res_length=0.6 drain_res_length=7.5"}
T {Segment lengths, the same variables as in layout/pa_power_stage.tcl} 720 340 0 0 0.2 0.2 {}
T {Neutralization} 200 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 470 0 0 {name=C1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 440 0 1 {name=l18 lab=cap_top_p}
C {lab_pin.sym} 300 500 0 1 {name=l19 lab=gate_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 470 0 0 {name=C2 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 440 0 1 {name=l20 lab=cap_top_n}
C {lab_pin.sym} 600 500 0 1 {name=l21 lab=gate_p}
T {12 x 12 um, the neutralization_side of the layout script, chosen on the
extracted stage where the worst mu_dm of ss_cold, ss_hot, ff_cold and ss_cold
at 2.75 V is largest. Each capacitor meets its drain through a series resistor.} 640 430 0 0 0.2 0.2 {}
T {Series resistors} 200 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 650 0 0 {name=R20 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 620 0 1 {name=l157 lab=out_p}
C {lab_pin.sym} 220 680 0 1 {name=l158 lab=cap_top_p}
C {lab_pin.sym} 200 650 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 270 650 0 0 {name=R21 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 270 620 0 1 {name=l160 lab=out_p}
C {lab_pin.sym} 270 680 0 1 {name=l161 lab=cap_top_p}
C {lab_pin.sym} 250 650 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 650 0 0 {name=R22 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 620 0 1 {name=l163 lab=out_p}
C {lab_pin.sym} 320 680 0 1 {name=l164 lab=cap_top_p}
C {lab_pin.sym} 300 650 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 370 650 0 0 {name=R23 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 370 620 0 1 {name=l166 lab=out_p}
C {lab_pin.sym} 370 680 0 1 {name=l167 lab=cap_top_p}
C {lab_pin.sym} 350 650 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 650 0 0 {name=R24 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 620 0 1 {name=l169 lab=out_p}
C {lab_pin.sym} 420 680 0 1 {name=l170 lab=cap_top_p}
C {lab_pin.sym} 400 650 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 470 650 0 0 {name=R25 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 470 620 0 1 {name=l172 lab=out_p}
C {lab_pin.sym} 470 680 0 1 {name=l173 lab=cap_top_p}
C {lab_pin.sym} 450 650 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 650 0 0 {name=R26 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 620 0 1 {name=l175 lab=out_p}
C {lab_pin.sym} 520 680 0 1 {name=l176 lab=cap_top_p}
C {lab_pin.sym} 500 650 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 570 650 0 0 {name=R27 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 570 620 0 1 {name=l178 lab=out_p}
C {lab_pin.sym} 570 680 0 1 {name=l179 lab=cap_top_p}
C {lab_pin.sym} 550 650 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 650 0 0 {name=R28 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 620 0 1 {name=l181 lab=out_p}
C {lab_pin.sym} 620 680 0 1 {name=l182 lab=cap_top_p}
C {lab_pin.sym} 600 650 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 650 0 0 {name=R29 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 670 620 0 1 {name=l184 lab=out_p}
C {lab_pin.sym} 670 680 0 1 {name=l185 lab=cap_top_p}
C {lab_pin.sym} 650 650 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 650 0 0 {name=R30 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 720 620 0 1 {name=l187 lab=out_p}
C {lab_pin.sym} 720 680 0 1 {name=l188 lab=cap_top_p}
C {lab_pin.sym} 700 650 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 770 650 0 0 {name=R31 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 770 620 0 1 {name=l190 lab=out_p}
C {lab_pin.sym} 770 680 0 1 {name=l191 lab=cap_top_p}
C {lab_pin.sym} 750 650 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 650 0 0 {name=R32 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 820 620 0 1 {name=l193 lab=out_p}
C {lab_pin.sym} 820 680 0 1 {name=l194 lab=cap_top_p}
C {lab_pin.sym} 800 650 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 750 0 0 {name=R33 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 720 0 1 {name=l196 lab=out_n}
C {lab_pin.sym} 220 780 0 1 {name=l197 lab=cap_top_n}
C {lab_pin.sym} 200 750 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 270 750 0 0 {name=R34 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 270 720 0 1 {name=l199 lab=out_n}
C {lab_pin.sym} 270 780 0 1 {name=l200 lab=cap_top_n}
C {lab_pin.sym} 250 750 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 750 0 0 {name=R35 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 720 0 1 {name=l202 lab=out_n}
C {lab_pin.sym} 320 780 0 1 {name=l203 lab=cap_top_n}
C {lab_pin.sym} 300 750 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 370 750 0 0 {name=R36 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 370 720 0 1 {name=l205 lab=out_n}
C {lab_pin.sym} 370 780 0 1 {name=l206 lab=cap_top_n}
C {lab_pin.sym} 350 750 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 750 0 0 {name=R37 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 720 0 1 {name=l208 lab=out_n}
C {lab_pin.sym} 420 780 0 1 {name=l209 lab=cap_top_n}
C {lab_pin.sym} 400 750 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 470 750 0 0 {name=R38 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 470 720 0 1 {name=l211 lab=out_n}
C {lab_pin.sym} 470 780 0 1 {name=l212 lab=cap_top_n}
C {lab_pin.sym} 450 750 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 750 0 0 {name=R39 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 720 0 1 {name=l214 lab=out_n}
C {lab_pin.sym} 520 780 0 1 {name=l215 lab=cap_top_n}
C {lab_pin.sym} 500 750 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 570 750 0 0 {name=R40 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 570 720 0 1 {name=l217 lab=out_n}
C {lab_pin.sym} 570 780 0 1 {name=l218 lab=cap_top_n}
C {lab_pin.sym} 550 750 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 750 0 0 {name=R41 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 720 0 1 {name=l220 lab=out_n}
C {lab_pin.sym} 620 780 0 1 {name=l221 lab=cap_top_n}
C {lab_pin.sym} 600 750 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 750 0 0 {name=R42 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 670 720 0 1 {name=l223 lab=out_n}
C {lab_pin.sym} 670 780 0 1 {name=l224 lab=cap_top_n}
C {lab_pin.sym} 650 750 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 750 0 0 {name=R43 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 720 720 0 1 {name=l226 lab=out_n}
C {lab_pin.sym} 720 780 0 1 {name=l227 lab=cap_top_n}
C {lab_pin.sym} 700 750 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 770 750 0 0 {name=R44 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 770 720 0 1 {name=l229 lab=out_n}
C {lab_pin.sym} 770 780 0 1 {name=l230 lab=cap_top_n}
C {lab_pin.sym} 750 750 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 750 0 0 {name=R45 L='series_res_length' model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 820 720 0 1 {name=l232 lab=out_n}
C {lab_pin.sym} 820 780 0 1 {name=l233 lab=cap_top_n}
C {lab_pin.sym} 800 750 0 0 {name=l234 lab=vss}
T {Thirteen 5.73 um segments in parallel a side, 8.2 Ohm at tt, lift the differential mu near 20 GHz} 200 800 0 0 0.2 0.2 {}
T {Drain resistor} 900 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 650 0 0 {name=R46 L='drain_res_length' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 620 0 1 {name=l235 lab=out_p}
C {lab_pin.sym} 920 680 0 1 {name=l236 lab=out_n}
C {lab_pin.sym} 900 650 0 0 {name=l237 lab=vss}
T {About 2.0 kOhm between the drains. It damps the differential drain port
that sets mu at ff_cold and carries only differential current (2 mA peak)} 960 640 0 0 0.2 0.2 {}
