* tc.sp  box TC of vref from -40 to 125 C with the trim search
* The trim pins follow vdd through E sources, and alter sets each code, so
* the models are loaded once for the whole search, after the nodeset is
* taken. Every swept code leaves a file tc_code_N that benches/tc_post.py
* judges.
* Under ngbehavior=hs each point of a dc sweep starts from scratch, which
* takes gmin stepping here. The solution at -40 C and code 0 is therefore
* held as the nodeset of every sweep. It serves every code, because the
* nets that the code sets are not held.

xdut vdd 0 vref vdd vdd vdd vdd trim0 trim1 trim2 trim3 trim4 trim5 vthref
vdd vdd 0 {vdd}

* trim pins
et0 trim0 0 vdd 0 0
et1 trim1 0 vdd 0 0
et2 trim2 0 vdd 0 0
et3 trim3 0 vdd 0 0
et4 trim4 0 vdd 0 0
et5 trim5 0 vdd 0 0

.include vthref_nodeset.inc

.control
* nodeset at the first point of the range
dc temp -40 -40 5
.include vthref_nodeset_take.inc
reset

set besttc = 1e9
set bestcode = -1

* coarse search, every fourth code and the top one
foreach code 0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b4 = floor($code/16) - 2*floor($code/32)
  let b5 = floor($code/32) - 2*floor($code/64)
  alter et0 gain = $&b0
  alter et1 gain = $&b1
  alter et2 gain = $&b2
  alter et3 gain = $&b3
  alter et4 gain = $&b4
  alter et5 gain = $&b5
  dc temp -40 125 5
  wrdata tc_code_$code v(vref)
  let tc = (vecmax(v(vref)) - vecmin(v(vref))) / mean(v(vref)) / 165 * 1e6
  if tc < $besttc
    set besttc = "$&tc"
    set bestcode = $code
  end
end

* fine search around the best coarse code
foreach offset -3 -2 -1 1 2 3
  let fine = $bestcode + $offset
  let rest = fine - 4*floor(fine/4)
  if fine >= 0 and fine < 63 and rest <> 0
    set code = "$&fine"
    let b0 = $code - 2*floor($code/2)
    let b1 = floor($code/2) - 2*floor($code/4)
    let b2 = floor($code/4) - 2*floor($code/8)
    let b3 = floor($code/8) - 2*floor($code/16)
    let b4 = floor($code/16) - 2*floor($code/32)
    let b5 = floor($code/32) - 2*floor($code/64)
    alter et0 gain = $&b0
    alter et1 gain = $&b1
    alter et2 gain = $&b2
    alter et3 gain = $&b3
    alter et4 gain = $&b4
    alter et5 gain = $&b5
    dc temp -40 125 5
    wrdata tc_code_$code v(vref)
  end
end
.endc
.end
