Alpmix model inputs from the LO path and the switch array
.option num_threads=1

* Supply
vsup vdd 0 {vdd}

* LO at twice the carrier from 50 ohm
.param f_lo_input=867.84e6
vlo lo_src 0 pulse(0 {vdd} 0.5n 50p 50p {0.5/f_lo_input-50p} {1/f_lo_input})
rlo lo_src lo 50

* Enables
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
vdrv drv_en 0 pwl(0 0 8n 0 8.05n {vdd})

* Mid-scale DAC codes
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* LO path
xdiv lo en vddsw vdd 0 di dib dq dqb lo_div alpmix_lo_divider
xdrv di dib dq dqb en drv_en ph0 ph1 ph2 ph3 vddsw vdd 0 alpmix_lo_driver
xclk seq_clk lo_div vdd 0 sg13g2_buf_1

* Switch array between held nodes
* The TIA inputs hold about 34 pF each, so the baseband side is held by sources here. Each
* path sees delta across its switch, with opposite signs in the two halves of a pair, and
* the sources read its current.
.param vbb={vdd/4} delta=20m
vrf rf_node 0 {vbb}
vip bb_ip 0 {vbb+delta}
vin bb_in 0 {vbb-delta}
vqp bb_qp 0 {vbb+delta}
vqn bb_qn 0 {vbb-delta}
xsw rf_node ph0 ph1 ph2 ph3 bb_ip bb_qn bb_in bb_qp
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo 0
+ alpmix_switch_array

.control
save v(ph0) v(ph1) v(ph2) v(ph3) i(vip) i(vin) i(vqp) i(vqn) v(vdd)
tran 10p 20n
rusage time
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let i_ip = -i(vip)
let i_in = i(vin)
let i_qp = -i(vqp)
let i_qn = i(vqn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_switch.dat ph0 ph1 ph2 ph3 i_ip i_in i_qp i_qn supply
.endc
.end
