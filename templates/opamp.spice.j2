{# opamp.spice.j2  two-stage Miller op-amp with PMOS input pair #}
.subckt {{ cell }} {{ pins | join(' ') }}
* input pair in its own well, mirror load
{{ mos('mtail', 'tail', 'pbias', 'vdd', 'vdd') }}
{{ mos('mi1', 'd1', 'inn', 'tail', 'tail') }}
{{ mos('mi2', 'd2', 'inp', 'tail', 'tail') }}
{{ mos('ml3', 'd1', 'd1', 'vss', 'vss') }}
{{ mos('ml4', 'd2', 'd1', 'vss', 'vss') }}
* second stage
{{ mos('m6', 'out', 'd2', 'vss', 'vss') }}
{{ mos('m7', 'out', 'pbias', 'vdd', 'vdd') }}
* Miller capacitor, PMOS in accumulation with its gate on the output
{{ mos('mcc', 'd2', 'out', 'd2', 'd2') }}
.ends
