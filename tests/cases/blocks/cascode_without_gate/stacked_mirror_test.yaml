# a cascode unit without its gate net
cell:       stacked_mirror_test
kit:        sky130A
primitive:  mirror
device:     nmos
unit:       {w: 5.0, l: 20.0}
stack:      3
cascode:    {w: 20.0, l: 5.0}
ratios:     [2, 2, 2, 2, 2]
pins:       [vss, ng, vcas, sr, s0, s1, s2, s3, ibias0, ibias1, ibias2, ibias3]
nets:
  rail:          vss
  gate:          ng
  inner:         [sr, s0, s1, s2, s3]
  outputs:       [ng, ibias0, ibias1, ibias2, ibias3]
