* noise.sp  output noise of vref from 0.1 to 10 Hz
* The integrated totals of every noise source go to noise_totals.txt, which
* benches/noise_post.py checks and sums.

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
op
let idd_op = -i(vdd)
let vref_op = v(vref)
echo "operating point: vref $&vref_op V, supply current $&idd_op A"

* The totals file is written on every run, so that a parked block leaves
* no totals of an earlier run behind.
if idd_op < 0.3e-6 or vref_op < 1.0 or vref_op > 1.45
  echo "error: vthref is not running (vref $&vref_op V, supply current $&idd_op A)"
  echo "vthref is not running" > noise_totals.txt
else
  noise v(vref) vdd dec 20 0.1 10 1
  setplot noise2
  print all > noise_totals.txt
end
.endc
.end
