{# mirror.spice.j2  mirror members, cascoded when a cascode gate is named #}
.subckt {{ cell }} {{ pins | join(' ') }}
{% for output, count in zip(nets.outputs, counts) %}
{% set member = loop.index0 %}
{% for i in range(count) %}
{% if nets.cascode_gate is defined %}
xm{{ member }}_{{ i }} inner{{ member }}_{{ i }} {{ nets.gate }} {{ nets.rail }} {{ nets.rail }} {{ model }} w={{ w }} l={{ l }}
xc{{ member }}_{{ i }} {{ output }} {{ nets.cascode_gate }} inner{{ member }}_{{ i }} {{ nets.rail }} {{ model }} w={{ w }} l={{ l }}
{% else %}
xm{{ member }}_{{ i }} {{ output }} {{ nets.gate }} {{ nets.rail }} {{ nets.rail }} {{ model }} w={{ w }} l={{ l }}
{% endif %}
{% endfor %}
{% endfor %}
.ends
