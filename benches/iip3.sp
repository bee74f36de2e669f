Alpmix out-of-band IIP3 bench
.include $ROOT/spice/alpmix.spice
.include $ROOT/benches/awake.inc
* KLU solves the whole receiver about a tenth faster than the default solver
.option num_threads=1 klu
* At signoff's reltol of 1e-3 the differential outputs wander by about 0.3 mV, which put the empty
* bins only 14 dB under the IM3 product of -36 dBm blockers. The lower level runs at 5e-4, and the
* upper one, whose product is 18 dB stronger, at 1e-3, because 5e-4 costs twice the time points.
.option reltol=5e-4

* Two blockers at 20 and 36 MHz offset, IM3 at +4 MHz
* The blockers run at -36 dBm, then at -30 dBm of available power. The pilot at -4 MHz gives the
* in-band gain, and is held at -80 dBm because its image lands in the IM3 bin.
.param f_carrier=433.92e6 blocker_emf=10.024m pilot_emf=63.25u
vrf rf_src 0 sin(0 {blocker_emf} {f_carrier+20e6} 0 0 0)
vrf2 rf_src2 rf_src sin(0 {blocker_emf} {f_carrier+36e6} 0 0 0)
vrf3 rf_src3 rf_src2 sin(0 {pilot_emf} {f_carrier-4e6} 0 0 0)
rrf rf_src3 rf 50

* The bench wakes the core at 1 ns and releases the TIA reset at 50 ns (benches/awake.inc), and
* the window is the last IF period, from 150 ns, once the outputs have stopped drifting.
.control
save v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)
set wr_singlescale
set wr_vecnames
option numdgt=9

* Run the lower level
echo "iip3: blockers at -36 dBm"
tran 50p 400n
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
wrdata iip3_low.dat rf out_ip out_in out_qp out_qn ph0 ph1 ph2 ph3 supply

* Run the upper level, 6 dB up
echo "iip3: blockers at -30 dBm"
alterparam blocker_emf = 20m
reset
option reltol=1e-3
tran 50p 400n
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
wrdata iip3_high.dat rf out_ip out_in out_qp out_qn ph0 ph1 ph2 ph3 supply
.endc
.end
