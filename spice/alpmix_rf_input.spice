* alpmix rf input

.subckt alpmix_rf_input rf rf_node vcm rst vss

* dc block
* Bottom plates face the rf pin, so their substrate load sits on the 50 ohm source and not on rf_node.
xcblock0 rf_node rf cap_cmim w=84u l=84u ; four 10.6 pF plates, 42 pF stays under 9.7 ohm at 434 MHz with cap bcs
xcblock1 rf_node rf cap_cmim w=84u l=84u ; see xcblock0
xcblock2 rf_node rf cap_cmim w=84u l=84u ; see xcblock0
xcblock3 rf_node rf cap_cmim w=84u l=84u ; see xcblock0

* reset to vcm
xmrst rf_node rst vcm vss sg13_lv_nmos w=16u l=0.13u ng=4 ; 120 ohm at ss, rf_node within 1 % of vcm in 35 ns

* estimated wire loads
cwire_plate rf vss 200f ; estimated bottom-plate and pad-route load of the dc block
cwire_rf rf_node vss 50f ; estimated wire load, dc block to the switch array

.ends alpmix_rf_input
