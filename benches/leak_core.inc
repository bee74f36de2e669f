* Alpmix leakage fixture: the analog core woken by sources, with a source on every code bit
* The wake sources are those of benches/awake.inc. The code sources start at mid-scale (16), and
* the leak command sets each bit with alter while the transient is paused.
.include $ROOT/benches/drive.inc
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
vseq_bias_en seq_bias_en 0 pwl(0 0 1n 0 1.05n {vdd})
vseq_drv_en seq_drv_en 0 pwl(0 0 1n 0 1.05n {vdd})
vseq_tia_rst seq_tia_rst 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
vseq_ready seq_ready 0 0

* Quiet antenna
vrf rf_src 0 0
rrf rf_src rf 50

* Code bits at mid-scale
vbit_ip4 code_ip4 0 {vdd}
vbit_ip3 code_ip3 0 0
vbit_ip2 code_ip2 0 0
vbit_ip1 code_ip1 0 0
vbit_ip0 code_ip0 0 0
vbit_qn4 code_qn4 0 {vdd}
vbit_qn3 code_qn3 0 0
vbit_qn2 code_qn2 0 0
vbit_qn1 code_qn1 0 0
vbit_qn0 code_qn0 0 0
vbit_in4 code_in4 0 {vdd}
vbit_in3 code_in3 0 0
vbit_in2 code_in2 0 0
vbit_in1 code_in1 0 0
vbit_in0 code_in0 0 0
vbit_qp4 code_qp4 0 {vdd}
vbit_qp3 code_qp3 0 0
vbit_qp2 code_qp2 0 0
vbit_qp1 code_qp1 0 0
vbit_qp0 code_qp0 0 0

* Receiver core
xdut rf lo en ibias
+ code_ip4 code_ip3 code_ip2 code_ip1 code_ip0 code_qn4 code_qn3 code_qn2 code_qn1 code_qn0
+ code_in4 code_in3 code_in2 code_in1 code_in0 code_qp4 code_qp3 code_qp2 code_qp1 code_qp0
+ out_ip out_in out_qp out_qn ready seq_clk seq_en seq_bias_en seq_drv_en seq_tia_rst seq_ready
+ vdd_lo vdd_tia vdd_bias vdd_logic 0 alpmix_analog
