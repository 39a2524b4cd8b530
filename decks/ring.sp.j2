* ucell-droop ring: {{ cell }}, {{ stages }} stages, rail case {{ case }}
{{ header }}
.include {{ netlist }}
* gear integration: trapezoidal ringing on coarse steps corrupts the supply currents
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16

* ideal supplies, then the straps and the met1 between the rails' nodes
VSUPPLY supply 0 {vdd}
{% for name, first, second, ohm in resistors %}
R{{ name }} {{ first }} {{ second }} {{ ohm }}
{% endfor %}

* stage k drives s<k> from s<k-1>; s0 is the last stage's output
{% for stage in instances %}
X{{ stage.index }} {{ stage.ports }} {{ subckt }}
{% endfor %}

* start the ring from two nodes, so that it does not sit at its balance point
.ic v({{ start[0] }})=0 v({{ start[1] }})={{ vdd }}

.control
set filetype=binary
* Save the probes alone, because ngspice otherwise holds every node of a long ring in memory for the whole run.
save{% for node in probes %} v({{ node }}){% endfor %}

tran {{ step }} {{ stop }} 0 {{ step }}
write {{ file }}{% for node in probes %} v({{ node }}){% endfor %}

.endc
.end
