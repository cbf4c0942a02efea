* missing_ps.spice  one MOS instance without ps
.subckt leaf vdd vss a b
xm1_0 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
xm2_0 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=1.5 as=1.5 pd=10.6
.ends
