Alpmix LO leakage bench
.include $ROOT/spice/alpmix.spice
.include $ROOT/benches/awake.inc
* KLU solves the whole receiver about a tenth faster than the default solver
.option num_threads=1 klu

* Quiet antenna
vrf rf_src 0 0
rrf rf_src rf 50

* The bench wakes the core at 1 ns and releases the TIA reset at 50 ns (benches/awake.inc), and
* the window is the last 22 LO periods. In six mismatch samples at typical, windows ending at 150
* to 200 ns read within 0.35 dB of each other: close enough for the untrimmed figure, to be looked
* at again for the trimmed one.
.control
save v(rf) v(vdd) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)
tran 50p 180n
rusage time
let rf = v(rf)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata leak.dat rf ph0 ph1 ph2 ph3 supply
.endc
.end
