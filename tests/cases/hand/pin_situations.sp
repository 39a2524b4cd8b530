* second simulation: clkinv_8 A behind nand2_1, behind clkinv_8 and behind clkinv_8 with seven more copies,
* and each driver alone into the capacitance under test and into the other edge's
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

* each driver alone into one or eight copies of the capacitance under test (a) and of the other edge's (b)
XA1 in vpwr vgnd vgnd vpwr vpwr a1 sky130_fd_sc_hd__nand2_1
CA1 a1 0 {cap}
XA2 in vgnd vgnd vpwr vpwr a2 sky130_fd_sc_hd__clkinv_8
CA2 a2 0 {cap}
XA3 in vgnd vgnd vpwr vpwr a3 sky130_fd_sc_hd__clkinv_8
CA3 a3 0 {cap8}
XB1 in vpwr vgnd vgnd vpwr vpwr b1 sky130_fd_sc_hd__nand2_1
CB1 b1 0 {other}
XB2 in vgnd vgnd vpwr vpwr b2 sky130_fd_sc_hd__clkinv_8
CB2 b2 0 {other}
XB3 in vgnd vgnd vpwr vpwr b3 sky130_fd_sc_hd__clkinv_8
CB3 b3 0 {other8}

.control
tran 1p 4.2n 0 1p
meas tran pair1 trig v(in) val=0.9 {input}=1 td={td} targ v(o1) val=0.9 {output}=1 td={td}
meas tran pair2 trig v(in) val=0.9 {input}=1 td={td} targ v(o2) val=0.9 {output}=1 td={td}
meas tran pair3 trig v(in) val=0.9 {input}=1 td={td} targ v(o3) val=0.9 {output}=1 td={td}
meas tran drivea1 trig v(in) val=0.9 {input}=1 td={td} targ v(a1) val=0.9 {pin}=1 td={td}
meas tran drivea2 trig v(in) val=0.9 {input}=1 td={td} targ v(a2) val=0.9 {pin}=1 td={td}
meas tran drivea3 trig v(in) val=0.9 {input}=1 td={td} targ v(a3) val=0.9 {pin}=1 td={td}
meas tran driveb1 trig v(in) val=0.9 {input}=1 td={td} targ v(b1) val=0.9 {pin}=1 td={td}
meas tran driveb2 trig v(in) val=0.9 {input}=1 td={td} targ v(b2) val=0.9 {pin}=1 td={td}
meas tran driveb3 trig v(in) val=0.9 {input}=1 td={td} targ v(b3) val=0.9 {pin}=1 td={td}
meas tran slewa1 trig v(a1) val={start} {pin}=1 td={td} targ v(a1) val={end} {pin}=1 td={td}
meas tran slewa2 trig v(a2) val={start} {pin}=1 td={td} targ v(a2) val={end} {pin}=1 td={td}
meas tran slewa3 trig v(a3) val={start} {pin}=1 td={td} targ v(a3) val={end} {pin}=1 td={td}
meas tran slewb1 trig v(b1) val={start} {pin}=1 td={td} targ v(b1) val={end} {pin}=1 td={td}
meas tran slewb2 trig v(b2) val={start} {pin}=1 td={td} targ v(b2) val={end} {pin}=1 td={td}
meas tran slewb3 trig v(b3) val={start} {pin}=1 td={td} targ v(b3) val={end} {pin}=1 td={td}
print pair1 pair2 pair3 drivea1 drivea2 drivea3 driveb1 driveb2 driveb3 slewa1 slewa2 slewa3 slewb1 slewb2 slewb3
.endc
.end
