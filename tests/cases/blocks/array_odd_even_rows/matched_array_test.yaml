# an odd member in an even number of rows
cell:       matched_array_test
kit:        sky130A
primitive:  matched_array
device:     nmos
unit:       {w: 4.0, l: 3.2}
stack:      2
rows:       2
ratios:     {ma: 1, mb: 2, mc: 4, md: 6}
pins:       [vss, da, ga, sa, db, gb, sb, dc, gc, sc, dd, gd, sd]
nets:
  rail:  vss
  members:
    ma:  {drain: da, gate: ga, source: sa}
    mb:  {drain: db, gate: gb, source: sb}
    mc:  {drain: dc, gate: gc, source: sc}
    md:  {drain: dd, gate: gd, source: sd}
