# ---------------------------------------------------------------------------
# mirror_test.yaml  cascoded NMOS 1:1:4 mirror test cell
# ---------------------------------------------------------------------------

cell:       mirror_test
kit:        sky130A
primitive:  mirror
device:     nmos
unit:       {w: 2.0, l: 2.0}
ratios:     [1, 1, 4]
trim_bits:  0
pins:       [vss, vg, d0, d1, d2]
nets:
  rail:          vss
  gate:          vg
  outputs:       [d0, d1, d2]
