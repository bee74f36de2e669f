Alpmix wake-up bench
.include $ROOT/spice/alpmix.spice
.include $ROOT/benches/fixture.inc
* KLU solves the whole receiver about a tenth faster than the default solver
.option num_threads=1 klu

* Enable at 5 ns from an en-low operating point
ven en 0 pwl(0 0 5n 0 5.05n {vdd})

* Quiet antenna
rrf rf 0 50

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(ready) i(vsup) v(vdd)
+ v(xdut.xanalog.ph0) v(xdut.xanalog.ph1) v(xdut.xanalog.ph2) v(xdut.xanalog.ph3)
+ v(xdut.xanalog.bb_ip) v(xdut.xanalog.bb_in) v(xdut.xanalog.bb_qp) v(xdut.xanalog.bb_qn) v(xdut.xanalog.vref)
* 350 ns, so that ready (near 240 ns after the start) and the 50 ns of flat tail after the slowest
* corner's settling (near 225 ns, ss at 1.32 V and 105 C) both fall inside the run
tran 50p 350n
rusage time
let out_cm = (v(out_ip) + v(out_in) + v(out_qp) + v(out_qn)) / 4
let in_cm = (v(xdut.xanalog.bb_ip) + v(xdut.xanalog.bb_in) + v(xdut.xanalog.bb_qp) + v(xdut.xanalog.bb_qn)) / 4
let vref = v(xdut.xanalog.vref)
let ready = v(ready)
let idd = -i(vsup)
let ph0 = v(xdut.xanalog.ph0)
let ph1 = v(xdut.xanalog.ph1)
let ph2 = v(xdut.xanalog.ph2)
let ph3 = v(xdut.xanalog.ph3)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat out_cm in_cm vref ready idd ph0 ph1 ph2 ph3 supply
.endc
.end
