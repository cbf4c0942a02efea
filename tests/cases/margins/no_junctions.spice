* no_junctions.spice  a netlist written before junctions were given
.subckt leaf vdd vss a b
xm1_0 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm2_0 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10
.ends
