{# bias_distribution.spice.j2  four 100 nA cascoded sinks from I_ext #}
.subckt {{ cell }} {{ pins | join(' ') }}
* copy of I_ext, folded into the PMOS mirror
{{ mos('mna', 'pd', 'nbias', 'vss', 'vss') }}
{{ mos('mpd', 'pd', 'pd', 'vdd', 'vdd') }}
{{ mos('mpr', 'ng', 'pd', 'vdd', 'vdd') }}
{{ mos('mpq', 'vcas', 'pd', 'vdd', 'vdd') }}
* cascode bias and its filter capacitor
{{ mos('mcb', 'vcas', 'vcas', 'vss', 'vss') }}
{{ mos('mcf', 'vss', 'vcas', 'vss', 'vss') }}
* wide-swing reference
{{ mos('mcr', 'ng', 'vcas', 'sr', 'vss') }}
{{ mos('mbr', 'sr', 'ng', 'vss', 'vss') }}
* outputs
{% for index in range(4) %}
{{ mos('mc' ~ index, 'ibias' ~ index, 'vcas', 's' ~ index, 'vss') }}
{{ mos('mo' ~ index, 's' ~ index, 'ng', 'vss', 'vss') }}
{% endfor %}
.ends
