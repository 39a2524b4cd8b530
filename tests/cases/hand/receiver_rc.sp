* second simulation: clkinv_8 A charged through a resistor from a 1 ps step, up at 100 ps and down at 2.1 ns
{header}
.include {netlist}
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16
VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0
VSTEP s 0 PWL(0 0 100p 0 101p {{vdd}} 2100p {{vdd}} 2101p 0)
RDRIVE s a {resistance}
X1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_8
CL y 0 {load}
.control
tran 0.1p 4n 0 0.1p
meas tran rise50 when v(a)=0.9 rise=1
meas tran rise90 when v(a)=1.62 rise=1
meas tran rise20 when v(a)=0.36 rise=1
meas tran rise80 when v(a)=1.44 rise=1
meas tran fall50 when v(a)=0.9 fall=1
meas tran fall10 when v(a)=0.18 fall=1
meas tran fall80 when v(a)=1.44 fall=1
meas tran fall20 when v(a)=0.36 fall=1
print rise50 rise90 rise20 rise80 fall50 fall10 fall80 fall20
.endc
.end
