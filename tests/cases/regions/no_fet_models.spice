* no_fet_models.spice  model file without the 5 V MOS subcircuits
.subckt sky130_fd_pr__res_xhigh_po r0 r1 b w=1 l=1
rmain r0 r1 2000
.ends
