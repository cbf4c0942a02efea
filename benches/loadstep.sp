* loadstep.sp  ibias0 stepped from 0.6 V to VDD and back
* The other outputs stay at 0.6 V and vref carries its 1 pF load. The
* waveforms go to loadstep.txt, which benches/loadstep_post.py judges.

xdut vdd 0 vref ibias0 ibias1 ibias2 ibias3 trim0 trim1 trim2 trim3 trim4 trim5 vthref
vdd vdd 0 {vdd}
cload vref 0 1p

* stepped output, 100 ns edges
vb0 ibias0 0 pwl(0 0.6 20u 0.6 20.1u {vdd} 120u {vdd} 120.1u 0.6 220u 0.6)

* held outputs
vb1 ibias1 0 0.6
vb2 ibias2 0 0.6
vb3 ibias3 0 0.6

* nominal code 32
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 vdd 0
* Trapezoidal steps ring on the capacitive current of the stepped and held
* sources, which reads as a lasting offset of about 0.5 % on the outputs.
.options method=gear

.control
save v(ibias0) i(vb0) i(vb1) i(vb2) i(vb3) v(vref)
tran 20n 220u 0 20n
let step_v = v(ibias0)
let out0_na = -i(vb0) * 1e9
let out1_na = -i(vb1) * 1e9
let out2_na = -i(vb2) * 1e9
let out3_na = -i(vb3) * 1e9
let vref_v = v(vref)
set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata loadstep.txt step_v out0_na out1_na out2_na out3_na vref_v
.endc
.end
