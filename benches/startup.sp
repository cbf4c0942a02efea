* startup.sp  start-up from a 10 us and a 1 ms VDD ramp
* For each code the reference operating point comes first, held in the
* running state by .nodeset, then the fast ramp starts from 0 V. The slow
* ramp runs at the nominal code only, because the trim array's capacitance
* matters on the fast ramp.
* Each run leaves startup_ref_N and startup_fast_N for every code and
* startup_slow_N for the nominal code, which benches/startup_post.py judges.

xdut vdd 0 vref vdd vdd vdd vdd trim0 trim1 trim2 trim3 trim4 trim5 vthref
cload vref 0 1p

* supply: full vdd while vop is 1, else a ramp of length v(ramp)
vop  opn  0 1
vrmp ramp 0 10u
bvdd vdd 0 v = {vdd} * max(v(opn), min(time / v(ramp), 1))

* trim pins
et0 trim0 0 vdd 0 0
et1 trim1 0 vdd 0 0
et2 trim2 0 vdd 0 0
et3 trim3 0 vdd 0 0
et4 trim4 0 vdd 0 0
et5 trim5 0 vdd 0 0

* branch probes, each at the W/L of its loop's diode unit
xpe dpe xdut.nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
vpe dpe 0 1
xpg dpg xdut.xptat.n2v 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
vpg dpg 0 1
xpp dpp xdut.pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
vpp dpp 0 0

* running state for the reference operating point, from the hand relations
* with the tt thresholds at -40 C (VthN 0.863 V, |VthP| 1.172 V, V25 0.35 V):
* nbias at VthN, pbias and start one and two |VthP| below vdd, P at V25 and
* vref at VthN + V25; the ramps start from the operating point at 0 V, where
* only the zero state exists
.nodeset v(xdut.nbias)=0.863 v(xdut.pbias)={vdd-1.172} v(xdut.start)={vdd-2.344}
+ v(xdut.p)=0.35 v(xdut.v25)=0.35 v(vref)=1.213

.control
set wr_singlescale
foreach code 32 0 63
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b4 = floor($code/16) - 2*floor($code/32)
  let b5 = floor($code/32) - 2*floor($code/64)
  alter et0 gain = $&b0
  alter et1 gain = $&b1
  alter et2 gain = $&b2
  alter et3 gain = $&b3
  alter et4 gain = $&b4
  alter et5 gain = $&b5

  alter vop dc = 1
  op
  wrdata startup_ref_$code v(vref) i(vpe) i(vpg) i(vpp)

  * The maximum steps keep the transients cheap. Without them ngspice
  * takes the print step as its largest.
  alter vop dc = 0
  alter vrmp dc = 10u
  tran 0.2u 400u 0 2u
  wrdata startup_fast_$code v(vref) i(vpe) i(vpg) i(vpp)

  if $code = 32
    alter vrmp dc = 1m
    tran 1u 1.4m 0 10u
    wrdata startup_slow_$code v(vref) i(vpe) i(vpg) i(vpp)
  end
end
.endc
.end
