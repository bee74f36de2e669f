Alpmix LO leakage bench
.include $ROOT/spice/alpmix.spice
.include $ROOT/benches/fixture.inc
.option num_threads=1

* Enable at 5 ns from an en-low operating point
ven en 0 pwl(0 0 5n 0 5.05n {vdd})

* Quiet antenna
vrf rf_src 0 0
rrf rf_src rf 50

.control
save v(rf) v(ready) v(vdd) v(xdut.xanalog.ph0) v(xdut.xanalog.ph1) v(xdut.xanalog.ph2) v(xdut.xanalog.ph3)
tran 50p 260n
rusage time
let rf = v(rf)
let ready = v(ready)
let ph0 = v(xdut.xanalog.ph0)
let ph1 = v(xdut.xanalog.ph1)
let ph2 = v(xdut.xanalog.ph2)
let ph3 = v(xdut.xanalog.ph3)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata leak.dat rf ready ph0 ph1 ph2 ph3 supply
.endc
.end
