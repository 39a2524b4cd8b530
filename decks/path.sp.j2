* ucell-droop wired chain: {{ cells | join(", ") }}
{{ header }}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
* gear integration: trapezoidal ringing on coarse steps corrupts the edges
.option method=gear

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VIN in 0 PWL(0 0 {{ t1 }} 0 {{ t1_end }} {vdd} {{ t2 }} {vdd} {{ t2_end }} 0)

* each net as its ladder of met1, the same as the SPEF
{% for name, first, second, value in resistors %}
R{{ name }} {{ first }} {{ second }} {{ value }}
{% endfor %}
{% for name, node, value in capacitors %}
C{{ name }} {{ node }} 0 {{ value }}
{% endfor %}

{% for instance in instances %}
{{ instance.name }} {{ instance.ports }} {{ instance.subckt }}
{% endfor %}

.control
set filetype=binary
tran {{ step }} {{ stop }} 0 {{ step }}
write {{ file }}{% for node in probes %} v({{ node }}){% endfor %}

.endc
.end
