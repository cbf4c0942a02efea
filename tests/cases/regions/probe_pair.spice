* probe_pair.spice  one device of each kind with known terminal voltages
.subckt probe_pair vdd nd ng pd pg nw
xmn_0 nd ng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
xmr_0 0 ng nd 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
xmp_0 pd pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xmw_0 nd nw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
.ends
