Alpmix model inputs from one TIA
.include $ROOT/benches/sources.inc
.option num_threads=1

* Supply and controls, TIAs biased with rst low
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbias_en bias_en 0 {vdd}
vrst rst 0 0
xibias vdd ibias bench_ibias
xbias ibias en bias_en rst vcm vref ib_i ib_q on onb vdd 0 alpmix_bias

* Differential drive from 2 ohm a side, centred on vref
* The ammeters carry the feedback current at DC, because nothing else reaches the inputs there.
ecm cm 0 vref 0 1
vd d 0 dc 0 ac 1
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp ap 2
rsn sn an 2
vap ap bb_ip 0
van an bb_in 0
xtia_i bb_ip bb_in out_ip out_in vcm vref ib_i on onb rst vdd 0 alpmix_tia

* Switch array's baseband side with its gates low, from the extracted array
cswp bb_ip 0 0.28p
cswn bb_in 0 0.28p

* Differential test current, idle until its own run
izp 0 bb_ip dc 0 ac 0
izn bb_in 0 dc 0 ac 0

* Q TIA as the other load of the bias block
rqp cm bb_qp 2
rqn cm bb_qn 2
xtia_q bb_qp bb_qn out_qp out_qn vcm vref ib_q on onb rst vdd 0 alpmix_tia

* Output loads
cload_ip out_ip 0 2p
cload_in out_in 0 2p
cload_qp out_qp 0 2p
cload_qn out_qn 0 2p

.control
echo "model_tia: operating point"
op
let tail_ma = abs(@n.xtia_i.xptail.nsg13_lv_pmos[ids])*1e3
if tail_ma < 0.1
  echo "model_tia: error, no tail current in the I TIA"
  quit 1
end
let input_cm_v = (v(bb_ip)+v(bb_in))/2
echo "tail_ma = $&tail_ma"
echo "input_cm_v = $&input_cm_v"

* Feedback current at two differential DC steps, for RFB and the lift resistor
* The inputs' only DC paths are RFB to the opposite output and the lift resistor to vss.
echo "model_tia: feedback and lift resistance"
dc vd -2m 2m 4m
let across = v(bb_ip)-v(out_in)
let node = v(bb_ip)
let current = i(vap)
let dc_across_0 = across[0]
let dc_node_0 = node[0]
let dc_current_0 = current[0]
let dc_across_1 = across[1]
let dc_node_1 = node[1]
let dc_current_1 = current[1]
echo "dc_across_0 = $&dc_across_0"
echo "dc_node_0 = $&dc_node_0"
echo "dc_current_0 = $&dc_current_0"
echo "dc_across_1 = $&dc_across_1"
echo "dc_node_1 = $&dc_node_1"
echo "dc_current_1 = $&dc_current_1"

* Open-loop gain and dominant pole, with sentinels because a failed meas keeps its old value
echo "model_tia: open-loop gain"
ac dec 40 100k 1g
let gain_db = db(v(out_ip,out_in))
let a0_db = -1e9
let pole_hz = -1
meas ac a0_db find gain_db at=100k
let a0_3db = a0_db-3
if a0_db < -1e8
  echo "model_tia: error, open-loop gain not measured"
  quit 1
end
* The pole is printed, not used by the model's equations, so an amplifier whose gain never
* falls 3 dB in the sweep (one with no gain left) still gets its noise and impedances read
let gain_floor = vecmin(gain_db)
if gain_floor < a0_3db
  meas ac pole_hz when gain_db=a0_3db fall=1
end
let a0 = 10^(a0_db/20)
echo "a0 = $&a0"
if pole_hz > 0
  echo "amp_pole_hz = $&pole_hz"
else
  echo "model_tia: the gain never falls 3 dB below A0 in the sweep, so no amplifier pole is read"
end

* Input noise at 2 MHz, less the drive and the feedback resistors
* The model counts RFB and the lift resistors in their own terms, so their share in the loaded
* output is taken out here.
echo "model_tia: noise at 2 MHz"
noise v(out_ip,out_in) vd dec 10 2e6 2e7 1
setplot noise1
let total = onoise_spectrum[0]^2
let gain2 = total/inoise_spectrum[0]^2
let source = onoise_rsp_thermal[0]^2+onoise_rsn_thermal[0]^2
let feedback = onoise_n.xtia_i.xrfbp.nr1[0]^2+onoise_n.xtia_i.xrfbn.nr1[0]^2
let lift = onoise_n.xtia_i.xrlp.nr1[0]^2+onoise_n.xtia_i.xrln.nr1[0]^2
if feedback <= 0
  echo "model_tia: error, the rsil feedback resistor makes no noise"
  quit 1
end
if lift <= 0
  echo "model_tia: error, the rsil lift resistor makes no noise"
  quit 1
end
let vn_diff_nv = sqrt((total-source-feedback-lift)/gain2)*1e9
echo "vn_diff_nv = $&vn_diff_nv"

* Node impedance and closed-loop gain at the IF and at the LO
* The drive is lifted, so the inputs see only the TIA, its feedback and the array's side.
echo "model_tia: input impedance"
alter rsp = 1e9
alter rsn = 1e9
alter vd acmag=0
alter izp acmag=1
alter izn acmag=1
ac lin 1 4e6 4e6
let z_if = (v(bb_ip)-v(bb_in))/2
let a_if = v(out_ip,out_in)/v(bb_ip,bb_in)
let znode_re_ohm = real(z_if)
let znode_im_ohm = imag(z_if)
let a_if_re = real(a_if)
let a_if_im = imag(a_if)
if znode_re_ohm < 10
  echo "model_tia: error, no input impedance measured"
  quit 1
end
echo "znode_re_ohm = $&znode_re_ohm"
echo "znode_im_ohm = $&znode_im_ohm"
echo "a_if_re = $&a_if_re"
echo "a_if_im = $&a_if_im"
ac lin 1 433.92e6 433.92e6
let y_lo = 2/(v(bb_ip)-v(bb_in))
let c_lo_pf = imag(y_lo)/(2*pi*433.92e6)*1e12
if c_lo_pf < 1
  echo "model_tia: error, no node capacitance measured at the LO"
  quit 1
end
echo "c_lo_pf = $&c_lo_pf"
rusage time
.endc
.end
