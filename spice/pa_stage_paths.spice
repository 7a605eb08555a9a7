* pa_stage_paths: resistance of the drawn power stage, lumped at its pins
* Estimated path budgets of the third cut (source 0.20 Ohm, drain 0.30 Ohm a side,
* gate wiring 1.0 Ohm and finger poly 2.7 Ohm a side at nominal values), until
* the metal bench of the drawn stage writes its own shares here.

* Each share is a kit resistor of its layer, so that it follows the corner and
* the temperature as the drawn metal does. Metal and li1 shares are 100 um wide
* strips of the length that gives the share; contacts and vias are the kit's
* per-cut models in parallel.

.subckt pa_stage_source stage vss
rdiffusion stage s1 mrcn m=1400
rli s1 s2 sky130_fd_pr__res_generic_l1 W=100 L=0.0813
rmcon s2 s3 mrcl1 m=930
rmetal1 s3 s4 sky130_fd_pr__res_generic_m1 W=100 L=16.13
rvia1 s4 s5 mrcvia m=900
rmetal2 s5 s6 sky130_fd_pr__res_generic_m2 W=100 L=8.06
rvia2 s6 s7 mrcvia2 m=682
rmetal3 s7 vss sky130_fd_pr__res_generic_m3 W=100 L=43.5
.ends pa_stage_source

.subckt pa_stage_drain stage pin
rdiffusion stage d1 mrcn m=1400
rli d1 d2 sky130_fd_pr__res_generic_l1 W=100 L=0.0813
rmcon d2 d3 mrcl1 m=930
rmetal1 d3 d4 sky130_fd_pr__res_generic_m1 W=100 L=32.26
rvia1 d4 d5 mrcvia m=225
rmetal2 d5 d6 sky130_fd_pr__res_generic_m2 W=100 L=24.19
rvia2 d6 d7 mrcvia2 m=341
rmetal3 d7 d8 sky130_fd_pr__res_generic_m3 W=100 L=43.48
rvia3 d8 d9 mrcvia3 m=341
rmetal4 d9 d10 sky130_fd_pr__res_generic_m4 W=100 L=21.74
rvia4 d10 d11 mrcvia4 m=76
rmetal5 d11 pin sky130_fd_pr__res_generic_m5 W=100 L=18.18
.ends pa_stage_drain

* Finger poly booked by hand: 48.2 Ohm a square times W / (3 L) for fingers
* contacted at one end, over the fingers of a side
.subckt pa_stage_gate pin stage
rmetal1 pin g1 sky130_fd_pr__res_generic_m1 W=100 L=645
rpoly_contact g1 g2 mrcp1 m=726
xfinger_poly g2 stage sky130_fd_pr__res_generic_po W=100 L=5.6
.ends pa_stage_gate
