Alpmix model inputs from the RF input and the idle switch array
.option num_threads=1

* DC block, reset switch and wiring between the port and rf_node
vcm vcm 0 {vdd/4}
vrst rst 0 0
vport rf 0 dc 0 ac 1
vnode rf_node 0 dc {vdd/4} ac 0
xrf rf rf_node vcm rst 0 alpmix_rf_input

* Switch array with its gates low and its baseband side held
vgate gate 0 0
vbb bb 0 {vdd/4}
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0
xsw rf_node gate gate gate gate bb bb bb bb
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo 0
+ alpmix_switch_array

.control
* Two-port admittances at the RF, each column from one driven side
* A source's current flows into its positive node, so the network takes its negative.
ac lin 1 437.92e6 437.92e6
let y11 = -i(vport)
let y21 = -i(vnode)
alter vport acmag=0
alter vnode acmag=1
ac lin 1 437.92e6 437.92e6
let y12 = -i(vport)
let y22 = -i(vnode)
let y11_re = real(ac1.y11)
let y11_im = imag(ac1.y11)
let y21_re = real(ac1.y21)
let y21_im = imag(ac1.y21)
let y12_re = real(y12)
let y12_im = imag(y12)
let y22_re = real(y22)
let y22_im = imag(y22)
echo "y11_re = $&y11_re"
echo "y11_im = $&y11_im"
echo "y21_re = $&y21_re"
echo "y21_im = $&y21_im"
echo "y12_re = $&y12_re"
echo "y12_im = $&y12_im"
echo "y22_re = $&y22_re"
echo "y22_im = $&y22_im"
rusage time
.endc
.end
