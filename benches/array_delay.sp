Alpmix switch array, phase pin to farthest main gate
.option num_threads=1
.include array_cells.spice

* Steps of 0.1 ps on one phase pin at a time, the array otherwise idle at code 16
vcm cm 0 {vdd/4}
von on 0 {vdd}
voff off 0 0
vstep0 pin0 0 pulse(0 {vdd} 1p 0.1p 0.1p 1n 2n)
vstep1 pin1 0 pulse(0 {vdd} 1p 0.1p 0.1p 1n 2n)
vstep2 pin2 0 pulse(0 {vdd} 1p 0.1p 0.1p 1n 2n)
vstep3 pin3 0 pulse(0 {vdd} 1p 0.1p 0.1p 1n 2n)
xph0 cm pin0 off off off cm cm cm cm on off off off off on off off off off on off off off off on off off off off 0 far0 alpmix_switch_array_far0
xph1 cm off pin1 off off cm cm cm cm on off off off off on off off off off on off off off off on off off off off 0 far1 alpmix_switch_array_far1
xph2 cm off off pin2 off cm cm cm cm on off off off off on off off off off on off off off off on off off off off 0 far2 alpmix_switch_array_far2
xph3 cm off off off pin3 cm cm cm cm on off off off off on off off off off on off off off off on off off off off 0 far3 alpmix_switch_array_far3

.control
save v(pin0) v(pin1) v(pin2) v(pin3) v(far0) v(far1) v(far2) v(far3)
tran 5f 8p 0 5f
let pin0 = v(pin0)
let pin1 = v(pin1)
let pin2 = v(pin2)
let pin3 = v(pin3)
let far0 = v(far0)
let far1 = v(far1)
let far2 = v(far2)
let far3 = v(far3)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata array_delay.dat pin0 pin1 pin2 pin3 far0 far1 far2 far3
.endc
.end
