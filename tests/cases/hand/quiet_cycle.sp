* second simulation: a22oi_2 B1 or B2 toggling with the three other inputs high, so that Y stays low;
* every supply apart
{header}
.include {netlist}
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge.
.option method=gear trtol=0.15 chgtol=1e-16
VPWR vpwr 0 {{vdd}}
VPB vpb 0 {{vdd}}
VGND vgnd 0 0
VNB vnb 0 0
VA1 a1 0 {{vdd}}
VA2 a2 0 {{vdd}}
V{held} {held_node} 0 {{vdd}}
V{toggled} {toggled_node} 0 PWL(0 0 100p 0 {ramp} {{vdd}} 2100p {{vdd}} {ramp2} 0)
X1 a1 a2 b1 b2 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a22oi_2
CL y 0 {load}
.control
tran 0.1p 4100p 0 0.1p
meas tran qpwr_rise integ i(vpwr) from=50p to=2050p
meas tran qpb_rise integ i(vpb) from=50p to=2050p
meas tran qpwr_fall integ i(vpwr) from=2050p to=4050p
meas tran qpb_fall integ i(vpb) from=2050p to=4050p
print qpwr_rise qpb_rise qpwr_fall qpb_fall
.endc
.end
