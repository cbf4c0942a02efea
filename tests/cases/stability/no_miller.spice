* no_miller.spice  op-amp without its Miller capacitor
.subckt opamp vdd vss pbias inp inn out
xmi1_0 d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5
xm6_0 out d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10
.ends

.subckt vthref vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5
xamp vdd vss pbias v25 p vref opamp
.ends
