# the second resistor names one end only
cell:       resistor_array_test
kit:        sky130A
primitive:  resistor_array
device:     res
unit:       {w: 0.35, l: 50.0}
ratios:     [2, 2]
pins:       [vss, ea, eb, pa]
nets:
  rail:  vss
  ends:  [[ea, eb], [pa]]
