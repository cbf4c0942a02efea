# two members with odd unit counts
cell:       matched_array_test
kit:        sky130A
primitive:  matched_array
device:     nmos
unit:       {w: 4.0, l: 3.2}
stack:      2
rows:       3
ratios:     {ma: 1, mb: 3, mc: 4, md: 6}
pins:       [vss, da, ga, sa, db, gb, sb, dc, gc, sc, dd, gd, sd]
nets:
  rail:  vss
  members:
    ma:  {drain: da, gate: ga, source: sa}
    mb:  {drain: db, gate: gb, source: sb}
    mc:  {drain: dc, gate: gc, source: sc}
    md:  {drain: dd, gate: gd, source: sd}
