Alpmix switch array on-resistance at mid-scale codes
.option num_threads=1

* Every phase fully up, code 16 on every path
vgate gate 0 {vdd}
vlow low 0 0

* Baseband nodes at VCM, rf_node 5 mV above
vrf rf_node 0 {vdd/4 + 5m}
vbb_ip bb_ip 0 {vdd/4}
vbb_qn bb_qn 0 {vdd/4}
vbb_in bb_in 0 {vdd/4}
vbb_qp bb_qp 0 {vdd/4}

xarray rf_node gate gate gate gate bb_ip bb_qn bb_in bb_qp
+ gate low low low low gate low low low low
+ gate low low low low gate low low low low 0 alpmix_switch_array

.control
op

* Take each path from its own baseband source
let rsw_ip_ohm = 5m / i(vbb_ip)
let rsw_qn_ohm = 5m / i(vbb_qn)
let rsw_in_ohm = 5m / i(vbb_in)
let rsw_qp_ohm = 5m / i(vbb_qp)

* Find the worst and best paths, with no figure if any path is missing
let worst_i = (rsw_ip_ohm + rsw_in_ohm + abs(rsw_ip_ohm - rsw_in_ohm)) / 2
let worst_q = (rsw_qn_ohm + rsw_qp_ohm + abs(rsw_qn_ohm - rsw_qp_ohm)) / 2
let best_i = (rsw_ip_ohm + rsw_in_ohm - abs(rsw_ip_ohm - rsw_in_ohm)) / 2
let best_q = (rsw_qn_ohm + rsw_qp_ohm - abs(rsw_qn_ohm - rsw_qp_ohm)) / 2
let rsw_worst_ohm = (worst_i + worst_q + abs(worst_i - worst_q)) / 2
let rsw_best_ohm = (best_i + best_q - abs(best_i - best_q)) / 2
let rsw_spread_ohm = rsw_worst_ohm - rsw_best_ohm

print v(rf_node) v(bb_ip)
print rsw_ip_ohm rsw_qn_ohm rsw_in_ohm rsw_qp_ohm
print rsw_worst_ohm rsw_spread_ohm
.endc
.end
