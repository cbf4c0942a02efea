# a mirror chooses its own rows from the kit's row length
cell:       mirror_test
kit:        sky130A
primitive:  mirror
device:     nmos
unit:       {w: 2.0, l: 2.0}
ratios:     [1, 1, 4]
trim_bits:  0
rows:       3
pins:       [vss, vg, vc, d0, d1, d2]
nets:
  rail:          vss
  gate:          vg
  cascode_gate:  vc
  outputs:       [d0, d1, d2]
