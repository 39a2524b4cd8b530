* second simulation: charge into clkinv_8 A over a rising and a falling swing
{header}
.include {netlist}
.option method=gear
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
