{# vthref.spice.j2  threshold-voltage reference, top cell #}
.subckt {{ cell }} {{ pins | join(' ') }}
xext vdd vss nbias pbias vth_extractor
xptat vdd vss nbias pbias v25{% for bit in range(trim_bits) %} trim{{ bit }}{% endfor %} ptat_generator
xamp vdd vss pbias v25 p vref opamp
* output pair
{{ mos('mr1', 'p', 'vref', 'vss', 'vss') }}
{{ mos('mr2', 'vref', 'vref', 'p', 'vss') }}
.ends
