* ucell-droop pattern transient: {{ cell }} {{ pattern }}
{{ header }}
.include {{ netlist }}
* gear integration: trapezoidal ringing on coarse steps corrupts the supply charge
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16

* related pin ramps 0 to vdd at t1 and back at t2; tr is the full ramp
.param tr={{ first.tr }} t1={{ first.t1 }} t2={{ first.t2 }} cl={{ first.cl }}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VIN in 0 PWL(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
{% for name, value in sides %}
VSIDE_{{ name }} side_{{ name }} 0 {{ "{vdd}" if value else "0" }}
{% endfor %}
X1 {{ ports }} {{ subckt }}
{% for output in outputs %}
{% if output == timed %}
* the timed output drives the load through a 0 V source that reads its current
VLOAD_{{ output }} out_{{ output }} load_{{ output }} 0
CLOAD_{{ output }} load_{{ output }} 0 {cl}
{% endif %}
{% endfor %}

.control
set filetype=binary
{% for run in runs %}
alterparam tr={{ run.tr }}
alterparam t1={{ run.t1 }}
alterparam t2={{ run.t2 }}
alterparam cl={{ run.cl }}
alterparam vdd={{ run.vdd }}
reset
tran {{ run.step }} {{ run.stop }} 0 {{ run.step }}
write {{ run.file }} v(in) {% for output in outputs %}v(out_{{ output }}) {% endfor %}i(vpwr) i(vgnd) i(vin){% if timed %} i(vload_{{ timed }}){% endif %}

destroy all
{% endfor %}
.endc
.end
