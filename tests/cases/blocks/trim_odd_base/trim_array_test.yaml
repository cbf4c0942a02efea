# a base of three units and bit 0 would both need the centre
cell:       trim_array_test
kit:        sky130A
primitive:  trim_array
device:     nmos
unit:       {w: 1.0, l: 10.0}
ratios:     [3]
trim_bits:  2
pins:       [vss, d, g, t0, t1]
nets:
  rail:       vss
  drain:      d
  gate:       g
  bit_gates:  [t0, t1]
