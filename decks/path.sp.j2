{% block title %}
* ucell-droop chain: {{ cells | join(", ") }}
{% endblock %}
{{ header }}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
* gear integration: trapezoidal ringing on coarse steps corrupts the edges
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
{% block sources %}
VIN in 0 PWL(0 0 {{ t1 }} 0 {{ t1_end }} {vdd} {{ t2 }} {vdd} {{ t2_end }} 0)
{% endblock %}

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

{% block control %}
.control
set filetype=binary
tran {{ step }} {{ stop }} 0 {{ step }}
write {{ file }}{% for node in probes %} v({{ node }}){% endfor %}

.endc
{% endblock %}
.end
