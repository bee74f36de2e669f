* alpmix bias and common-mode reference

.subckt alpmix_bias ibias en bias_en rst vcm vref ib_i ib_q on onb vdd vss

* Enable logic
xpen1 onb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1                ; nand pull-up, switches the TIA cut-off gates in a few ns
xpen2 onb bias_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1           ; nand pull-up, same as xpen1
xnen1 onb en nen vss sg13_lv_nmos w=8u l=0.13u ng=2                ; stacked pull-down, drives the TIA cut-off gates
xnen2 nen bias_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2           ; stacked pull-down, same as xnen1
xpon on onb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2                 ; drives on to the mirrors and clamps of both TIAs
xnon on onb vss vss sg13_lv_nmos w=4u l=0.13u ng=1                 ; pull-down of on, half the pmos

* Precharge enable, rst and on
xppr1 preb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1              ; precharge nand, small load on rst
xppr2 preb on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1               ; precharge nand, small load on on
xnpr1 preb rst npr vss sg13_lv_nmos w=2u l=0.13u ng=1              ; stacked precharge pull-down
xnpr2 npr on vss vss sg13_lv_nmos w=2u l=0.13u ng=1                ; stacked precharge pull-down
xppi pre preb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4              ; drives the divider and boost switches, edge under 1 ns
xnpi pre preb vss vss sg13_lv_nmos w=8u l=0.13u ng=2               ; stops the boost before the TIAs drop their fast-start diodes

* Reference input
* The bench current enters through a transmission gate, because the reference
* node sits near 0.7 V at the slow corner, where an nmos switch alone turns off.
xnisw ibias on nref vss sg13_lv_nmos w=10u l=0.13u ng=2            ; opens the ibias path when off
xpisw ibias onb nref vdd sg13_lv_pmos w=20u l=0.13u ng=4           ; pmos half, carries the current at ss
xnrpd nref onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1              ; parks the mirror gates low

* Cascoded mirrors
* Top and bottom devices share the gate, so each output stack copies the
* reference stack and its ratio holds while the TIA line moves from 0.45 V (ss)
* to 0.85 V (ff).
xnreft nref nref nrc vss sg13_lv_nmos w=0.5u l=0.5u ng=1            ; top, quarter width, keeps the bottom at a small Vds
xnref nrc nref sref vss sg13_lv_nmos w=2u l=0.5u ng=1              ; 20 uA reference
xnrefc sref on vss vss sg13_lv_nmos w=2u l=0.13u ng=1              ; cut-off at the outputs' density
xnmit ib_i nref nmic vss sg13_lv_nmos w=1.25u l=0.5u ng=1           ; top, 2.5x
xnmi nmic nref smi vss sg13_lv_nmos w=5u l=0.5u ng=1               ; 2.5x, 50 uA to the I TIA
xnmic smi on vss vss sg13_lv_nmos w=5u l=0.13u ng=1                ; cut-off
xnmqt ib_q nref nmqc vss sg13_lv_nmos w=1.25u l=0.5u ng=1           ; top, 2.5x
xnmq nmqc nref smq vss sg13_lv_nmos w=5u l=0.5u ng=1               ; 2.5x, 50 uA to the Q TIA
xnmqc smq on vss vss sg13_lv_nmos w=5u l=0.13u ng=1                ; cut-off

* Fast start boost
* 8x the line current while the TIAs are held in reset, with the fingers of the
* main outputs so that the ratio is exact, and gated by pre so it draws nothing
* once the reset is released.
xnfit ib_i nref nfic vss sg13_lv_nmos w=10u l=0.5u ng=8            ; top, 8x
xnfi nfic nref sfi vss sg13_lv_nmos w=40u l=0.5u ng=8              ; 8x, 0.4 mA to the I TIA
xnfic sfi pre vss vss sg13_lv_nmos w=40u l=0.13u ng=4              ; switch at the cut-off density
xnfqt ib_q nref nfqc vss sg13_lv_nmos w=10u l=0.5u ng=8            ; top, 8x
xnfq nfqc nref sfq vss sg13_lv_nmos w=40u l=0.5u ng=8              ; 8x, 0.4 mA to the Q TIA
xnfqc sfq pre vss vss sg13_lv_nmos w=40u l=0.13u ng=4              ; switch at the cut-off density

* Quiet divider, vdd/4 at 80 uA
* The CMFB reference stays apart from the reset net, so charge that the reset
* switches inject at release never reaches the common-mode loop.
xpdq dqt onb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1                ; switch, 3x the lower switch resistance
xrq1 dqt dq1 vss rppd w=1u l=13.8u                                 ; 3.75 kohm unit
xrq2 dq1 dq2 vss rppd w=1u l=13.8u                                 ; 3.75 kohm unit
xrq3 dq2 vref vss rppd w=1u l=13.8u                                ; 3.75 kohm unit
xrq4 vref dqb vss rppd w=1u l=13.8u                                ; 3.75 kohm unit
xndq dqb on vss vss sg13_lv_nmos w=2u l=0.13u ng=1                 ; switch
xcvref vref vss cap_cmim w=25.8u l=25.8u                             ; 1 pF, filters the CMFB reference
xnvp vref onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1               ; parks vref low, so that it rises by vdd/4 at wake and not falls from a floating level

* Reset precharge, 60 ohm source for the 180 pF of the front end
xpdp dpt preb vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24            ; 17 ohm, 3x the lower switch
xrp1 dpt dp1 vss rppd w=20u l=5.5u                                 ; 75 ohm unit
xrp2 dp1 dp2 vss rppd w=20u l=5.5u                                 ; 75 ohm unit
xrp3 dp2 vcm vss rppd w=20u l=5.5u                                 ; 75 ohm unit
xrp4 vcm dpb vss rppd w=20u l=5.5u                                 ; 75 ohm unit
xndp dpb pre vss vss sg13_lv_nmos w=120u l=0.13u ng=24             ; 6 ohm

* Estimated wire loads
cwnref nref vss 10f
cwibias ibias vss 20f
cwibi ib_i vss 50f
cwibq ib_q vss 50f
cwvref vref vss 50f
cwvcm vcm vss 100f
cwonb onb vss 60f
cwon on vss 60f
cwpre pre vss 20f
cwpreb preb vss 10f
cwnrc nrc vss 2f
cwnmic nmic vss 2f
cwnmqc nmqc vss 2f
cwnfic nfic vss 5f
cwnfqc nfqc vss 5f
cwnen nen vss 2f
cwnpr npr vss 2f
cwsref sref vss 2f
cwsmi smi vss 3f
cwsmq smq vss 3f
cwsfi sfi vss 5f
cwsfq sfq vss 5f
cwdqt dqt vss 5f
cwdq1 dq1 vss 5f
cwdq2 dq2 vss 5f
cwdqb dqb vss 5f
cwdpt dpt vss 20f
cwdp1 dp1 vss 20f
cwdp2 dp2 vss 20f
cwdpb dpb vss 20f

.ends alpmix_bias
