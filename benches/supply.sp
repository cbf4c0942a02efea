* supply.sp  supply current of vthref from -40 to 125 C
* The bias outputs are tied to the supply source, so their current counts.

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
* Each point of a dc sweep starts from scratch under ngbehavior=hs, so the
* solution at -40 C is held as the nodeset of the sweep.
.include vthref_nodeset.inc

.control
dc temp -40 -40 5
.include vthref_nodeset_take.inc
reset

save i(vdd) v(vref)
dc temp -40 125 5
let idd = -i(vdd)
print v(vref) idd

* A parked block draws next to nothing, so no figure is printed unless
* every point runs.
let idd_low = vecmin(idd)
let vref_low = vecmin(v(vref))
let vref_high = vecmax(v(vref))
if idd_low < 0.3e-6 or vref_low < 1.0 or vref_high > 1.45
  echo "error: vthref is not running (vref $&vref_low to $&vref_high V, least supply current $&idd_low A)"
else
  let idd_max_ua = vecmax(idd) * 1e6
  print idd_max_ua
end
.endc
.end
