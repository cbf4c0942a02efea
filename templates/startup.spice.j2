{# startup.spice.j2  start-up injector of the extractor loop #}
.subckt {{ cell }} {{ pins | join(' ') }}
* pull-up of the detector
{{ mos('msl', 'top', 'top', 'vdd', 'vdd') }}
{{ mos('msu', 'det', 'vss', 'top', 'top') }}
* detector pull-down from the loop current
{{ mos('msd', 'det', 'nbias', 'vss', 'vss') }}
* injector pulls the extractor's diode stack down
{{ mos('msi', 'start', 'det', 'vss', 'vss') }}
.ends
