* continued.spice  junctions on a continuation line
.subckt leaf vdd vss a b
xm1_0 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
+ ad=0.6 as=0.6 pd=4.6 ps=4.6
.ends
