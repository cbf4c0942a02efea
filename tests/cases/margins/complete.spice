* complete.spice  two cells, junctions on every MOS instance
.subckt leaf vdd vss a b
xm1_0 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
xm2_0 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=1.5 as=1.5 pd=10.6 ps=10.6
xr1 vdd a vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
.ends
.subckt top vdd vss out
xleaf vdd vss n out leaf
xm1_0 out n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=0.3 pd=4.6 ps=2.3
.ends
