Alpmix power-down bench, waking copy
.include $ROOT/spice/alpmix.spice
.include $ROOT/benches/fixture.inc
* KLU solves the whole receiver about a tenth faster than the default solver
.option num_threads=1 klu

* Wake at 5 ns and sleep again at 260 ns, after ready at every corner
ven en 0 pwl(0 0 5n 0 5.05n {vdd} 260n {vdd} 260.05n 0)
rrf rf 0 50

.control
save v(ready) v(vdd) i(vmeas_lo) i(vmeas_tia) i(vmeas_bias) i(vmeas_logic) i(vmeas_ibias)
tran 50p 290n
rusage time
let ready = v(ready)
let supply = v(vdd)
let i_lo = i(vmeas_lo)
let i_tia = i(vmeas_tia)
let i_bias = i(vmeas_bias)
let i_logic = i(vmeas_logic)
let i_ibias = i(vmeas_ibias)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pdn_wake.dat ready supply i_lo i_tia i_bias i_logic i_ibias
.endc
.end
