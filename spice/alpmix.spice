* Alpmix receiver top level

* Analog blocks and the sequencer's interface cells
.subckt alpmix_analog rf lo en ibias
+ code_ip4 code_ip3 code_ip2 code_ip1 code_ip0 code_qn4 code_qn3 code_qn2 code_qn1 code_qn0
+ code_in4 code_in3 code_in2 code_in1 code_in0 code_qp4 code_qp3 code_qp2 code_qp1 code_qp0
+ out_ip out_in out_qp out_qn ready seq_clk seq_en seq_bias_en seq_drv_en seq_tia_rst seq_ready
+ vdd_lo vdd_tia vdd_bias vdd_logic vss

* RF input and mixer
xrf rf rf_node vcm tia_rst vss alpmix_rf_input
xsw rf_node ph0 ph1 ph2 ph3 bb_ip bb_qn bb_in bb_qp
+ code_ip4 code_ip3 code_ip2 code_ip1 code_ip0 code_qn4 code_qn3 code_qn2 code_qn1 code_qn0
+ code_in4 code_in3 code_in2 code_in1 code_in0 code_qp4 code_qp3 code_qp2 code_qp1 code_qp0 vss
+ alpmix_switch_array

* LO path
xdiv lo en vddsw vdd_lo vss di dib dq dqb lo_div alpmix_lo_divider
xdrv di dib dq dqb en drv_en ph0 ph1 ph2 ph3 vddsw vdd_lo vss alpmix_lo_driver

* Bias and baseband
xbias ibias en bias_en tia_rst vcm vref ib_i ib_q on onb vdd_bias vss alpmix_bias
xtia_i bb_ip bb_in out_ip out_in vcm vref ib_i on onb tia_rst vdd_tia vss alpmix_tia
xtia_q bb_qp bb_qn out_qp out_qn vcm vref ib_q on onb tia_rst vdd_tia vss alpmix_tia

* Sequencer interface buffers
xbuf_clk seq_clk lo_div vdd_logic vss sg13g2_buf_1
xbuf_en seq_en en vdd_logic vss sg13g2_buf_1
xbuf_bias bias_en seq_bias_en vdd_logic vss sg13g2_buf_1
xbuf_drv drv_en seq_drv_en vdd_logic vss sg13g2_buf_2
xbuf_rst tia_rst seq_tia_rst vdd_logic vss sg13g2_buf_4
xbuf_ready ready seq_ready vdd_logic vss sg13g2_buf_2

* Estimated loads of the routes between blocks
cw_en en vss 60f             ; pin to the divider, drivers, bias and sequencer buffer
cw_bias_en bias_en vss 30f   ; sequencer buffer to the bias block
cw_drv_en drv_en vss 40f     ; sequencer buffer to the four drivers
cw_tia_rst tia_rst vss 100f  ; to both TIAs, the rf input and the precharge
cw_vcm vcm vss 100f          ; wide precharge route to both TIAs and the rf input
cw_vref vref vss 40f         ; quiet reference to both CMFB amplifiers
cw_ib_i ib_i vss 30f         ; bias line to the I TIA
cw_ib_q ib_q vss 30f         ; bias line to the Q TIA
cw_on on vss 60f             ; enable to both TIAs
cw_onb onb vss 60f           ; enable to both TIAs
cw_ready ready vss 30f       ; buffer to the ready pin
.ends alpmix_analog

* Core with one supply pin a block group, sequencer from its RTL
.subckt alpmix_core rf lo en ibias
+ code_ip4 code_ip3 code_ip2 code_ip1 code_ip0 code_qn4 code_qn3 code_qn2 code_qn1 code_qn0
+ code_in4 code_in3 code_in2 code_in1 code_in0 code_qp4 code_qp3 code_qp2 code_qp1 code_qp0
+ out_ip out_in out_qp out_qn ready vdd_lo vdd_tia vdd_bias vdd_logic vss
xanalog rf lo en ibias
+ code_ip4 code_ip3 code_ip2 code_ip1 code_ip0 code_qn4 code_qn3 code_qn2 code_qn1 code_qn0
+ code_in4 code_in3 code_in2 code_in1 code_in0 code_qp4 code_qp3 code_qp2 code_qp1 code_qp0
+ out_ip out_in out_qp out_qn ready clk_buf en_buf bias_en_a drv_en_a tia_rst_a ready_a
+ vdd_lo vdd_tia vdd_bias vdd_logic vss alpmix_analog

* Bridge the clock and enable
aadc [clk_buf en_buf] [clk_d en_d] seq_adc
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Co-simulate the sequencer
aseq [clk_d en_d] [bias_en_d drv_en_d tia_rst_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/alpmix_sequencer.vvp"] delay=20p

* Bridge the outputs back to the buffers
adac [bias_en_d drv_en_d tia_rst_d ready_d] [bias_en_a drv_en_a tia_rst_a ready_a] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p input_load=1f)
.ends alpmix_core

* Macro with one supply
.subckt alpmix rf lo en ibias
+ code_ip4 code_ip3 code_ip2 code_ip1 code_ip0 code_qn4 code_qn3 code_qn2 code_qn1 code_qn0
+ code_in4 code_in3 code_in2 code_in1 code_in0 code_qp4 code_qp3 code_qp2 code_qp1 code_qp0
+ out_ip out_in out_qp out_qn ready vdd vss
xcore rf lo en ibias
+ code_ip4 code_ip3 code_ip2 code_ip1 code_ip0 code_qn4 code_qn3 code_qn2 code_qn1 code_qn0
+ code_in4 code_in3 code_in2 code_in1 code_in0 code_qp4 code_qp3 code_qp2 code_qp1 code_qp0
+ out_ip out_in out_qp out_qn ready vdd vdd vdd vdd vss alpmix_core
.ends alpmix
