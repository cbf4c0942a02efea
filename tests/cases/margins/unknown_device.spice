* unknown_device.spice  a MOS model that is not the kit's
.subckt leaf vdd vss a b
xm1_0 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
xm2_0 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends
