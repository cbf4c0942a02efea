{# vthref.spice.j2  threshold-voltage reference, top cell #}
.subckt {{ cell }} {{ pins | join(' ') }}
xext vdd vss nbias pbias start vth_extractor
xstart vdd vss nbias start startup
xptat vdd vss nbias pbias v25{% for bit in range(trim_bits) %} trim{{ bit }}{% endfor %} ptat_generator
xamp vdd vss pbias v25 p vref opamp
xbias vdd vss nbias ibias0 ibias1 ibias2 ibias3 bias_distribution
* output pair
{{ mos('mr1', 'p', 'vref', 'vss', 'vss') }}
{{ mos('mr2', 'vref', 'vref', 'p', 'vss') }}
{{ mos('mrs', 'p', 'nbias', 'vss', 'vss') }}
.ends
