* nested_opamp.spice  op-amp one level below the top cell
.subckt opamp vdd vss pbias inp inn out
xmtail_0 tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10
xmi1_0 d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5
xmi1_1 d1 inn tail tail
+ sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5
xmi2_0 d2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5
xml3_0 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10
xml4_0 d2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10
xm6_0 out d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10
xm7_0 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10
xmcc_0 d2 out d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20
.ends

.subckt core vdd vss pbias v25 p vref
xamp vdd vss pbias v25 p vref opamp
.ends

.subckt vthref vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5
xcore vdd vss pbias v25 p vref core
.ends
