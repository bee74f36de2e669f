* Alpmix bench drive: supply, block ammeters, LO, reference current and mid-scale codes

* Supply and block ammeters
vsup vdd 0 {vdd}
vmeas_lo vdd vdd_lo 0
vmeas_tia vdd vdd_tia 0
vmeas_bias vdd vdd_bias 0
vmeas_logic vdd vdd_logic 0

* LO at twice the carrier from 50 ohm
.param f_lo_input=867.84e6
vlo lo_src 0 pulse(0 {vdd} 0.5n 50p 50p {0.5/f_lo_input-50p} {1/f_lo_input})
rlo lo_src lo 50

* Reference current with compliance
.include $ROOT/benches/sources.inc
vmeas_ibias vdd ibias_top 0
xibias ibias_top ibias bench_ibias

* Mid-scale DAC codes
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* Output loads
cout_ip out_ip 0 2p
cout_in out_in 0 2p
cout_qp out_qp 0 2p
cout_qn out_qn 0 2p
