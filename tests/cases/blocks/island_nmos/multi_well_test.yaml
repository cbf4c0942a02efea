# islands of NMOS
cell:       multi_well_test
kit:        sky130A
primitive:  island_set
device:     nmos
unit:       {w: 5.0, l: 10.0}
ratios:     {m1a: 2, m1b: 8, m2b: 8}
pins:       [vdd, vss, n1, n3, nbias, start]
nets:
  substrate:  vss
  members:
    m1a:  {drain: nbias, gate: start, source: n3, body: n3}
    m1b:  {drain: n1, gate: n1, source: vdd, body: vdd}
    m2b:  {drain: start, gate: start, source: n1, body: n1}
