# 0.6 um segments leave a body of 0.44 um, below the kit's 0.5 um
cell:       resistor_array_test
kit:        sky130A
primitive:  resistor_array
device:     res
unit:       {w: 0.35, l: 0.6}
ratios:     [2, 2]
pins:       [vss, ea, eb, pa, pb]
nets:
  rail:  vss
  ends:  [[ea, eb], [pa, pb]]
