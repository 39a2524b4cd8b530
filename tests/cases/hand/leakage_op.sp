* second simulation: clkinv_8 supply current with A high and A low
{header}
.include {netlist}
VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0
VIN a 0 {level}
X1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_8
.control
op
print i(vpwr)
.endc
.end
