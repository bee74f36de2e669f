* alpmix bias and common-mode reference

.subckt alpmix_bias ibias en bias_en rst vcm vref ib_i ib_q on onb vdd vss

* enable logic
xpen1 onb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1                ; nand pull-up, switches the TIA cut-off gates in a few ns
xpen2 onb bias_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1           ; nand pull-up, same as xpen1
xnen1 onb en nen vss sg13_lv_nmos w=8u l=0.13u ng=2             ; stacked pull-down, drives the TIA cut-off gates
xnen2 nen bias_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2           ; stacked pull-down, same as xnen1
xpon on onb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2                 ; drives on to the mirrors and clamps of both TIAs
xnon on onb vss vss sg13_lv_nmos w=4u l=0.13u ng=1                 ; pull-down of on, half the pmos

* precharge enable, rst and on
xppr1 preb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1              ; precharge nand, small load on rst
xppr2 preb on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1               ; precharge nand, small load on on
xnpr1 preb rst npr vss sg13_lv_nmos w=2u l=0.13u ng=1              ; stacked precharge pull-down
xnpr2 npr on vss vss sg13_lv_nmos w=2u l=0.13u ng=1                ; stacked precharge pull-down
xppi pre preb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2               ; drives the 60 um precharge switch
xnpi pre preb vss vss sg13_lv_nmos w=4u l=0.13u ng=1               ; pull-down of the precharge driver

* reference input and mirrors
xnisw ibias on nref vss sg13_lv_nmos w=10u l=0.13u ng=2         ; opens the ibias path when off, 40 mV drop at ss
xnref nref nref vss vss sg13_lv_nmos w=4u l=0.5u ng=2           ; 20 uA reference diode
xnrpd nref onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; parks the mirror gates low
xnmi mi nref vss vss sg13_lv_nmos w=10u l=0.5u ng=5             ; 2.5x, 50 uA to the I TIA
xnmq mq nref vss vss sg13_lv_nmos w=10u l=0.5u ng=5             ; 2.5x, 50 uA to the Q TIA
xnci ib_i on mi vss sg13_lv_nmos w=2u l=0.13u ng=1              ; cut-off
xncq ib_q on mq vss sg13_lv_nmos w=2u l=0.13u ng=1              ; cut-off

* quiet divider, vdd/4 at 80 uA
* The CMFB reference stays apart from the reset net, so charge that the reset
* switches inject at release never reaches the common-mode loop.
xpdq dqt onb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1             ; switch, 3x the lower switch resistance
xrq1 dqt dq1 vss rppd w=1u l=13.8u                              ; 3.75 kohm unit
xrq2 dq1 dq2 vss rppd w=1u l=13.8u                              ; 3.75 kohm unit
xrq3 dq2 vref vss rppd w=1u l=13.8u                             ; 3.75 kohm unit
xrq4 vref dqb vss rppd w=1u l=13.8u                             ; 3.75 kohm unit
xndq dqb on vss vss sg13_lv_nmos w=2u l=0.13u ng=1              ; switch
xcvref vref vss cap_cmim w=52u l=52u                            ; 4 pF, filters the CMFB reference

* reset precharge, 120 ohm source for the 108 pF of the front end
xpdp dpt preb vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12          ; 35 ohm, 3x the lower switch
xrp1 dpt dp1 vss rppd w=10u l=5.5u                              ; 150 ohm unit
xrp2 dp1 dp2 vss rppd w=10u l=5.5u                              ; 150 ohm unit
xrp3 dp2 vcm vss rppd w=10u l=5.5u                              ; 150 ohm unit
xrp4 vcm dpb vss rppd w=10u l=5.5u                              ; 150 ohm unit
xndp dpb pre vss vss sg13_lv_nmos w=60u l=0.13u ng=12           ; 11 ohm

.ends alpmix_bias
