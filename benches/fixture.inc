* Alpmix bench fixture: the receiver with its sequencer, woken through en
.include $ROOT/benches/drive.inc

* Receiver
xdut rf lo en ibias
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ out_ip out_in out_qp out_qn ready vdd_lo vdd_tia vdd_bias vdd_logic 0 alpmix_core
