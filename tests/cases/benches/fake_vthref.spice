* fake_vthref.spice  stand-in for vthref in the bench tests
* vref is vref_set at 3.3 V and moves by line_set per volt of vdd. The
* supply current is i_load and that of rload, whose tc1 gives it a slope
* over temperature. A trim switch carries the device name that the noise
* bench reads, from a supply of its own.

.param vref_set=1.2 line_set=1e-3 i_load=1u r_load=1e15 tc_load=0

.subckt vthref vdd vss vref ibias0 ibias1 ibias2 ibias3 trim0 trim1 trim2 trim3 trim4 trim5
vset mid vss {vref_set - 3.3 * line_set}
eline top mid vdd vss {line_set}
rout top vref 1k
iload vdd vss {i_load}
rload vdd vss {r_load} tc1={tc_load}
vown own vss 3.3
xptat own vss ptat_generator
.ends

.subckt ptat_generator vdd vss
xmsw0_0 vdd vdd vss vss fake_pfet
.ends

.subckt fake_pfet d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b fake_pmos w=1u l=1u
.ends

.model fake_pmos pmos level=1 vto=-0.7 kp=50u
