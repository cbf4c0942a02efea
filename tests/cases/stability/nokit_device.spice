* nokit_device.spice  a device model that no kit has
.subckt opamp vdd vss pbias inp inn out
xmi1_0 d1 inn tail tail nokit__pfet w=10 l=5
xmcc_0 d2 out d2 d2 nokit__pfet w=20 l=20
.ends

.subckt vthref vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5
xamp vdd vss pbias v25 p vref opamp
.ends
