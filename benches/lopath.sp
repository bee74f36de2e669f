Alpmix LO path bench
.include $ROOT/benches/sources.inc
.option num_threads=1

* Supply and ammeters
vsup vdd 0 {vdd}
vmeas_lo vdd vdd_lo 0
vmeas_div_vdd vdd_lo vdd_div 0
vmeas_div vddsw vddsw_div 0

* LO at twice the carrier from 50 ohm
.param f_lo_input=867.84e6
vlo lo_src 0 pulse(0 {vdd} 0.5n 50p 50p {0.5/f_lo_input-50p} {1/f_lo_input})
rlo lo_src lo 50

* Enables, then release the reset of the RF node
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
vdrv drv_en 0 pwl(0 0 8n 0 8.05n {vdd})
vrst rst 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)

* Mid-scale DAC codes
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* LO path
xdiv lo en vddsw_div vdd_div 0 di dib dq dqb lo_div alpmix_lo_divider
xdrv di dib dq dqb en drv_en ph0 ph1 ph2 ph3 vddsw vdd_lo 0 alpmix_lo_driver
xclk seq_clk lo_div vdd 0 sg13g2_buf_1

* Mixer with its RF source
vrf rf_src 0 0
rrf rf_src rf 50
xrf rf rf_node vcm rst 0 alpmix_rf_input
xsw rf_node ph0 ph1 ph2 ph3 bb_ip bb_qn bb_in bb_qp
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo 0
+ alpmix_switch_array

* Load the baseband nodes as the TIA inputs do
* Each node sees CBB, the input pair's gate and its wire, and about Zbb to the common mode.
vvcm vcm 0 {vdd/4}
.param zbb=240
xcbb_ip bb_ip 0 cap_cmim w=100u l=100u
xcbb_qn bb_qn 0 cap_cmim w=100u l=100u
xcbb_in bb_in 0 cap_cmim w=100u l=100u
xcbb_qp bb_qp 0 cap_cmim w=100u l=100u
cin_ip bb_ip 0 1.9p
cin_qn bb_qn 0 1.9p
cin_in bb_in 0 1.9p
cin_qp bb_qp 0 1.9p
rbb_ip bb_ip vcm {zbb}
rbb_qn bb_qn vcm {zbb}
rbb_in bb_in vcm {zbb}
rbb_qp bb_qp vcm {zbb}

* Find the switch threshold
* A diode-connected finger of the main switch, source at the common mode, fed with 100 nA times W/L.
vrep_supply rep_supply 0 {vdd}
vrep_source rep_source 0 {vdd/4}
irep rep_supply threshold {100n*16/0.13}
xrep threshold threshold rep_source 0 sg13_lv_nmos w=16u l=0.13u ng=1

.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(xdiv.clk) v(xdiv.clkb) v(lo) v(vddsw) v(vdd) v(threshold)
+ v(di) v(dib) v(dq) v(dqb) v(lo_div) i(vmeas_lo) i(vmeas_div) i(vmeas_div_vdd)
tran 5p 30n 0 5p
rusage time
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let clk = v(xdiv.clk)
let clkb = v(xdiv.clkb)
let lo = v(lo)
let di = v(di)
let dib = v(dib)
let dq = v(dq)
let dqb = v(dqb)
let lo_div = v(lo_div)
let rail = v(vddsw)
let supply = v(vdd)
let threshold = v(threshold)
let i_lo = i(vmeas_lo)
let i_div = i(vmeas_div) + i(vmeas_div_vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lopath.dat ph0 ph1 ph2 ph3 clk clkb lo di dib dq dqb lo_div rail supply threshold i_lo i_div
.endc
.end
