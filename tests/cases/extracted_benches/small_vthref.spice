* small_vthref.spice  two-level vthref for the probe check
* The generator holds n2v, which the startup bench probes, and a wiring
* capacitor between n2v and tg0.

.subckt ptat_generator vdd vss nbias pbias v25
xmd111_0 n2v n2v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10
xmg211_0 n2v nbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20
xmsw0_0 tg0 vdd n2v vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmg25_0 v25 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
Cw0 n2v tg0 2.5f
Cw1 n2v vss 1e-15
.ends ptat_generator

.subckt vthref vdd vss vref
xptat vdd vss nbias pbias v25 ptat_generator
xmn nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
xmp pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
rout v25 vref 1k
.ends vthref
