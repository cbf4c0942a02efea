# a stacked ABBA pair
cell:       abba_test
kit:        sky130A
primitive:  abba_pair
device:     pmos
unit:       {w: 4.0, l: 2.0}
fingers:    2
stack:      2
ratios:     [1, 1]
trim_bits:  0
pins:       [vdd, vss, tail, ina, inb, da, db]
nets:
  rail:       vdd
  substrate:  vss
  source:     tail
  gates:      {a: ina, b: inb}
  drains:     {a: da, b: db}
