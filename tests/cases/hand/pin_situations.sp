* second simulation: clkinv_8 A behind nand2_1, behind clkinv_8 and behind clkinv_8 with seven more copies,
* and each driver alone into the fall and into the rise capacitance under test
{header}
.include {netlist}
.include {driver}
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16
VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0
VIN in 0 PWL(0 0 100p 0 {ramp} {{vdd}} 2.1n {{vdd}} {ramp2} 0)

* the three pairs, each timed copy on its own load
XD1 in vpwr vgnd vgnd vpwr vpwr p1 sky130_fd_sc_hd__nand2_1
XR1 p1 vgnd vgnd vpwr vpwr o1 sky130_fd_sc_hd__clkinv_8
C1 o1 0 {first}
XD2 in vgnd vgnd vpwr vpwr p2 sky130_fd_sc_hd__clkinv_8
XR2 p2 vgnd vgnd vpwr vpwr o2 sky130_fd_sc_hd__clkinv_8
C2 o2 0 {first}
XD3 in vgnd vgnd vpwr vpwr p3 sky130_fd_sc_hd__clkinv_8
XR3 p3 vgnd vgnd vpwr vpwr o3 sky130_fd_sc_hd__clkinv_8
C3 o3 0 {heavy}
XS2 p3 vgnd vgnd vpwr vpwr s2 sky130_fd_sc_hd__clkinv_8
XS3 p3 vgnd vgnd vpwr vpwr s3 sky130_fd_sc_hd__clkinv_8
XS4 p3 vgnd vgnd vpwr vpwr s4 sky130_fd_sc_hd__clkinv_8
XS5 p3 vgnd vgnd vpwr vpwr s5 sky130_fd_sc_hd__clkinv_8
XS6 p3 vgnd vgnd vpwr vpwr s6 sky130_fd_sc_hd__clkinv_8
XS7 p3 vgnd vgnd vpwr vpwr s7 sky130_fd_sc_hd__clkinv_8
XS8 p3 vgnd vgnd vpwr vpwr s8 sky130_fd_sc_hd__clkinv_8
CS2 s2 0 {first}
CS3 s3 0 {first}
CS4 s4 0 {first}
CS5 s5 0 {first}
CS6 s6 0 {first}
CS7 s7 0 {first}
CS8 s8 0 {first}

* each driver alone into one or eight copies of the fall capacitance (a) and of the rise capacitance (b)
XA1 in vpwr vgnd vgnd vpwr vpwr a1 sky130_fd_sc_hd__nand2_1
CA1 a1 0 {fall}
XA2 in vgnd vgnd vpwr vpwr a2 sky130_fd_sc_hd__clkinv_8
CA2 a2 0 {fall}
XA3 in vgnd vgnd vpwr vpwr a3 sky130_fd_sc_hd__clkinv_8
CA3 a3 0 {fall8}
XB1 in vpwr vgnd vgnd vpwr vpwr b1 sky130_fd_sc_hd__nand2_1
CB1 b1 0 {rise}
XB2 in vgnd vgnd vpwr vpwr b2 sky130_fd_sc_hd__clkinv_8
CB2 b2 0 {rise}
XB3 in vgnd vgnd vpwr vpwr b3 sky130_fd_sc_hd__clkinv_8
CB3 b3 0 {rise8}

