* rules.spice  nets for the nodeset rules of benches/nodeset.py
* sa joins two channels and nothing else, sb three channels, sc two
* channels and a gate. In blk, tb and tg follow trim0 alone, while a,
* like them, drives a gate but is also fed by a mirror.

.subckt top vdd vss out trim0
xb vdd vss mid trim0 blk
xma_0 out mid sa vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xma_1 sa mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmb_0 out mid sb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmb_1 sb mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmb_2 sb mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmc_0 out mid sc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmc_1 sc mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmd vss sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends

.subckt blk vdd vss mid trim0
xmi tb trim0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xmn tb trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xms tg trim0 mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmp tg tb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmt a tg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmm a mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmg vss a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmf mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xr vdd mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends
