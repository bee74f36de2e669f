* Alpmix LO phase drivers and supply header

.subckt alpmix_lo_driver di dib dq dqb en drv_en ph0 ph1 ph2 ph3 vddsw vdd vss

* drive the header gate from en
xhg_p hdr_gate en vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2          ; header off within a few ns, no hurry
xhg_n hdr_gate en vss vss sg13_hv_nmos w=64u l=0.45u ng=16        ; pulls the header gate down within 1 ns at ss, -40 C

* switch the core rail
xhdr vddsw hdr_gate vdd vdd sg13_hv_pmos w=5000u l=0.45u ng=500   ; about 5 ohm at ss, 1.08 V, -40 C for 10 mV at 2 mA

* clamp the rail in sleep
* A sleeping rail held only by leakage floats near 0.07 V and its latches have no
* defined state, which stopped the operating point from converging at the slow corner.
xclamp vddsw hdr_gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; sinks only the header leakage while en is low

* decouple the switched rail
xdec1 vddsw vss cap_cmim w=70u l=70u                               ; 7.3 pF each, 22 pF holds the edge charge
xdec2 vddsw vss cap_cmim w=70u l=70u                               ; second third of the decoupling
xdec3 vddsw vss cap_cmim w=70u l=70u                               ; last third of the decoupling

* invert the driver enable
xen_p drv_enb drv_en vddsw vddsw sg13_lv_pmos w=1u l=0.13u ng=1   ; fans out to four gates
xen_n drv_enb drv_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; fans out to four gates

* phase 0 (di and dqb)
xa0_pa a0 di vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1         ; nand input, small load on the divider
xa0_pb a0 dqb vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1         ; same as xa0_pa, symmetric nand inputs
xa0_na a0 di a0_mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1          ; fast fall sets the trailing edge
xa0_nb a0_mid dqb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1         ; same as xa0_na, stacked pull-down
xb0_pa b0_mid a0 vddsw vddsw sg13_lv_pmos w=1.4u l=0.13u ng=1       ; slow rise delays the leading edge
xb0_pb b0 drv_enb b0_mid vddsw sg13_lv_pmos w=1.4u l=0.13u ng=1    ; same as xb0_pa, stacked in the nor
xb0_na b0 a0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1             ; nor pull-down
xb0_nb b0 drv_enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; holds the phase low
xc0_p c0 b0 vddsw vddsw sg13_lv_pmos w=4u l=0.13u ng=2            ; strong rise, fast trailing edge
xc0_n c0 b0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1              ; fan-out about 4
xd0_p ph0 c0 vddsw vddsw sg13_lv_pmos w=16u l=0.13u ng=8          ; rise slowed for the gap, sized for 0.6 pF where the array presents 0.23 pF
xd0_n ph0 c0 vss vss sg13_lv_nmos w=8u l=0.13u ng=4               ; strong fall, fast trailing edge
cw0 ph0 vss 20f                                                    ; estimated wire load

* phase 1 (di and dq)
xa1_pa a1 di vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1          ; as xa0_pa of phase 0
xa1_pb a1 dq vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1          ; as xa0_pb of phase 0
xa1_na a1 di a1_mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1           ; as xa0_na of phase 0
xa1_nb a1_mid dq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1          ; as xa0_nb of phase 0
xb1_pa b1_mid a1 vddsw vddsw sg13_lv_pmos w=1.4u l=0.13u ng=1      ; as xb0_pa of phase 0
xb1_pb b1 drv_enb b1_mid vddsw sg13_lv_pmos w=1.4u l=0.13u ng=1    ; as xb0_pb of phase 0
xb1_na b1 a1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1              ; as xb0_na of phase 0
xb1_nb b1 drv_enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; as xb0_nb of phase 0
xc1_p c1 b1 vddsw vddsw sg13_lv_pmos w=4u l=0.13u ng=2             ; as xc0_p of phase 0
xc1_n c1 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1               ; as xc0_n of phase 0
xd1_p ph1 c1 vddsw vddsw sg13_lv_pmos w=16u l=0.13u ng=8           ; as xd0_p of phase 0
xd1_n ph1 c1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4                ; as xd0_n of phase 0
cw1 ph1 vss 20f                                                    ; estimated wire load

* phase 2 (dib and dq)
xa2_pa a2 dib vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1         ; as xa0_pa of phase 0
xa2_pb a2 dq vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1          ; as xa0_pb of phase 0
xa2_na a2 dib a2_mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1          ; as xa0_na of phase 0
xa2_nb a2_mid dq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1          ; as xa0_nb of phase 0
xb2_pa b2_mid a2 vddsw vddsw sg13_lv_pmos w=1.4u l=0.13u ng=1      ; as xb0_pa of phase 0
xb2_pb b2 drv_enb b2_mid vddsw sg13_lv_pmos w=1.4u l=0.13u ng=1    ; as xb0_pb of phase 0
xb2_na b2 a2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1              ; as xb0_na of phase 0
xb2_nb b2 drv_enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; as xb0_nb of phase 0
xc2_p c2 b2 vddsw vddsw sg13_lv_pmos w=4u l=0.13u ng=2             ; as xc0_p of phase 0
xc2_n c2 b2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1               ; as xc0_n of phase 0
xd2_p ph2 c2 vddsw vddsw sg13_lv_pmos w=16u l=0.13u ng=8           ; as xd0_p of phase 0
xd2_n ph2 c2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4                ; as xd0_n of phase 0
cw2 ph2 vss 20f                                                    ; estimated wire load

* phase 3 (dib and dqb)
xa3_pa a3 dib vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1         ; as xa0_pa of phase 0
xa3_pb a3 dqb vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1         ; as xa0_pb of phase 0
xa3_na a3 dib a3_mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1          ; as xa0_na of phase 0
xa3_nb a3_mid dqb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1         ; as xa0_nb of phase 0
xb3_pa b3_mid a3 vddsw vddsw sg13_lv_pmos w=1.4u l=0.13u ng=1      ; as xb0_pa of phase 0
xb3_pb b3 drv_enb b3_mid vddsw sg13_lv_pmos w=1.4u l=0.13u ng=1    ; as xb0_pb of phase 0
xb3_na b3 a3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1              ; as xb0_na of phase 0
xb3_nb b3 drv_enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; as xb0_nb of phase 0
xc3_p c3 b3 vddsw vddsw sg13_lv_pmos w=4u l=0.13u ng=2             ; as xc0_p of phase 0
xc3_n c3 b3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1               ; as xc0_n of phase 0
xd3_p ph3 c3 vddsw vddsw sg13_lv_pmos w=16u l=0.13u ng=8           ; as xd0_p of phase 0
xd3_n ph3 c3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4                ; as xd0_n of phase 0
cw3 ph3 vss 20f                                                    ; estimated wire load

.ends alpmix_lo_driver
