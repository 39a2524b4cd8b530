* second simulation: nand2_1 driving clkinv_8 A, and nand2_1 into each written capacitance of that pin
{header}
.include {netlist}
.include {driver}
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16
VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0
VIN in 0 PWL(0 0 100p 0 {ramp} {{vdd}} 2.1n {{vdd}} {ramp2} 0)

* the pair, with clkinv_8 on its first load
XD in vpwr vgnd vgnd vpwr vpwr pin sky130_fd_sc_hd__nand2_1
X1 pin vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__clkinv_8
CL out 0 {load}

* the driver alone into the fall and the rise capacitance
XDF in vpwr vgnd vgnd vpwr vpwr pf sky130_fd_sc_hd__nand2_1
CF pf 0 {fall}
XDR in vpwr vgnd vgnd vpwr vpwr pr sky130_fd_sc_hd__nand2_1
CR pr 0 {rise}

.control
tran 0.2p 4.2n 0 0.2p
meas tran pairfall trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran pairrise trig v(in) val=0.9 fall=1 targ v(out) val=0.9 fall=1
meas tran drivefall trig v(in) val=0.9 rise=1 targ v(pf) val=0.9 fall=1
meas tran slewfall trig v(pf) val=1.44 fall=1 targ v(pf) val=0.36 fall=1
meas tran driverise trig v(in) val=0.9 fall=1 targ v(pr) val=0.9 rise=1
meas tran slewrise trig v(pr) val=0.36 rise=1 targ v(pr) val=1.44 rise=1
meas tran swappedfall trig v(in) val=0.9 rise=1 targ v(pr) val=0.9 fall=1
meas tran swappedslewfall trig v(pr) val=1.44 fall=1 targ v(pr) val=0.36 fall=1
print pairfall pairrise drivefall slewfall driverise slewrise swappedfall swappedslewfall
.endc
.end
