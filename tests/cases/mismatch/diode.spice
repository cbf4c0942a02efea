* diode.spice  diode-connected nfet over a resistor, for the ngspice check
.subckt cell out vss
xm out out mid mid sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xr mid vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
.ends
