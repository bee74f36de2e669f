Alpmix power-down bench
.include $ROOT/spice/alpmix.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/build/alpmix_sequencer_cells.spice
.option num_threads=1

* Wake at 5 ns, sleep again at 230 ns
ven en 0 pwl(0 0 5n 0 5.05n {vdd} 230n {vdd} 230.05n 0)
rrf rf 0 50

* Sequencer as synthesised kit cells, held in reset
* lo_div is low while the divider is unpowered, so the clock pin is tied low.
vmeas_seq vdd vdd_seq 0
xseq_cells 0 en seq_bias_en seq_drv_en seq_tia_rst seq_ready vdd_seq 0 alpmix_sequencer_cells

.control
save v(ready) v(vdd) i(vsup) i(vmeas_lo) i(vmeas_tia) i(vmeas_bias) i(vmeas_logic) i(vmeas_ibias) i(vmeas_seq)
tran 50p 300n
rusage time
let ready = v(ready)
let supply = v(vdd)
let idd = -i(vsup)
let i_lo = -i(vmeas_lo)
let i_tia = -i(vmeas_tia)
let i_bias = -i(vmeas_bias)
let i_logic = -i(vmeas_logic)
let i_ibias = -i(vmeas_ibias)
let i_seq = -i(vmeas_seq)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pdn.dat ready idd i_lo i_tia i_bias i_logic i_ibias i_seq supply

* Solve the sleeping state with the LO pin low
op
let total = -i(vsup) * 1e6
let lo = -i(vmeas_lo) * 1e6
let tia = -i(vmeas_tia) * 1e6
let bias = -i(vmeas_bias) * 1e6
let logic = -i(vmeas_logic) * 1e6
let ibias = -i(vmeas_ibias) * 1e6
let seq = -i(vmeas_seq) * 1e6
echo "sleep lo_low total_ua $&total lo_ua $&lo tia_ua $&tia bias_ua $&bias logic_ua $&logic ibias_ua $&ibias seq_ua $&seq"

* Solve it again with the LO pin high
let high = v(vdd)
alter @vlo[pulse] = [ $&high $&high 0.5n 50p 50p 0.5n 1n ]
op
let total = -i(vsup) * 1e6
let lo = -i(vmeas_lo) * 1e6
let tia = -i(vmeas_tia) * 1e6
let bias = -i(vmeas_bias) * 1e6
let logic = -i(vmeas_logic) * 1e6
let ibias = -i(vmeas_ibias) * 1e6
let seq = -i(vmeas_seq) * 1e6
echo "sleep lo_high total_ua $&total lo_ua $&lo tia_ua $&tia bias_ua $&bias logic_ua $&logic ibias_ua $&ibias seq_ua $&seq"
.endc
.end
