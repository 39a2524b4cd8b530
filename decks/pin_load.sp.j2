* ucell-droop pin load: {{ cell }} {{ pattern }} driven by {{ driver }}, fan-out {{ fanout }}
{{ header }}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
* gear integration: trapezoidal ringing on coarse steps corrupts the edges
* Truncation error is held tight: with ngspice's own trtol and chgtol a slow input into a small load
* steps over the output's edge, and a22oi_2's delay at 1.33 ns and 0.88 fF came out 2.8 ps (7%) long.
.option method=gear trtol=0.15 chgtol=1e-16

* the driver's input ramps 0 to vdd at t1 and back at t2; tr is the full ramp
.param tr={{ tr }} t1={{ t1 }} t2={{ t2 }}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VIN in 0 PWL(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)

* the reference driver's ring stage drives the related pin of every copy, and the first copy is timed
XD {{ driver_ports }} {{ driver_subckt }}
{% for receiver in receivers %}
X{{ loop.index }} {{ receiver.ports }} {{ subckt }}
C{{ loop.index }} {{ receiver.out }} 0 {{ receiver.load }}
{% endfor %}

.control
set filetype=binary
tran {{ step }} {{ stop }} 0 {{ step }}
write {{ file }} v(in) v(pin) v(out)
.endc
.end
