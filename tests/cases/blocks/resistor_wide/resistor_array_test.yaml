# a segment width that is not the kit's resistor width
cell:       resistor_array_test
kit:        sky130A
primitive:  resistor_array
device:     res
unit:       {w: 0.69, l: 50.0}
ratios:     [2, 2]
pins:       [vss, ea, eb, pa, pb]
nets:
  rail:  vss
  ends:  [[ea, eb], [pa, pb]]
