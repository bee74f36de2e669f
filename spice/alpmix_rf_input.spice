* alpmix rf input

.subckt alpmix_rf_input rf rf_node vcm rst vss

* dc block
* Bottom plates face the rf pin, so their substrate load sits on the 50 ohm source and not on rf_node.
* 84 pF leaves -j4.3 ohm in series with the port. At 42 pF the block alone added -j8.7 ohm to a
* reactance that the mixer already makes capacitive, and S11 at the fast corner was -9.3 dB.
xcblock0 rf_node rf cap_cmim w=84u l=84u ; eight 10.6 pF plates, 84 pF
xcblock1 rf_node rf cap_cmim w=84u l=84u ; see xcblock0
xcblock2 rf_node rf cap_cmim w=84u l=84u ; see xcblock0
xcblock3 rf_node rf cap_cmim w=84u l=84u ; see xcblock0
xcblock4 rf_node rf cap_cmim w=84u l=84u ; see xcblock0
xcblock5 rf_node rf cap_cmim w=84u l=84u ; see xcblock0
xcblock6 rf_node rf cap_cmim w=84u l=84u ; see xcblock0
xcblock7 rf_node rf cap_cmim w=84u l=84u ; see xcblock0

* reset to vcm
xmrst rf_node rst vcm vss sg13_lv_nmos w=32u l=0.13u ng=8 ; 60 ohm at ss, charges the 84 pF block to vcm with a 9 ns time constant

* estimated wire loads
cwire_plate rf vss 400f ; estimated bottom-plate and pad-route load of the dc block
cwire_rf rf_node vss 50f ; estimated wire load, dc block to the switch array

.ends alpmix_rf_input
