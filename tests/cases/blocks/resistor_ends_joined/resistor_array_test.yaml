# both ends of the first resistor on one net
cell:       resistor_array_test
kit:        sky130A
primitive:  resistor_array
device:     res
unit:       {w: 0.35, l: 50.0}
ratios:     [2, 2]
pins:       [vss, ea, pa, pb]
nets:
  rail:  vss
  ends:  [[ea, ea], [pa, pb]]
