Alpmix switch array, one path at a time at code 16
.option num_threads=1
.include array_cells.spice

* Supplies: rf_node 5 mV above the baseband pins, which sit at vdd/4
vrf rf 0 {vdd/4 + 5m}
vcm cm 0 {vdd/4}
von on 0 {vdd}
voff off 0 0

* Extracted array, one instance per path with only its own phase up
vext_ip bb_ext_ip 0 {vdd/4}
vext_qn bb_ext_qn 0 {vdd/4}
vext_in bb_ext_in 0 {vdd/4}
vext_qp bb_ext_qp 0 {vdd/4}
xext_ip rf on off off off bb_ext_ip cm cm cm on off off off off on off off off off on off off off off on off off off off 0 alpmix_switch_array
xext_qn rf off on off off cm bb_ext_qn cm cm on off off off off on off off off off on off off off off on off off off off 0 alpmix_switch_array
xext_in rf off off on off cm cm bb_ext_in cm on off off off off on off off off off on off off off off on off off off off 0 alpmix_switch_array
xext_qp rf off off off on cm cm cm bb_ext_qp on off off off off on off off off off on off off off off on off off off off 0 alpmix_switch_array

* The same array with its wiring shorted
vbare_ip bb_bare_ip 0 {vdd/4}
vbare_qn bb_bare_qn 0 {vdd/4}
vbare_in bb_bare_in 0 {vdd/4}
vbare_qp bb_bare_qp 0 {vdd/4}
xbare_ip rf on off off off bb_bare_ip cm cm cm on off off off off on off off off off on off off off off on off off off off 0 alpmix_switch_array_bare
xbare_qn rf off on off off cm bb_bare_qn cm cm on off off off off on off off off off on off off off off on off off off off 0 alpmix_switch_array_bare
xbare_in rf off off on off cm cm bb_bare_in cm on off off off off on off off off off on off off off off on off off off off 0 alpmix_switch_array_bare
xbare_qp rf off off off on cm cm cm bb_bare_qp on off off off off on off off off off on off off off off on off off off off 0 alpmix_switch_array_bare

.control
op
let ext_ip = 5m / i(vext_ip)
let ext_qn = 5m / i(vext_qn)
let ext_in = 5m / i(vext_in)
let ext_qp = 5m / i(vext_qp)
let bare_ip = 5m / i(vbare_ip)
let bare_qn = 5m / i(vbare_qn)
let bare_in = 5m / i(vbare_in)
let bare_qp = 5m / i(vbare_qp)
option numdgt=9
print ext_ip ext_qn ext_in ext_qp
print bare_ip bare_qn bare_in bare_qp
.endc
.end
