* bias.sp  bias sinks at 0.6 V and at VDD
* The mismatch rows need one value of ibiasN_na a run, so that name holds
* the current at 0.6 V, the low end of the compliance range. The currents
* at VDD are printed as ibiasN_vdd_na, and ibias_shift_pct is the largest
* change of one output between the two ends.

xdut vdd 0 vref ibias0 ibias1 ibias2 ibias3 trim0 trim1 trim2 trim3 trim4 trim5 vthref
vdd vdd 0 {vdd}

* bias outputs, 0.6 V first
vb0 ibias0 0 0.6
vb1 ibias1 0 0.6
vb2 ibias2 0 0.6
vb3 ibias3 0 0.6

* nominal code 32
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 vdd 0
.control
* outputs at 0.6 V
op
let ibias0_na = -i(vb0) * 1e9
let ibias1_na = -i(vb1) * 1e9
let ibias2_na = -i(vb2) * 1e9
let ibias3_na = -i(vb3) * 1e9
print ibias0_na ibias1_na ibias2_na ibias3_na
set low0 = "$&ibias0_na"
set low1 = "$&ibias1_na"
set low2 = "$&ibias2_na"
set low3 = "$&ibias3_na"

* outputs at VDD
let supply = v(vdd)
set supply = "$&supply"
alter vb0 dc = $supply
alter vb1 dc = $supply
alter vb2 dc = $supply
alter vb3 dc = $supply
op
let ibias0_vdd_na = -i(vb0) * 1e9
let ibias1_vdd_na = -i(vb1) * 1e9
let ibias2_vdd_na = -i(vb2) * 1e9
let ibias3_vdd_na = -i(vb3) * 1e9
print ibias0_vdd_na ibias1_vdd_na ibias2_vdd_na ibias3_vdd_na

* largest change between the two ends
let shift = vector(4)
let shift[0] = abs(ibias0_vdd_na / $low0 - 1) * 100
let shift[1] = abs(ibias1_vdd_na / $low1 - 1) * 100
let shift[2] = abs(ibias2_vdd_na / $low2 - 1) * 100
let shift[3] = abs(ibias3_vdd_na / $low3 - 1) * 100
let ibias_shift_pct = vecmax(shift)
print ibias_shift_pct
.endc
.end