.control
tran 1p 4.2n 0 1p
* a falling pin from the rising input at 0, a rising pin from the falling input after 2.1 ns
meas tran pairf1 trig v(in) val=0.9 rise=1 td=0 targ v(o1) val=0.9 rise=1 td=0
meas tran pairf2 trig v(in) val=0.9 rise=1 td=0 targ v(o2) val=0.9 rise=1 td=0
meas tran pairf3 trig v(in) val=0.9 rise=1 td=0 targ v(o3) val=0.9 rise=1 td=0
meas tran drivefa1 trig v(in) val=0.9 rise=1 td=0 targ v(a1) val=0.9 fall=1 td=0
meas tran slewfa1 trig v(a1) val=1.44 fall=1 td=0 targ v(a1) val=0.36 fall=1 td=0
meas tran drivefa2 trig v(in) val=0.9 rise=1 td=0 targ v(a2) val=0.9 fall=1 td=0
meas tran slewfa2 trig v(a2) val=1.44 fall=1 td=0 targ v(a2) val=0.36 fall=1 td=0
meas tran drivefa3 trig v(in) val=0.9 rise=1 td=0 targ v(a3) val=0.9 fall=1 td=0
meas tran slewfa3 trig v(a3) val=1.44 fall=1 td=0 targ v(a3) val=0.36 fall=1 td=0
meas tran drivefb1 trig v(in) val=0.9 rise=1 td=0 targ v(b1) val=0.9 fall=1 td=0
meas tran slewfb1 trig v(b1) val=1.44 fall=1 td=0 targ v(b1) val=0.36 fall=1 td=0
meas tran drivefb2 trig v(in) val=0.9 rise=1 td=0 targ v(b2) val=0.9 fall=1 td=0
meas tran slewfb2 trig v(b2) val=1.44 fall=1 td=0 targ v(b2) val=0.36 fall=1 td=0
meas tran drivefb3 trig v(in) val=0.9 rise=1 td=0 targ v(b3) val=0.9 fall=1 td=0
meas tran slewfb3 trig v(b3) val=1.44 fall=1 td=0 targ v(b3) val=0.36 fall=1 td=0
meas tran pairr1 trig v(in) val=0.9 fall=1 td=2.1n targ v(o1) val=0.9 fall=1 td=2.1n
meas tran pairr2 trig v(in) val=0.9 fall=1 td=2.1n targ v(o2) val=0.9 fall=1 td=2.1n
meas tran pairr3 trig v(in) val=0.9 fall=1 td=2.1n targ v(o3) val=0.9 fall=1 td=2.1n
meas tran drivera1 trig v(in) val=0.9 fall=1 td=2.1n targ v(a1) val=0.9 rise=1 td=2.1n
meas tran slewra1 trig v(a1) val=0.36 rise=1 td=2.1n targ v(a1) val=1.44 rise=1 td=2.1n
meas tran drivera2 trig v(in) val=0.9 fall=1 td=2.1n targ v(a2) val=0.9 rise=1 td=2.1n
meas tran slewra2 trig v(a2) val=0.36 rise=1 td=2.1n targ v(a2) val=1.44 rise=1 td=2.1n
meas tran drivera3 trig v(in) val=0.9 fall=1 td=2.1n targ v(a3) val=0.9 rise=1 td=2.1n
meas tran slewra3 trig v(a3) val=0.36 rise=1 td=2.1n targ v(a3) val=1.44 rise=1 td=2.1n
meas tran driverb1 trig v(in) val=0.9 fall=1 td=2.1n targ v(b1) val=0.9 rise=1 td=2.1n
meas tran slewrb1 trig v(b1) val=0.36 rise=1 td=2.1n targ v(b1) val=1.44 rise=1 td=2.1n
meas tran driverb2 trig v(in) val=0.9 fall=1 td=2.1n targ v(b2) val=0.9 rise=1 td=2.1n
meas tran slewrb2 trig v(b2) val=0.36 rise=1 td=2.1n targ v(b2) val=1.44 rise=1 td=2.1n
meas tran driverb3 trig v(in) val=0.9 fall=1 td=2.1n targ v(b3) val=0.9 rise=1 td=2.1n
meas tran slewrb3 trig v(b3) val=0.36 rise=1 td=2.1n targ v(b3) val=1.44 rise=1 td=2.1n
print pairf1 pairf2 pairf3 drivefa1 slewfa1 drivefa2 slewfa2 drivefa3 slewfa3 drivefb1
print slewfb1 drivefb2 slewfb2 drivefb3 slewfb3 pairr1 pairr2 pairr3 drivera1 slewra1
print drivera2 slewra2 drivera3 slewra3 driverb1 slewrb1 driverb2 slewrb2 driverb3 slewrb3
.endc
.end
