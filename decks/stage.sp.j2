* ucell-droop one ring stage: {{ cell }}, {{ way }}
{{ header }}
.include {{ netlist }}
* gear integration: trapezoidal ringing on coarse steps corrupts the edges
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
* the stage's input: a ramp, or the ring's own waveform at the stage's input
VIN in 0 PWL({{ source }})

X1 {{ stage_ports }} {{ subckt }}
{% if next_ports %}
* the real next stage, loaded as the ring's stage after it would load it through its pin capacitance
X2 {{ next_ports }} {{ subckt }}
CNEXT next 0 {{ next_load }}
{% else %}
* the next stage as its pin capacitance, as NLDM assumes
CLOAD out 0 {{ load }}
{% endif %}

.control
set filetype=binary
tran {{ step }} {{ stop }} 0 {{ step }}
write {{ file }} v(in) v(out)
.endc
.end
