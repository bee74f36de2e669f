Alpmix TIA input noise at 2 MHz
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
* The low source impedance opens the feedback loop, so the output noise referred
* to vd is the amplifier's own voltage noise.
ecm cm 0 vref 0 1
vd d 0 dc 0 ac 1
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp bb_ip 2
rsn sn bb_in 2
xtia_i bb_ip bb_in out_ip out_in vcm vref ib_i on onb rst vdd 0 alpmix_tia

* Switch array's baseband side with its gates low, from the extracted array
cswp bb_ip 0 0.28p
cswn bb_in 0 0.28p

* Differential test current for Zbb, idle until its own run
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
echo "tianoise: operating point"
op
let tail_i_ma = abs(@n.xtia_i.xptail.nsg13_lv_pmos[ids])*1e3
let tail_q_ma = abs(@n.xtia_q.xptail.nsg13_lv_pmos[ids])*1e3
if tail_i_ma < 0.1
  echo "tianoise: error, no tail current in the I TIA"
  quit 1
end
if tail_q_ma < 0.1
  echo "tianoise: error, no tail current in the Q TIA"
  quit 1
end
set tail_i = $&tail_i_ma
set tail_q = $&tail_q_ma

* Vds - Vdsat of the I TIA's signal path, sink, trim and CMFB amplifier, diodes left out
foreach dev xnop xnon xnfx xnct xnco
  let margin = @n.xtia_i.{$dev}.nsg13_lv_nmos[vsat]*1e3
  echo "margin_{$dev}_mv = $&margin"
end
foreach dev xptail xpinp xpinn xpop xpon xpct1 xpct2 xpcs xpcr
  let margin = @n.xtia_i.{$dev}.nsg13_lv_pmos[vsat]*1e3
  echo "margin_{$dev}_mv = $&margin"
end

* Open-loop gain and dominant pole, with sentinels because a failed meas keeps its old value
echo "tianoise: open-loop gain"
ac dec 40 100k 1g
let gain_db = db(v(out_ip,out_in))
* meas prints a0_db and pole_hz itself, so they are not echoed again below.
let a0_db = -1e9
let pole_hz = -1
meas ac a0_db find gain_db at=100k
let a0_3db = a0_db-3
meas ac pole_hz when gain_db=a0_3db fall=1
if a0_db < -1e8
  echo "tianoise: error, open-loop gain not measured"
  quit 1
end
if pole_hz < 0
  echo "tianoise: error, amplifier pole not measured"
  quit 1
end

echo "tianoise: noise at 2 MHz"
noise v(out_ip,out_in) vd dec 10 2e6 2e7 1
setplot noise1
let total = onoise_spectrum[0]^2
let gain2 = total/inoise_spectrum[0]^2
let source = onoise_rsp_thermal[0]^2+onoise_rsn_thermal[0]^2

* Sum each group's output noise power. A device name that is missing leaves its
* sum short, and the coverage check below then fails the run.
let pair = 0
let loads = 0
let second = 0
let cmfb = 0
let feedback = 0
let rest = 0
let flicker = 0
foreach dev xpinp xpinn
  let pair = pair+onoise_n.xtia_i.{$dev}.nsg13_lv_pmos[0]^2
end
foreach dev xpsua xpsub xprra xprrb
  let loads = loads+onoise_n.xtia_i.{$dev}.nsg13_lv_pmos[0]^2
end
foreach dev xnca xncb xnfr xnfp xnfx
  let loads = loads+onoise_n.xtia_i.{$dev}.nsg13_lv_nmos[0]^2
end
foreach dev xrla xrlb
  let loads = loads+onoise_n.xtia_i.{$dev}.nr1[0]^2
end
foreach dev xpocp xpocn xpop xpon
  let second = second+onoise_n.xtia_i.{$dev}.nsg13_lv_pmos[0]^2
end
foreach dev xnop xnon
  let second = second+onoise_n.xtia_i.{$dev}.nsg13_lv_nmos[0]^2
end
foreach dev xry xrd xrzp xrzn
  let second = second+onoise_n.xtia_i.{$dev}.nr1[0]^2
end
foreach dev xpctc xpct1 xpct2 xpcs xpcr xpgbc xpgbo
  let cmfb = cmfb+onoise_n.xtia_i.{$dev}.nsg13_lv_pmos[0]^2
end
foreach dev xnct xncd xnco xngp xngb xngr2 xngr3
  let cmfb = cmfb+onoise_n.xtia_i.{$dev}.nsg13_lv_nmos[0]^2
end
foreach dev xrsp xrsn xrsd1 xrsd2 xrdeg xrcz xrgb
  let cmfb = cmfb+onoise_n.xtia_i.{$dev}.nr1[0]^2
end
foreach dev xrfbp xrfbn xrlp xrln
  let feedback = feedback+onoise_n.xtia_i.{$dev}.nr1[0]^2
end
foreach dev xpref xprefc xppark xpinv xpfs1 xpfs2 xpfsd xptailc xptail
  let rest = rest+onoise_n.xtia_i.{$dev}.nsg13_lv_pmos[0]^2
end
foreach dev xninv xnrip xnrin
  let rest = rest+onoise_n.xtia_i.{$dev}.nsg13_lv_nmos[0]^2
end
foreach dev xpen1 xpen2 xpon xppr1 xppr2 xppi xpisw xpdq xpdp
  let rest = rest+onoise_n.xbias.{$dev}.nsg13_lv_pmos[0]^2
end
foreach dev xnen1 xnen2 xnon xnpr1 xnpr2 xnpi xnisw xnrpd xnvp xnreft xnref xnrefc xnmit xnmi xnmic xnmqt xnmq xnmqc xnfit xnfi xnfic xnfqt xnfq xnfqc xndq xndp
  let rest = rest+onoise_n.xbias.{$dev}.nsg13_lv_nmos[0]^2
end
foreach dev xrq1 xrq2 xrq3 xrq4 xrp1 xrp2 xrp3 xrp4
  let rest = rest+onoise_n.xbias.{$dev}.nr1[0]^2
end

* Flicker of each MOS is its total less the thermal and shot parts, because the
* model names both of its flicker sources alike
foreach dev xpref xprefc xppark xpinv xpfs1 xpfs2 xpfsd xptailc xptail xpinp xpinn xpsua xpsub xprra xprrb xpocp xpocn xpop xpon xpctc xpct1 xpct2 xpcs xpcr xpgbc xpgbo
  let part = 0
  foreach src idid ididedge igig igs igd ibs ibd rbulk rdrain rgate rjund rjuns rsource rwell
    let part = part+onoise_n.xtia_i.{$dev}.nsg13_lv_pmos_{$src}[0]^2
  end
  let flicker = flicker+onoise_n.xtia_i.{$dev}.nsg13_lv_pmos[0]^2-part
end
foreach dev xninv xnca xncb xnfr xnfp xnfx xnct xnop xnon xncd xnco xngp xngb xngr2 xngr3 xnrip xnrin
  let part = 0
  foreach src idid ididedge igig igs igd ibs ibd rbulk rdrain rgate rjund rjuns rsource rwell
    let part = part+onoise_n.xtia_i.{$dev}.nsg13_lv_nmos_{$src}[0]^2
  end
  let flicker = flicker+onoise_n.xtia_i.{$dev}.nsg13_lv_nmos[0]^2-part
end
foreach dev xrla xrlb xry xrsp xrsn xrsd1 xrsd2 xrdeg xrcz xrgb xrd xrzp xrzn xrfbp xrfbn xrlp xrln
  let flicker = flicker+v("onoise_n.xtia_i.{$dev}.nr1_body 1/f noise")[0]^2
end

* Check the coverage of the lists and that the poly resistors make noise
let amplifier = total-source
let listed = pair+loads+second+cmfb+feedback+rest
let coverage = listed/amplifier
echo "tianoise: device lists cover $&coverage of the amplifier noise power"
if coverage < 0.99
  echo "tianoise: error, the device lists miss part of the noise"
  quit 1
end
if coverage > 1.01
  echo "tianoise: error, the device lists count noise twice"
  quit 1
end
let rload = onoise_n.xtia_i.xrla.nr1[0]
let rfb = onoise_n.xtia_i.xrfbp.nr1[0]
if rload <= 0
  echo "tianoise: error, the rppd load makes no noise"
  quit 1
end
if rfb <= 0
  echo "tianoise: error, the rsil feedback resistor makes no noise"
  quit 1
end

let vn_2mhz_nv = sqrt(amplifier/gain2)*1e9
let pair_pct = 100*pair/amplifier
let loads_pct = 100*loads/amplifier
let second_pct = 100*second/amplifier
let cmfb_pct = 100*cmfb/amplifier
let feedback_pct = 100*feedback/amplifier
let rest_pct = 100*rest/amplifier
let flicker_pct = 100*flicker/amplifier
echo "vn_2mhz_nv = $&vn_2mhz_nv"
echo "pair_pct = $&pair_pct"
echo "loads_pct = $&loads_pct"
echo "second_pct = $&second_pct"
echo "cmfb_pct = $&cmfb_pct"
echo "feedback_pct = $&feedback_pct"
echo "rest_pct = $&rest_pct"
echo "flicker_pct = $&flicker_pct"
echo "tail_i_ma = $tail_i"
echo "tail_q_ma = $tail_q"

* Measure Zbb per node at 4 MHz
* The drive is lifted, so the inputs see only the TIA, its feedback and the array's side.
echo "tianoise: input impedance at 4 MHz"
alter rsp = 1e9
alter rsn = 1e9
alter vd acmag=0
alter izp acmag=1
alter izn acmag=1
ac lin 1 4e6 4e6
let zbb_re_ohm = -1
let zbb_im_ohm = 0
let zbb_re_ohm = real((v(bb_ip)-v(bb_in))/2)
let zbb_im_ohm = imag((v(bb_ip)-v(bb_in))/2)
if zbb_re_ohm < 10
  echo "tianoise: error, no input impedance measured"
  quit 1
end
if zbb_re_ohm > 1e4
  echo "tianoise: error, the TIA does not close its loop"
  quit 1
end
echo "zbb_re_ohm = $&zbb_re_ohm"
echo "zbb_im_ohm = $&zbb_im_ohm"
rusage time
.endc
.end
