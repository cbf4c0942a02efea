{# ptat_generator.spice.j2  V25a and V25b generator with binary trim #}
{% set stages = params.chain_stages %}
.subckt {{ cell }} {{ pins | join(' ') }}
* 2 VthP stack and the square-law device
{{ mos('mg206', 'g211', 'nbias', 'vss', 'vss') }}
{{ mos('md206', 's206', 's206', 'vdd', 'vdd') }}
{{ mos('md207', 'g211', 'g211', 's206', 's206') }}
{{ mos('mg211', 'n2v', 'g211', 'vdd', 'vdd') }}
{{ mos('md111', 'n2v', 'n2v', 'vss', 'vss') }}
* gate drive of MR25
{{ mos('mg32', 'p32', 'n2v', 'vss', 'vss') }}
{{ mos('md32', 'p32', 'p32', 'vdd', 'vdd') }}
{{ mos('mg24', 'g24', 'p32', 'vdd', 'vdd') }}
{{ mos('md24', 'g24', 'g24', 'v25b', 'vss') }}
* gamma mirror and trim units
{{ mos('mg30', 'a30', 'n2v', 'vss', 'vss') }}
{% for bit in range(trim_bits) %}
{{ unit('gamma', 'mt' ~ bit, 2 ** bit, 'a30', 'tg' ~ bit, 'vss', 'vss') }}
{% endfor %}
{{ mos('md30', 'a30', 'a30', 'vdd', 'vdd') }}
* V25a across the linear-region device
{{ mos('mg25', 'v25', 'a30', 's25', 's25') }}
{{ res('r27', 'vdd', 's25', 'vss') }}
{{ mos('mr25', 'v25', 'g24', 'v25b', 'vss') }}
* trim switches
{% for bit in range(trim_bits) %}
{{ unit('logic_p', 'mip' ~ bit, 1, 'tb' ~ bit, 'trim' ~ bit, 'vdd', 'vdd') }}
{{ unit('logic_n', 'min' ~ bit, 1, 'tb' ~ bit, 'trim' ~ bit, 'vss', 'vss') }}
{{ unit('logic_n', 'msw' ~ bit, 1, 'tg' ~ bit, 'trim' ~ bit, 'n2v', 'vss') }}
{{ unit('logic_n', 'mpd' ~ bit, 1, 'tg' ~ bit, 'tb' ~ bit, 'vss', 'vss') }}
{% endfor %}
* V25b chain, self-cascode stages from vss up
{% for stage in range(1, stages + 1) %}
{% set top = 'x' ~ stage if stage < stages else 'xtop' %}
{% set below = 'x' ~ (stage - 1) if stage > 1 else 'vss' %}
{{ mos('mpc' ~ stage, 'g' ~ stage, 'pbias', 'vdd', 'vdd') }}
{{ mos('mct' ~ stage, 'g' ~ stage, 'g' ~ stage, top, 'vss') }}
{{ mos('mcb' ~ stage, top, 'g' ~ stage, below, 'vss') }}
{% endfor %}
* flipped follower: MF copies the top stage, MS sinks the load of v25b
{{ mos('mpf', 'af', 'pbias', 'vdd', 'vdd') }}
{{ mos('mf', 'af', 'g' ~ stages, 'v25b', 'vss') }}
{{ mos('ms', 'v25b', 'af', 'vss', 'vss') }}
{{ mos('mcf', 'vss', 'af', 'vss', 'vss') }}
.ends
