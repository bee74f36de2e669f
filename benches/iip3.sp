Alpmix out-of-band IIP3 bench
.include $ROOT/spice/alpmix.spice
.include $ROOT/benches/awake.inc
* KLU solves the whole receiver about a tenth faster than the default solver
.option num_threads=1 klu

* Two blockers at 20 and 36 MHz offset, IM3 at +4 MHz
* A weak pilot at -4 MHz gives the in-band gain for the IM3 product.
.param f_carrier=433.92e6 blocker_emf=112.5m pilot_emf=6.325m
vrf rf_src 0 sin(0 {blocker_emf} {f_carrier+20e6} 0 0 0)
vrf2 rf_src2 rf_src sin(0 {blocker_emf} {f_carrier+36e6} 0 0 0)
vrf3 rf_src3 rf_src2 sin(0 {pilot_emf} {f_carrier-4e6} 0 0 0)
rrf rf_src3 rf 50

* The bench wakes the core at 1 ns and releases the TIA reset at 50 ns (benches/awake.inc), and
* the window is the last IF period. In a run to 400 ns at typical, windows ending at 330 to 400 ns
* read within 0.3 dB of each other.
.control
save v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)
tran 50p 350n
rusage time
let rf = v(rf)
let out_ip = v(out_ip)
let out_in = v(out_in)
let out_qp = v(out_qp)
let out_qn = v(out_qn)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata iip3.dat rf out_ip out_in out_qp out_qn ph0 ph1 ph2 ph3 supply
.endc
.end
