* alpmix switch array

.subckt alpmix_switch_array rf_node ph0 ph1 ph2 ph3 bb_ip bb_qn bb_in bb_qp
+ code_ip4 code_ip3 code_ip2 code_ip1 code_ip0 code_qn4 code_qn3 code_qn2 code_qn1 code_qn0
+ code_in4 code_in3 code_in2 code_in1 code_in0 code_qp4 code_qp3 code_qp2 code_qp1 code_qp0 vss

* Every unit switch is driven whatever the code, so the phase load never depends on the trim.
* The code switch sits on the rf side, so the coupling of an unselected branch ends at its middle node.

* path ip, gate ph0
xmain_ip rf_node ph0 bb_ip vss sg13_lv_nmos w=128u l=0.13u ng=8 ; 8 ohm with the dac at code 16, drawn as 8 fingers of 16 um
xcode_ip4 rf_node code_ip4 mid_ip4 vss sg13_lv_nmos w=40u l=0.13u ng=2 ; 16 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_ip4 mid_ip4 ph0 bb_ip vss sg13_lv_nmos w=40u l=0.13u ng=2 ; 16 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_ip3 rf_node code_ip3 mid_ip3 vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 8 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_ip3 mid_ip3 ph0 bb_ip vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 8 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_ip2 rf_node code_ip2 mid_ip2 vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 4 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_ip2 mid_ip2 ph0 bb_ip vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 4 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_ip1 rf_node code_ip1 mid_ip1 vss sg13_lv_nmos w=5u l=0.13u ng=2 ; 2 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_ip1 mid_ip1 ph0 bb_ip vss sg13_lv_nmos w=5u l=0.13u ng=2 ; 2 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_ip0 rf_node code_ip0 mid_ip0 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; 1 x 2.5 um, as its unit switch
xunit_ip0 mid_ip0 ph0 bb_ip vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; 1 x 2.5 um, 70 uV lsb at the rf port

* path qn, gate ph1
xmain_qn rf_node ph1 bb_qn vss sg13_lv_nmos w=128u l=0.13u ng=8 ; 8 ohm with the dac at code 16, drawn as 8 fingers of 16 um
xcode_qn4 rf_node code_qn4 mid_qn4 vss sg13_lv_nmos w=40u l=0.13u ng=2 ; 16 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_qn4 mid_qn4 ph1 bb_qn vss sg13_lv_nmos w=40u l=0.13u ng=2 ; 16 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_qn3 rf_node code_qn3 mid_qn3 vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 8 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_qn3 mid_qn3 ph1 bb_qn vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 8 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_qn2 rf_node code_qn2 mid_qn2 vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 4 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_qn2 mid_qn2 ph1 bb_qn vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 4 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_qn1 rf_node code_qn1 mid_qn1 vss sg13_lv_nmos w=5u l=0.13u ng=2 ; 2 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_qn1 mid_qn1 ph1 bb_qn vss sg13_lv_nmos w=5u l=0.13u ng=2 ; 2 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_qn0 rf_node code_qn0 mid_qn0 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; 1 x 2.5 um, as its unit switch
xunit_qn0 mid_qn0 ph1 bb_qn vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; 1 x 2.5 um, 70 uV lsb at the rf port

* path in, gate ph2
xmain_in rf_node ph2 bb_in vss sg13_lv_nmos w=128u l=0.13u ng=8 ; 8 ohm with the dac at code 16, drawn as 8 fingers of 16 um
xcode_in4 rf_node code_in4 mid_in4 vss sg13_lv_nmos w=40u l=0.13u ng=2 ; 16 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_in4 mid_in4 ph2 bb_in vss sg13_lv_nmos w=40u l=0.13u ng=2 ; 16 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_in3 rf_node code_in3 mid_in3 vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 8 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_in3 mid_in3 ph2 bb_in vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 8 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_in2 rf_node code_in2 mid_in2 vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 4 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_in2 mid_in2 ph2 bb_in vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 4 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_in1 rf_node code_in1 mid_in1 vss sg13_lv_nmos w=5u l=0.13u ng=2 ; 2 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_in1 mid_in1 ph2 bb_in vss sg13_lv_nmos w=5u l=0.13u ng=2 ; 2 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_in0 rf_node code_in0 mid_in0 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; 1 x 2.5 um, as its unit switch
xunit_in0 mid_in0 ph2 bb_in vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; 1 x 2.5 um, 70 uV lsb at the rf port

* path qp, gate ph3
xmain_qp rf_node ph3 bb_qp vss sg13_lv_nmos w=128u l=0.13u ng=8 ; 8 ohm with the dac at code 16, drawn as 8 fingers of 16 um
xcode_qp4 rf_node code_qp4 mid_qp4 vss sg13_lv_nmos w=40u l=0.13u ng=2 ; 16 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_qp4 mid_qp4 ph3 bb_qp vss sg13_lv_nmos w=40u l=0.13u ng=2 ; 16 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_qp3 rf_node code_qp3 mid_qp3 vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 8 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_qp3 mid_qp3 ph3 bb_qp vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 8 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_qp2 rf_node code_qp2 mid_qp2 vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 4 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_qp2 mid_qp2 ph3 bb_qp vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 4 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_qp1 rf_node code_qp1 mid_qp1 vss sg13_lv_nmos w=5u l=0.13u ng=2 ; 2 x 2.5 um drawn as 2 fingers, as its unit switch
xunit_qp1 mid_qp1 ph3 bb_qp vss sg13_lv_nmos w=5u l=0.13u ng=2 ; 2 x 2.5 um drawn as 2 fingers, 70 uV lsb at the rf port
xcode_qp0 rf_node code_qp0 mid_qp0 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; 1 x 2.5 um, as its unit switch
xunit_qp0 mid_qp0 ph3 bb_qp vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; 1 x 2.5 um, 70 uV lsb at the rf port

.ends alpmix_switch_array
