* alpmix baseband TIA

.subckt alpmix_tia inp inn outp outn vcm vref ib on onb rst vdd vss

* tail bias mirror
xpbias ib ib vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2            ; 50 uA reference diode
xpbpu ib on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             ; parks the bias line at vdd when off

* input pair and tail
xptcut tcut onb vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20      ; 25 mV drop at 1.2 mA
xptail tail ib tcut vdd sg13_lv_pmos w=320u l=0.3u ng=64       ; 1.2 mA from the 50 uA reference
xpinp da inp tail vdd sg13_lv_pmos w=400u l=0.3u ng=80         ; 8.5 mS at 0.6 mA
xpinn db inn tail vdd sg13_lv_pmos w=400u l=0.3u ng=80         ; 8.5 mS at 0.6 mA

* first stage loads
xpnb nb ib vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2               ; 30 uA to the load bias
xnnb nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1               ; load bias diode
xnla da da vss vss sg13_lv_nmos w=20u l=0.5u ng=10             ; half the current in the diode, first stage gain near 3.5
xnlb db db vss vss sg13_lv_nmos w=20u l=0.5u ng=10             ; half the current in the diode, first stage gain near 3.5
xnsa da nb vss vss sg13_lv_nmos w=20u l=0.5u ng=10             ; 0.3 mA source, the other half
xnsb db nb vss vss sg13_lv_nmos w=20u l=0.5u ng=10             ; 0.3 mA source, the other half
xnca da onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1             ; clamp keeps the output device off
xncb db onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1             ; clamp keeps the output device off

* output stage
xnop outp da vss vss sg13_lv_nmos w=24u l=0.5u ng=12           ; 1.2x the diode, 0.36 mA
xnon outn db vss vss sg13_lv_nmos w=24u l=0.5u ng=12           ; 1.2x the diode, 0.36 mA
xpocp ocp onb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8          ; cut-off, 15 mV drop
xpocn ocn onb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8          ; cut-off, 15 mV drop
xpop outp pcm ocp vdd sg13_lv_pmos w=60u l=0.5u ng=12          ; 2x the CMFB diode
xpon outn pcm ocn vdd sg13_lv_pmos w=60u l=0.5u ng=12          ; 2x the CMFB diode

* miller compensation
xccp outp mcp cap_cmim w=20u l=20u                             ; Cc
xccn outn mcn cap_cmim w=20u l=20u                             ; Cc
xrzp mcp da vss rsil w=1u l=20u                                ; nulling resistor
xrzn mcn db vss rsil w=1u l=20u                                ; nulling resistor

* feedback network
xrfbp outn inp vss rsil w=1u l=712u                            ; RFB 5 kohm
xrfbn outp inn vss rsil w=1u l=712u                            ; RFB 5 kohm
xcfbp outn inp cap_cmim w=50u l=50u                            ; CFB, pole on the amplifier pole
xcfbn outp inn cap_cmim w=50u l=50u                            ; CFB, pole on the amplifier pole
xcbbp inp vss cap_cmim w=100u l=100u                           ; CBB 15 pF
xcbbn inn vss cap_cmim w=100u l=100u                           ; CBB 15 pF

* common-mode feedback
xrsp outp cms vss rppd w=0.5u l=57u                            ; 30 kohm sense
xrsn outn cms vss rppd w=0.5u l=57u                            ; 30 kohm sense
xcsp outp cms cap_cmim w=10u l=10u                             ; sense lead
xcsn outn cms cap_cmim w=10u l=10u                             ; sense lead
xpctcut ctcut onb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2      ; cut-off
xpctail ctail ib ctcut vdd sg13_lv_pmos w=15u l=0.3u ng=3      ; 75 uA
xpcs nc1 cms ctail vdd sg13_lv_pmos w=20u l=0.3u ng=4          ; sense side
xpcr nc2 vref ctail vdd sg13_lv_pmos w=20u l=0.3u ng=4         ; reference side, on the quiet divider
xnc1 nc1 nc1 vss vss sg13_lv_nmos w=2u l=0.3u ng=1             ; mirror in
xnc2 nc2 nc2 vss vss sg13_lv_nmos w=2u l=0.3u ng=1             ; balance load
xncm pcm nc1 vss vss sg13_lv_nmos w=8.4u l=0.3u ng=3           ; 4.2x into the PMOS diode, centres the output CM
xpcdcut pcd onb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4        ; cut-off
xpcd pcm pcm pcd vdd sg13_lv_pmos w=30u l=0.5u ng=6            ; sets the output source current
xpcpu pcm on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; parks the output sources off

* reset switches
xnrip inp rst vcm vss sg13_lv_nmos w=10u l=0.13u ng=2          ; 120 ohm to vcm
xnrin inn rst vcm vss sg13_lv_nmos w=10u l=0.13u ng=2          ; 120 ohm to vcm
xnrop outp rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=1          ; holds the output at vcm
xnron outn rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=1          ; holds the output at vcm

* estimated wire loads
cwip inp vss 50f  ; estimated wire load, baseband route from the switch array
cwin inn vss 50f  ; estimated wire load, baseband route from the switch array
cwop outp vss 20f ; estimated wire load, output route
cwon outn vss 20f ; estimated wire load, output route

.ends alpmix_tia
