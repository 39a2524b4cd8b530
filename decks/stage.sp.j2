* ucell-droop one ring stage: {{ cell }}, {{ way }}
{{ header }}
.include {{ netlist }}
* gear integration: trapezoidal ringing on coarse steps corrupts the edges
.option method=gear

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
