Alpmix power-down bench, sleeping copies
.include $ROOT/spice/alpmix.spice
.include $ROOT/build/alpmix_sequencer_cells.spice
.include $ROOT/benches/sources.inc
* KLU, measured about a tenth faster than the default solver on a whole-receiver transient
.option num_threads=1 klu

* Sleeping receiver with the sequencer as synthesised kit cells
.subckt sleeper lo_level vdd
vmeas_lo vdd vdd_lo 0
vmeas_tia vdd vdd_tia 0
vmeas_bias vdd vdd_bias 0
vmeas_logic vdd vdd_logic 0
vmeas_seq vdd vdd_seq 0
vmeas_ibias vdd ibias_top 0
xibias ibias_top ibias bench_ibias
rlo lo_level lo 50
rrf rf 0 50
xanalog rf lo 0 ibias
+ code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0
+ out_ip out_in out_qp out_qn ready seq_clk seq_en seq_bias_en seq_drv_en seq_tia_rst seq_ready
+ vdd_lo vdd_tia vdd_bias vdd_logic 0 alpmix_analog
xsequencer seq_clk seq_en seq_bias_en seq_drv_en seq_tia_rst seq_ready vdd_seq 0 alpmix_sequencer_cells
vcode code_hi 0 {vdd}
cout_ip out_ip 0 2p
cout_in out_in 0 2p
cout_qp out_qp 0 2p
cout_qn out_qn 0 2p
.ends sleeper

* Hold the LO pin high on one copy and low on the other
vsup vdd 0 {vdd}
vlo_high lo_high 0 {vdd}
xsleep_high lo_high vdd sleeper
xsleep_low 0 vdd sleeper

.control
tran 2n 1u
rusage time
let high_lo = i(v.xsleep_high.vmeas_lo)
let high_tia = i(v.xsleep_high.vmeas_tia)
let high_bias = i(v.xsleep_high.vmeas_bias)
let high_logic = i(v.xsleep_high.vmeas_logic)
let high_seq = i(v.xsleep_high.vmeas_seq)
let high_ibias = i(v.xsleep_high.vmeas_ibias)
let low_lo = i(v.xsleep_low.vmeas_lo)
let low_tia = i(v.xsleep_low.vmeas_tia)
let low_bias = i(v.xsleep_low.vmeas_bias)
let low_logic = i(v.xsleep_low.vmeas_logic)
let low_seq = i(v.xsleep_low.vmeas_seq)
let low_ibias = i(v.xsleep_low.vmeas_ibias)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pdn_sleep.dat high_lo high_tia high_bias high_logic high_seq high_ibias low_lo low_tia low_bias low_logic low_seq low_ibias
.endc
.end
