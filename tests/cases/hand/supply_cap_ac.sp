* second simulation: clkinv_8 VPWR to VGND capacitance from a small-signal supply at 1 MHz
{header}
.include {netlist}
VPWR vpwr 0 DC {{vdd}} AC 1
VGND vgnd 0 0
X1 {input} vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_8
.control
ac lin 1 1meg 1meg
let cap = -imag(i(vpwr)) / (2 * pi * real(frequency))
print cap
.endc
.end
