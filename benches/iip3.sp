Alpmix out-of-band IIP3 bench
.include $ROOT/spice/alpmix.spice
.include $ROOT/benches/fixture.inc
.option num_threads=1

* Enable at 5 ns from an en-low operating point
ven en 0 pwl(0 0 5n 0 5.05n {vdd})

* Two blockers at 20 and 36 MHz offset, IM3 at +4 MHz
* A weak pilot at -4 MHz gives the in-band gain for the IM3 product.
.param f_carrier=433.92e6 blocker_emf=112.5m pilot_emf=6.325m
vrf rf_src 0 sin(0 {blocker_emf} {f_carrier+20e6} 0 0 0)
vrf2 rf_src2 rf_src sin(0 {blocker_emf} {f_carrier+36e6} 0 0 0)
vrf3 rf_src3 rf_src2 sin(0 {pilot_emf} {f_carrier-4e6} 0 0 0)
rrf rf_src3 rf 50

.control
save v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(ready) v(vdd)
tran 50p 460n
rusage time
let rf = v(rf)
let out_ip = v(out_ip)
let out_in = v(out_in)
let out_qp = v(out_qp)
let out_qn = v(out_qn)
let ready = v(ready)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata iip3.dat rf out_ip out_in out_qp out_qn ready supply
.endc
.end
