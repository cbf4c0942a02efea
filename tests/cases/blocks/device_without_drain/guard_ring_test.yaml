# ---------------------------------------------------------------------------
# guard_ring_test.yaml  substrate tie and well tie test cell
# ---------------------------------------------------------------------------

cell:       guard_ring_test
kit:        sky130A
primitive:  guard_ring
device:     nmos
unit:       {w: 2.0, l: 1.0}
ratios:     [1]
trim_bits:  0
pins:       [vss, vdd, gn, dn, gp, dp]
nets:
  nmos:     {rail: vss, source: vss, gate: gn}
  pmos:     {rail: vdd, source: vdd, gate: gp, drain: dp}
