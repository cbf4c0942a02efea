* small.spice  two cells for the insertion of lead sources
.subckt inner vdd vss in out
xma_0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xma_1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xmb_0 out bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
xr1 vdd bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
.ends
.subckt top vdd vss in out
xcore vdd vss in mid inner
xmc_0 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends
