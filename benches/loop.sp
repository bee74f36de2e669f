alpmix TIA loop gain, differential and common mode
.option num_threads=1
* With the reset released the precharge divider floats between two open switches, and at
* ss, 1.32 V, -40 C the operating point found no solution without a path to ground there.
.option rshunt=1e12

* supply and controls, TIAs biased with rst low
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbias_en bias_en 0 {vdd}
vrst rst 0 0
iref vdd ibias 20u

xbias ibias en bias_en rst vcm vref_bias ib_i ib_q on onb vdd 0 alpmix_bias
xtia_i bb_ip bb_in out_ip out_in vcm vref ib_i on onb rst vdd 0 alpmix_tia
xtia_q bb_qp bb_qn out_qp out_qn vcm vref ib_q on onb rst vdd 0 alpmix_tia

* reference injection for the common-mode loop
vinject vref vref_bias dc 0 ac 0

* bench loads
cload_ip out_ip 0 2p
cload_in out_in 0 2p
cload_qp out_qp 0 2p
cload_qn out_qn 0 2p

* Switch array with the LO drivers off, so the inputs see only capacitance
vcode_hi code_hi 0 {vdd}
xsw rf_node 0 0 0 0 bb_ip bb_qn bb_in bb_qp
+ code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 0 alpmix_switch_array
xrf rf rf_node vcm rst 0 alpmix_rf_input
rrf rf 0 50

* differential test currents on the I TIA
iin_p 0 bb_ip dc 0 ac 0
iin_n bb_in 0 dc 0 ac 0
iout_p 0 out_ip dc 0 ac 0
iout_n out_in 0 dc 0 ac 0

.control
echo "loop: operating point"
op
print v(vref) v(out_ip) v(out_in) v(bb_ip)

* Build the differential two-port of the I TIA from two current injections.
* The feedback network is reciprocal, so the forward amplifier admittance is
* yoi - yio, and the return ratio is taken against the reciprocal part.
echo "loop: differential injection at the inputs"
alter iin_p acmag=1
alter iin_n acmag=1
ac dec 40 100k 3g
let zii = v(bb_ip)-v(bb_in)
let zoi = v(out_ip)-v(out_in)

echo "loop: differential injection at the outputs"
alter iin_p acmag=0
alter iin_n acmag=0
alter iout_p acmag=1
alter iout_n acmag=1
ac dec 40 100k 3g
let zio = v(bb_ip)-v(bb_in)
let zoo = v(out_ip)-v(out_in)

* The CMFB compares its sensed input with the reference, so T = H/(1-H) with H taken at that input.
echo "loop: common-mode reference injection"
alter iout_p acmag=0
alter iout_n acmag=0
alter vinject acmag=1
ac dec 40 100k 3g
let hcm = v(xtia_i.cms)/v(vref)

let det = ac1.zii*ac2.zoo - ac2.zio*ac1.zoi
let yii = ac2.zoo/det
let yoo = ac1.zii/det
let yio = -ac2.zio/det
let yoi = -ac1.zoi/det
let tdm = -yio*(yoi-yio)/(yii*yoo-yio*yio)
let tcm = hcm/(1-hcm)
let tdm_mag = mag(tdm)
let tdm_phase = 180/pi*cph(tdm)
let tcm_mag = mag(tcm)
let tcm_phase = 180/pi*cph(tcm)

* Preset sentinels, because a failed meas keeps the old value.
let dm_unity = -1
let dm_phase = 1e9
let cm_unity = -1
let cm_phase = 1e9
meas ac dm_unity when tdm_mag=1 fall=1
meas ac dm_phase find tdm_phase when tdm_mag=1 fall=1
meas ac cm_unity when tcm_mag=1 fall=1
meas ac cm_phase find tcm_phase when tcm_mag=1 fall=1
if dm_unity < 0
  echo "loop: error, no differential unity-gain crossing"
  quit 1
end
if cm_unity < 0
  echo "loop: error, no common-mode unity-gain crossing"
  quit 1
end
if dm_phase > 1e8
  echo "loop: error, differential phase not measured"
  quit 1
end
if cm_phase > 1e8
  echo "loop: error, common-mode phase not measured"
  quit 1
end
* The phase at 100 kHz shows the sense of each loop, and the post-step takes the margins from it.
let dm_lf_phase = tdm_phase[0]
let cm_lf_phase = tcm_phase[0]
let dm_lf_gain = db(tdm_mag[0])
let cm_lf_gain = db(tcm_mag[0])
echo "loop: differential crossing $&dm_unity Hz, common-mode crossing $&cm_unity Hz"
echo "dm_lf_phase_deg = $&dm_lf_phase"
echo "cm_lf_phase_deg = $&cm_lf_phase"
echo "dm_lf_gain_db = $&dm_lf_gain"
echo "cm_lf_gain_db = $&cm_lf_gain"
echo "dm_unity_phase_deg = $&dm_phase"
echo "cm_unity_phase_deg = $&cm_phase"
rusage time
.endc
.end
