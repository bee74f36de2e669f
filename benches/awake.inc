* Alpmix bench fixture: the receiver's analog core, woken by the bench without its sequencer
* For the benches whose figures are steady-state ones (leakage, intermodulation). The core starts
* from the operating point of the sleeping receiver, which converges at every corner and sample,
* and the bench raises en, bias_en and drv_en at 1 ns and releases the TIA reset at 50 ns, after
* the bias lines have settled. This skips the 200 ns of sequencer counts that a run through the
* sequencer needs; the wake-up itself is judged by the wake, tone and pdn benches, which run the
* sequencer. An operating point of the awake core failed to converge in two of ten mismatch samples.
.include $ROOT/benches/drive.inc
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
vseq_bias_en seq_bias_en 0 pwl(0 0 1n 0 1.05n {vdd})
vseq_drv_en seq_drv_en 0 pwl(0 0 1n 0 1.05n {vdd})
vseq_tia_rst seq_tia_rst 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
* ready is not read by these benches
vseq_ready seq_ready 0 0

* Receiver core
xdut rf lo en ibias
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ out_ip out_in out_qp out_qn ready seq_clk seq_en seq_bias_en seq_drv_en seq_tia_rst seq_ready
+ vdd_lo vdd_tia vdd_bias vdd_logic 0 alpmix_analog
