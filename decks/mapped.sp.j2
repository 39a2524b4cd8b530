{% extends "path.sp.j2" %}
{% block title %}
* ucell-droop mapped path: {{ design }}, {{ path }}
{% endblock %}
{% block sources %}
* the path's start ramps, and every other input sits at its level in the side state
VSTART {{ start }} 0 PWL(0 {{ low }} {{ t1 }} {{ low }} {{ t1_end }} {{ high }})
{% for source, node, level in inputs %}
V{{ source }} {{ node }} 0 {{ level }}
{% endfor %}
{% endblock %}
