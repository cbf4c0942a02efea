# a cascode unit on a long-L device
cell:       long_l_test
kit:        sky130A
primitive:  long_l
device:     nmos
unit:       {w: 2.0, l: 20.0}
fingers:    2
cascode:    {w: 2.0, l: 2.0}
ratios:     [1]
trim_bits:  0
pins:       [vss, s, g, d]
nets:
  rail:     vss
  source:   s
  gate:     g
  drain:    d
