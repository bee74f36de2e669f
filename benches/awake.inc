* Alpmix bench fixture: the receiver's analog core held awake, without its sequencer
* For the benches whose figures are steady-state ones (leakage, intermodulation). The
* sequencer's outputs are tied to their final levels, so the run starts from the operating
* point of the awake receiver with a still LO and needs no 200 ns wake-up. The wake-up itself is
* judged by the wake, tone and pdn benches, which run the sequencer.
.include $ROOT/benches/drive.inc
ven en 0 {vdd}
vseq_bias_en seq_bias_en 0 {vdd}
vseq_drv_en seq_drv_en 0 {vdd}
vseq_tia_rst seq_tia_rst 0 0
vseq_ready seq_ready 0 {vdd}

* Receiver core
xdut rf lo en ibias
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ out_ip out_in out_qp out_qn ready seq_clk seq_en seq_bias_en seq_drv_en seq_tia_rst seq_ready
+ vdd_lo vdd_tia vdd_bias vdd_logic 0 alpmix_analog
