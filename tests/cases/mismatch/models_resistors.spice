* models_resistors.spice  resistor subcircuits in the form of the combined sky130A set

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
+ 
.param  leff = {l-0.0592}
+ rhead = {100*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {2000*leff/w*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+0.01*abs(v(t1,t2)))*
+ (1.2)}
.ends sky130_fd_pr__res_xhigh_po

* body alone, without heads
.subckt  res_bare r0 r1 sub mult=1
.param  rbody = {2000*l/w*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
+ rhead = {100*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
rbody r0 r1 resbody r = {rbody}
.ends res_bare
