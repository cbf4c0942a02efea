* models_fet.spice  MOS subcircuits in the form of the combined sky130A set

.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5}
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w} nf = {nf}
* + deltox = sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.10*8/l+0.90)+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__nfet_g5v0d10v5

* oxide mismatch left active
.subckt  nfet_oxide  d g s b  mult=1
.param  l = 1 w = 1
Mnfet_oxide  d g s b nhv_model l = {l} w = {w}
+ deltox = {sw_mm_tox_hv*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends nfet_oxide

* a distribution that the budget does not read
.subckt  nfet_uniform  d g s b  mult=1
.param  l = 1 w = 1
Mnfet_uniform  d g s b nhv_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AUNIF(0,1.0,1)/sqrt(l*w*mult)}
.ends nfet_uniform

* divided by the root of a size that the budget does not know
.subckt  nfet_perimeter  d g s b  mult=1
.param  l = 1 w = 1
Mnfet_perimeter  d g s b nhv_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*nf)}
.ends nfet_perimeter
