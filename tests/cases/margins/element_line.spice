* element_line.spice  a MOS written as an element line
.subckt leaf vdd vss a b
m1 a a vss vss nfet w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u
.ends
