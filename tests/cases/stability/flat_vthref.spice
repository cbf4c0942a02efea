* flat_vthref.spice  top cell as a flat extraction names it, no op-amp cell
* The input pair sits on the top-level net p, the Miller capacitor on vref,
* and X5 is a dummy with every terminal on one net.
.subckt vthref vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5
X0 xamp_d1 p xamp_tail xamp_tail sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=20.6 as=3 ps=20.6 w=10 l=5
X1 xamp_d2 v25 xamp_tail xamp_tail sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=20.6 as=3 ps=20.6 w=10 l=5
X2 xamp_d1 p xamp_tail xamp_tail
+ sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=20.6 as=3 ps=20.6 w=10 l=5
X3 xamp_d2 vref xamp_d2 xamp_d2 sky130_fd_pr__pfet_g5v0d10v5 ad=6 pd=40.6 as=6 ps=40.6 w=20 l=20
X4 vref xamp_d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.75 pd=5.6 as=0.75 ps=5.6 w=2.5 l=20
X5 xamp_d2 xamp_d2 xamp_d2 xamp_d2 sky130_fd_pr__pfet_g5v0d10v5 ad=6 pd=40.6 as=0 ps=0 w=20 l=20
X6 vref vref p vss sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=20.6 as=3 ps=20.6 w=10 l=10
X7 p vref vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=20
Cw0 p xamp_d1 1.2e-15
.ends
