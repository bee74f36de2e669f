Alpmix tone bench
.include $ROOT/spice/alpmix.spice
.include $ROOT/benches/awake.inc
* KLU solves the whole receiver about a tenth faster than the default solver
.option num_threads=1 klu
* Without XSPICE devices ngspice keeps its truncation tolerance of 7, at which the slow corner read an
* IRR of 35.8 dB and S11 of -14.49 dB. At 3 it read 53.6 and -14.23 dB, within 2 dB and 0.01 dB of
* a run at 1, for 1.4 times the time points of 7 and 0.64 times those of 1.
.option trtol=3

* Upper-sideband tone, 4 MHz above the carrier
.param f_rf=437.92e6 rf_emf=4m
vrf rf_src 0 sin(0 {rf_emf} {f_rf} 0 0 0)
rrf rf_src rf 50

* Find the switch threshold
* A diode-connected finger of the main switch, source at the common mode, fed with 100 nA times W/L.
vrep_supply rep_supply 0 {vdd}
vrep_source rep_source 0 {vdd/4}
irep rep_supply threshold {100n*16/0.13}
xrep threshold threshold rep_source 0 sg13_lv_nmos w=16u l=0.13u ng=1

* The core is woken by sources (benches/awake.inc), without the co-simulated sequencer, whose
* XSPICE devices would double the time points. The post-step shows that the outputs settled
* before the last IF period, which it measures.
.control
save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
+ v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(vdd) v(threshold)
tran 50p 460n
rusage time
let rf = v(rf)
let rf_src = v(rf_src)
let out_ip = v(out_ip)
let out_in = v(out_in)
let out_qp = v(out_qp)
let out_qn = v(out_qn)
let idd = -i(vsup)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
let supply = v(vdd)
let threshold = v(threshold)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tone.dat rf rf_src out_ip out_in out_qp out_qn idd ph0 ph1 ph2 ph3 supply threshold
.endc
.end
