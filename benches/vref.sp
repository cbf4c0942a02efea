* vref.sp  operating point of vref at the nominal code

xdut vdd 0 vref ibias0 ibias1 ibias2 ibias3 trim0 trim1 trim2 trim3 trim4 trim5 vthref
vdd vdd 0 {vdd}

* bias outputs on the supply
vb0 ibias0 vdd 0
vb1 ibias1 vdd 0
vb2 ibias2 vdd 0
vb3 ibias3 vdd 0

* nominal code 32
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 vdd 0
.control
op
let vref_v = v(vref)
print vref_v
.endc
.end
