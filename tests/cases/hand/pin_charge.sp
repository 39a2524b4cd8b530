* second simulation: charge into clkinv_8 A over a rising and a falling swing
{header}
.include {netlist}
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16
VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0
VIN a 0 PWL(0 0 100p 0 {ramp} {{vdd}} 2n {{vdd}} {ramp2} 0)
X1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_8
CL y 0 {load}
.control
tran 0.2p 4n 0 0.2p
meas tran qrise integ i(vin) from=0 to=2n
meas tran qfall integ i(vin) from=2n to=4n
print qrise qfall
.endc
.end
