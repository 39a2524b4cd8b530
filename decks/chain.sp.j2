* ucell-droop chain of {{ count }} ring stages: {{ cell }}
{{ header }}
.include {{ netlist }}
* gear integration: trapezoidal ringing on coarse steps corrupts the edges
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16

* the first stage's input ramps up at t1 and down at t2
.param tr={{ ramp }} t1={{ t1 }} t2={{ t2 }}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
* the measured stage has supplies of its own, whose currents are written
VPWRM vpwr_m 0 {vdd}
VGNDM vgnd_m 0 0
VIN c0 0 PWL(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)

* stage k drives c<k> from c<k-1>
{% for stage in stages %}
X{{ stage.index }} {{ stage.ports }} {{ subckt }}
{% endfor %}

.control
set filetype=binary
{% for run in runs %}
alterparam vdd={{ run.vdd }}
reset
tran {{ step }} {{ stop }} 0 {{ step }}
write {{ run.file }}{% for index in range(count + 1) %} v(c{{ index }}){% endfor %} i(vpwrm) i(vgndm)

destroy all
{% endfor %}
.endc
.end
