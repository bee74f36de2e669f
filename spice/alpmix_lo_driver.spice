* Alpmix LO phase drivers and supply header

.subckt alpmix_lo_driver di dib dq dqb en drv_en ph0 ph1 ph2 ph3 vddsw vdd vss

* drive the header gate from en
xhg_p hdr_gate en vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2          ; header off within a few ns, no hurry
xhg_n hdr_gate en vss vss sg13_hv_nmos w=76u l=0.45u ng=19        ; pulls the header gate down within 1 ns at ss, -40 C

* switch the core rail
xhdr vddsw hdr_gate vdd vdd sg13_hv_pmos w=6000u l=0.45u ng=600   ; about 4.3 ohm at ss, 1.08 V, -40 C, 9 mV at the 2.1 mA of the LO path

* clamp the rail in sleep
* A sleeping rail held only by leakage floats near 0.07 V and its latches have no
* defined state, which stopped the operating point from converging at the slow corner.
xclamp vddsw hdr_gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; sinks only the header leakage while en is low

* decouple the switched rail
* Each phase edge draws about 0.5 pC from the rail. With half this decoupling the rail dipped
* 21 mV at the slow corner, which cost the rising gate edge 1.5 ps of its 10-90% ramp.
xdec1 vddsw vss cap_cmim w=70u l=70u                               ; 7.3 pF each, 44 pF keeps the edge ripple near 15 mV
xdec2 vddsw vss cap_cmim w=70u l=70u                               ; as xdec1
xdec3 vddsw vss cap_cmim w=70u l=70u                               ; as xdec1
xdec4 vddsw vss cap_cmim w=70u l=70u                               ; as xdec1
xdec5 vddsw vss cap_cmim w=70u l=70u                               ; as xdec1
xdec6 vddsw vss cap_cmim w=70u l=70u                               ; as xdec1

* Each phase is a nand3 of one I output, one Q output and drv_en, then three inverters.
* The input that starts a phase sits next to the nand output and the one that ends it below,
* so all four phases start and end through the same devices. The nand pull-up sets the skew
* between the start of a phase and the end of the one before. It is sized for a gap near zero
* at half swing, which puts the gap at the switch threshold near -1 ps at the fast corner
* (threshold at 0.47 of the swing) and near 31 ps at the slow one (0.70).
* The switch gates' ramp sets the rest of that gap. The output stage was sized for at most 58 ps
* at every corner of the range with the first drawing of the array; the redrawn array's phase
* wiring (109 to 122 fF a phase) takes it to 62 ps at the slowest corner, with the gap at the
* threshold still inside its window there. The slowest corner is ss at 1.08 V and 105 C, not
* the cold one. There the stage's own drain load sets much of the ramp: 20% more width bought
* only 7%, and a 30% larger c stage bought 1 ps for 0.1 mA.

* phase 0, di rising to dqb falling
xa0_pt a0 di vddsw vddsw sg13_lv_pmos w=3.3u l=0.13u ng=1          ; sets the rising nand edge, and with it the gap
xa0_pb a0 dqb vddsw vddsw sg13_lv_pmos w=3.3u l=0.13u ng=1         ; same as xa0_pt
xa0_pe a0 drv_en vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1      ; holds the phase low while the drivers are off
xa0_nt a0 di a0_m1 vss sg13_lv_nmos w=3u l=0.13u ng=1              ; stack of three, one third of a 9 um pull-down
xa0_nb a0_m1 dqb a0_m2 vss sg13_lv_nmos w=3u l=0.13u ng=1          ; same as xa0_nt
xa0_ne a0_m2 drv_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2         ; static enable, wider so that its drop is small
xb0_p b0 a0 vddsw vddsw sg13_lv_pmos w=11u l=0.13u ng=4               ; fan-out about 5 into the c stage
xb0_n b0 a0 vss vss sg13_lv_nmos w=5u l=0.13u ng=2                    ; half the pmos
xc0_p c0 b0 vddsw vddsw sg13_lv_pmos w=55u l=0.13u ng=25             ; fan-out about 3 into the output stage, so that its edge is not the ramp
xc0_n c0 b0 vss vss sg13_lv_nmos w=24u l=0.13u ng=11                 ; pulls the output stage's 170 um of gate down as fast as xc0_p pulls it up
xd0_p ph0 c0 vddsw vddsw sg13_lv_pmos w=120u l=0.13u ng=60           ; about 0.26 pF of switch gates and 0.12 pF of wire, 43 ps ramp at typical, 62 ps at ss 1.08 V 105 C
xd0_n ph0 c0 vss vss sg13_lv_nmos w=50u l=0.13u ng=25                ; falls as fast as xd0_p rises at the slow corners

