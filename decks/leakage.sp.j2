* ucell-droop leakage: {{ cell }} in every input state
{{ header }}
.include {{ netlist }}

{% for state in states %}
* state {{ state.index }}: {{ state.label }}
VPWR{{ state.index }} vpwr{{ state.index }} 0 {vdd}
VGND{{ state.index }} vgnd{{ state.index }} 0 0
{% for name, value in state.pins %}
V{{ name }}_{{ state.index }} in{{ state.index }}_{{ name }} 0 {{ "{vdd}" if value else "0" }}
{% endfor %}
X{{ state.index }} {{ state.ports }} {{ subckt }}
{% endfor %}

.control
set filetype=binary
op
write {{ file }}{% for state in states %} i(vpwr{{ state.index }}){% endfor %}

.endc
.end
