{# vth_extractor.spice.j2  PMOS threshold extractor and bias lines #}
.subckt {{ cell }} {{ pins | join(' ') }}
* loop, each PMOS in its own well
{{ mos('m1b', 'n1', 'n1', 'vdd', 'vdd') }}
{{ mos('m2b', 'start', 'start', 'n1', 'n1') }}
{{ mos('m1a', 'nbias', 'start', 'n3', 'n3') }}
{{ res('rext', 'vdd', 'n3', 'vss') }}
* sinks and the PMOS bias line
{{ mos('mne', 'nbias', 'nbias', 'vss', 'vss') }}
{{ mos('mn2', 'start', 'nbias', 'vss', 'vss') }}
{{ mos('mnp', 'pbias', 'nbias', 'vss', 'vss') }}
{{ mos('mpb', 'pbias', 'pbias', 'vdd', 'vdd') }}
.ends
