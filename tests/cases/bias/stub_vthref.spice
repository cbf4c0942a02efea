* stub_vthref.spice  stand-in for vthref in the bias bench tests
* Each output sinks sinkN plus the current of rN, so its current rises
* by (VDD - 0.6 V)/rN from 0.6 V to VDD.

.param sink0=100n sink1=100n sink2=100n sink3=100n
+ r0=1e12 r1=1e12 r2=1e12 r3=1e12

.subckt vthref vdd vss vref ibias0 ibias1 ibias2 ibias3 trim0 trim1 trim2 trim3 trim4 trim5
vset vref vss 1.2
isink0 ibias0 vss {sink0}
isink1 ibias1 vss {sink1}
isink2 ibias2 vss {sink2}
isink3 ibias3 vss {sink3}
rout0 ibias0 vss {r0}
rout1 ibias1 vss {r1}
rout2 ibias2 vss {r2}
rout3 ibias3 vss {r3}
.ends
