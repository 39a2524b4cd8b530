* ucell-droop supply capacitance: {{ cell }} in every input state
{{ header }}
.include {{ netlist }}
* gear integration: trapezoidal ringing on coarse steps corrupts the supply charge
.option method=gear

* every supply holds vdd and rises by the step over the ramp at t1
.param dv={{ step }} t1={{ t1 }} tr={{ ramp }}

{% for state in states %}
* state {{ state.index }}: {{ state.label }}
VPWR{{ state.index }} vpwr{{ state.index }} 0 PWL(0 {vdd} {t1} {vdd} {t1+tr} {vdd+dv})
VGND{{ state.index }} vgnd{{ state.index }} 0 0
X{{ state.index }} {{ state.ports }} {{ subckt }}
{% endfor %}

.control
set filetype=binary
tran {{ time_step }} {{ stop }} 0 {{ time_step }}
write {{ file }}{% for state in states %} v(vpwr{{ state.index }}) i(vpwr{{ state.index }}){% endfor %}

.endc
.end
