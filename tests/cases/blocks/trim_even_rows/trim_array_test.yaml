# two rows have no middle row for bit 0
cell:       trim_array_test
kit:        sky130A
primitive:  trim_array
device:     nmos
unit:       {w: 1.0, l: 10.0}
ratios:     [2]
trim_bits:  6
rows:       2
pins:       [vss, d, g, t0, t1, t2, t3, t4, t5]
nets:
  rail:       vss
  drain:      d
  gate:       g
  bit_gates:  [t0, t1, t2, t3, t4, t5]
