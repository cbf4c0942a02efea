{# cascode_unit.spice.j2  one cascoded unit of the mirror test cell #}
.subckt {{ cell }} {{ pins | join(' ') }}
{{ mos('mc', 'd', 'vg', 'vss', 'vss') }}
.ends
