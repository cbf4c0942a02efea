* opamp_without_inn.spice  inverting input renamed
.subckt opamp vdd vss pbias inp inm out
xmi1_0 d1 inm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5
xmcc_0 d2 out d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20
.ends

.subckt vthref vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5
xamp vdd vss pbias v25 p vref opamp
.ends
