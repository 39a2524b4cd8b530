* The deck of two.v written out in full: a rises through u1 and u2 to y, b is high and u2's C is tied high
* Each wire is 50 um of met1 in two segments of 25 um, each 25 * 0.125 / 0.14 = 22.3214 ohm and
* 25 * 84.743 aF = 2.11857 fF, with half a segment's capacitance at either end. y also carries 10 fF.
.param vdd=1.8
.include CASES/cells/sky130_fd_sc_hd__clkinv_8.spice
.include CASES/cells/sky130_fd_sc_hd__nand3_1.spice
.option method=gear trtol=0.15 chgtol=1e-16

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VSTART wa 0 PWL(0 0 100p 0 183.333p {vdd})
VIN0 wb 0 {vdd}

* a: port to u1/A
Ra1 wa wa_1 22.3214
Ra2 wa_1 wu1_a 22.3214
Ca0 wa 0 1.05929e-15
Ca1 wa_1 0 2.11857e-15
Ca2 wu1_a 0 1.05929e-15

* n1: u1/Y to u2/A
Rn1 wu1_y wn1_1 22.3214
Rn2 wn1_1 wu2_a 22.3214
Cn0 wu1_y 0 1.05929e-15
Cn1 wn1_1 0 2.11857e-15
Cn2 wu2_a 0 1.05929e-15

* b: port to u2/B
Rb1 wb wb_1 22.3214
Rb2 wb_1 wu2_b 22.3214
Cb0 wb 0 1.05929e-15
Cb1 wb_1 0 2.11857e-15
Cb2 wu2_b 0 1.05929e-15

* y: u2/Y to the port and its load
Ry1 wu2_y wy_1 22.3214
Ry2 wy_1 wy 22.3214
Cy0 wu2_y 0 1.05929e-15
Cy1 wy_1 0 2.11857e-15
Cy2 wy 0 1.10593e-14

Xu1 wu1_a vgnd vgnd vpwr vpwr wu1_y sky130_fd_sc_hd__clkinv_8
Xu2 wu2_a wu2_b vpwr vgnd vgnd vpwr vpwr wu2_y sky130_fd_sc_hd__nand3_1

.control
set filetype=binary
tran 1p 900p 0 1p
write state.raw v(wa) v(wu1_a) v(wu1_y) v(wu2_a) v(wu2_y) v(wy)
.endc
.end
