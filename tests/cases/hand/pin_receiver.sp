* second simulation: clkinv_8 A from straight ramps with given 20-80% slews, Y on its first load
{header}
.include {netlist}
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16
VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0

* a falling input for each slew named, and a rising one
VF af 0 PWL(0 {{vdd}} 100p {{vdd}} {fall_end} 0)
XF af vgnd vgnd vpwr vpwr yf sky130_fd_sc_hd__clkinv_8
CF yf 0 {load}
VS as 0 PWL(0 {{vdd}} 100p {{vdd}} {swapped_end} 0)
XS as vgnd vgnd vpwr vpwr ys sky130_fd_sc_hd__clkinv_8
CS ys 0 {load}
VR ar 0 PWL(0 0 100p 0 {rise_end} {{vdd}})
XR ar vgnd vgnd vpwr vpwr yr sky130_fd_sc_hd__clkinv_8
CR yr 0 {load}

.control
tran 0.2p 2n 0 0.2p
meas tran recvfall trig v(af) val=0.9 fall=1 targ v(yf) val=0.9 rise=1
meas tran recvswapped trig v(as) val=0.9 fall=1 targ v(ys) val=0.9 rise=1
meas tran recvrise trig v(ar) val=0.9 rise=1 targ v(yr) val=0.9 fall=1
print recvfall recvswapped recvrise
.endc
.end
