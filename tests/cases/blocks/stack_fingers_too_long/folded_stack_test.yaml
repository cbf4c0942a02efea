# two fingers each longer than a row
cell:       folded_stack_test
kit:        sky130A
primitive:  long_l
device:     pmos
unit:       {w: 0.42, l: 20.0}
stack:      60
fingers:    2
pins:       [vdd, vss, g, d]
nets:
  rail:       vdd
  substrate:  vss
  source:     vdd
  gate:       g
  drain:      d
