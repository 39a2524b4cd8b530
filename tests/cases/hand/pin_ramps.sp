* second simulation: clkinv_8 A from straight ramps with given 20-80% slews, each Y on its own load
{header}
.include {netlist}
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16
VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0

* the input starts at {begin} and ends its full ramp at each end time
VA1 ia1 0 PWL(0 {begin} 100p {begin} {end_a1} {finish})
VA2 ia2 0 PWL(0 {begin} 100p {begin} {end_a2} {finish})
VA3 ia3 0 PWL(0 {begin} 100p {begin} {end_a3} {finish})
VB1 ib1 0 PWL(0 {begin} 100p {begin} {end_b1} {finish})
VB2 ib2 0 PWL(0 {begin} 100p {begin} {end_b2} {finish})
VB3 ib3 0 PWL(0 {begin} 100p {begin} {end_b3} {finish})
XA1 ia1 vgnd vgnd vpwr vpwr ya1 sky130_fd_sc_hd__clkinv_8
XA2 ia2 vgnd vgnd vpwr vpwr ya2 sky130_fd_sc_hd__clkinv_8
XA3 ia3 vgnd vgnd vpwr vpwr ya3 sky130_fd_sc_hd__clkinv_8
XB1 ib1 vgnd vgnd vpwr vpwr yb1 sky130_fd_sc_hd__clkinv_8
XB2 ib2 vgnd vgnd vpwr vpwr yb2 sky130_fd_sc_hd__clkinv_8
XB3 ib3 vgnd vgnd vpwr vpwr yb3 sky130_fd_sc_hd__clkinv_8
CA1 ya1 0 {first}
CA2 ya2 0 {first}
CA3 ya3 0 {heavy}
CB1 yb1 0 {first}
CB2 yb2 0 {first}
CB3 yb3 0 {heavy}

.control
tran 1p 2n 0 1p
meas tran recva1 trig v(ia1) val=0.9 {pin}=1 targ v(ya1) val=0.9 {output}=1
meas tran recva2 trig v(ia2) val=0.9 {pin}=1 targ v(ya2) val=0.9 {output}=1
meas tran recva3 trig v(ia3) val=0.9 {pin}=1 targ v(ya3) val=0.9 {output}=1
meas tran recvb1 trig v(ib1) val=0.9 {pin}=1 targ v(yb1) val=0.9 {output}=1
meas tran recvb2 trig v(ib2) val=0.9 {pin}=1 targ v(yb2) val=0.9 {output}=1
meas tran recvb3 trig v(ib3) val=0.9 {pin}=1 targ v(yb3) val=0.9 {output}=1
print recva1 recva2 recva3 recvb1 recvb2 recvb3
.endc
.end
