* no_opamp.spice  top cell without the op-amp subcircuit
.subckt vthref vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5
xmr2_0 vref vref p vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
.ends
