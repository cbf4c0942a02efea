* psrr.sp  supply rejection of vref at 1 kHz

xdut vdd 0 vref ibias0 ibias1 ibias2 ibias3 trim0 trim1 trim2 trim3 trim4 trim5 vthref
vdd vdd 0 dc {vdd} ac 1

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
* load of the operating range
cload vref 0 1p

.control
save i(vdd) v(vref) v(vdd)
op
let idd_op = -i(vdd)
let vref_op = v(vref)
echo "operating point: vref $&vref_op V, supply current $&idd_op A"

* The rejection of a parked block means nothing, so no figure is printed
* unless it runs.
if idd_op < 0.3e-6 or vref_op < 1.0 or vref_op > 1.45
  echo "error: vthref is not running (vref $&vref_op V, supply current $&idd_op A)"
else
  ac lin 1 1k 1k
  let psrr_1k_db = -db(v(vref) / v(vdd))
  print psrr_1k_db
end
.endc
.end