* phase 1, dq rising to di falling
xa1_pt a1 dq vddsw vddsw sg13_lv_pmos w=3.3u l=0.13u ng=1          ; as phase 0
xa1_pb a1 di vddsw vddsw sg13_lv_pmos w=3.3u l=0.13u ng=1          ; as phase 0
xa1_pe a1 drv_en vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1      ; as phase 0
xa1_nt a1 dq a1_m1 vss sg13_lv_nmos w=3u l=0.13u ng=1              ; as phase 0
xa1_nb a1_m1 di a1_m2 vss sg13_lv_nmos w=3u l=0.13u ng=1           ; as phase 0
xa1_ne a1_m2 drv_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2         ; as phase 0
xb1_p b1 a1 vddsw vddsw sg13_lv_pmos w=11u l=0.13u ng=4               ; as phase 0
xb1_n b1 a1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2                    ; as phase 0
xc1_p c1 b1 vddsw vddsw sg13_lv_pmos w=55u l=0.13u ng=25             ; as phase 0
xc1_n c1 b1 vss vss sg13_lv_nmos w=24u l=0.13u ng=11                 ; as phase 0
xd1_p ph1 c1 vddsw vddsw sg13_lv_pmos w=120u l=0.13u ng=60           ; as phase 0
xd1_n ph1 c1 vss vss sg13_lv_nmos w=50u l=0.13u ng=25                ; as phase 0

* phase 2, dib rising to dq falling
xa2_pt a2 dib vddsw vddsw sg13_lv_pmos w=3.3u l=0.13u ng=1         ; as phase 0
xa2_pb a2 dq vddsw vddsw sg13_lv_pmos w=3.3u l=0.13u ng=1          ; as phase 0
xa2_pe a2 drv_en vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1      ; as phase 0
xa2_nt a2 dib a2_m1 vss sg13_lv_nmos w=3u l=0.13u ng=1             ; as phase 0
xa2_nb a2_m1 dq a2_m2 vss sg13_lv_nmos w=3u l=0.13u ng=1           ; as phase 0
xa2_ne a2_m2 drv_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2         ; as phase 0
xb2_p b2 a2 vddsw vddsw sg13_lv_pmos w=11u l=0.13u ng=4               ; as phase 0
xb2_n b2 a2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2                    ; as phase 0
xc2_p c2 b2 vddsw vddsw sg13_lv_pmos w=55u l=0.13u ng=25             ; as phase 0
xc2_n c2 b2 vss vss sg13_lv_nmos w=24u l=0.13u ng=11                 ; as phase 0
xd2_p ph2 c2 vddsw vddsw sg13_lv_pmos w=120u l=0.13u ng=60           ; as phase 0
xd2_n ph2 c2 vss vss sg13_lv_nmos w=50u l=0.13u ng=25                ; as phase 0

* phase 3, dqb rising to dib falling
xa3_pt a3 dqb vddsw vddsw sg13_lv_pmos w=3.3u l=0.13u ng=1         ; as phase 0
xa3_pb a3 dib vddsw vddsw sg13_lv_pmos w=3.3u l=0.13u ng=1         ; as phase 0
xa3_pe a3 drv_en vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1      ; as phase 0
xa3_nt a3 dqb a3_m1 vss sg13_lv_nmos w=3u l=0.13u ng=1             ; as phase 0
xa3_nb a3_m1 dib a3_m2 vss sg13_lv_nmos w=3u l=0.13u ng=1          ; as phase 0
xa3_ne a3_m2 drv_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2         ; as phase 0
xb3_p b3 a3 vddsw vddsw sg13_lv_pmos w=11u l=0.13u ng=4               ; as phase 0
xb3_n b3 a3 vss vss sg13_lv_nmos w=5u l=0.13u ng=2                    ; as phase 0
xc3_p c3 b3 vddsw vddsw sg13_lv_pmos w=55u l=0.13u ng=25             ; as phase 0
xc3_n c3 b3 vss vss sg13_lv_nmos w=24u l=0.13u ng=11                 ; as phase 0
xd3_p ph3 c3 vddsw vddsw sg13_lv_pmos w=120u l=0.13u ng=60           ; as phase 0
xd3_n ph3 c3 vss vss sg13_lv_nmos w=50u l=0.13u ng=25                ; as phase 0

* estimated wire loads
cw_hdr_gate hdr_gate vss 24f  ; gate strap along the header
cw_vddsw vddsw vss 100f       ; rail to the divider and the four drivers
cw_a0 a0 vss 2f
cw_a1 a1 vss 2f
cw_a2 a2 vss 2f
cw_a3 a3 vss 2f
cw_a0_m1 a0_m1 vss 0.2f
cw_a1_m1 a1_m1 vss 0.2f
cw_a2_m1 a2_m1 vss 0.2f
cw_a3_m1 a3_m1 vss 0.2f
cw_a0_m2 a0_m2 vss 0.2f
cw_a1_m2 a1_m2 vss 0.2f
cw_a2_m2 a2_m2 vss 0.2f
cw_a3_m2 a3_m2 vss 0.2f
cw_b0 b0 vss 4f
cw_b1 b1 vss 4f
cw_b2 b2 vss 4f
cw_b3 b3 vss 4f
cw_c0 c0 vss 10f
cw_c1 c1 vss 10f
cw_c2 c2 vss 10f
cw_c3 c3 vss 10f
cw_ph0 ph0 vss 20f            ; driver to the edge of the array
cw_ph1 ph1 vss 20f            ; driver to the edge of the array
cw_ph2 ph2 vss 20f            ; driver to the edge of the array
cw_ph3 ph3 vss 20f            ; driver to the edge of the array

.ends alpmix_lo_driver
