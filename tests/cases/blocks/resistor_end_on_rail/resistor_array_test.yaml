# an end on the rail would make the resistor a dummy
cell:       resistor_array_test
kit:        sky130A
primitive:  resistor_array
device:     res
unit:       {w: 0.35, l: 50.0}
ratios:     [2, 2]
pins:       [vss, ea, pa, pb]
nets:
  rail:  vss
  ends:  [[ea, vss], [pa, pb]]
