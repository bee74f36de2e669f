* alpmix baseband TIA

.subckt alpmix_tia inp inn outp outn vcm vref ib on onb rst vdd vss

* Reference diode and line park
xpref ib ib sref vdd sg13_lv_pmos w=20u l=0.5u ng=4        ; 50 uA unit of every PMOS mirror, 0.16 V Vdsat so the tail fits at ss
xprefc sref onb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1     ; cut-off at the tail's density, 10 um per 100 uA
xppark ib on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; parks the gate line at vdd when off

* Fast start
* While the TIA is held in reset the bias block sends 8x the line current, and
* D2 takes it at the same density, so the line charges fast and lands on its
* final voltage. The reset inverter is slowed on purpose: D2 must leave after the
* boost has stopped, because the reverse order pulls the line down hard.
xninv rstb rst vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1     ; slow edge, see above
xpinv rstb rst vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1       ; slow edge, see above
xpfs1 sfs1 onb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8     ; two switches in series, each twice the cut-off density
xpfs2 sfs2 rstb sfs1 vdd sg13_lv_pmos w=80u l=0.13u ng=8   ; second switch, open once reset is released
xpfsd ib ib sfs2 vdd sg13_lv_pmos w=160u l=0.5u ng=32      ; D2, 8x the reference diode

* Input pair and tail
xptailc tcut onb vdd vdd sg13_lv_pmos w=170u l=0.13u ng=17 ; cut-off, 20 mV at 1.7 mA
xptail tail ib tcut vdd sg13_lv_pmos w=680u l=0.5u ng=68   ; 34x, 1.7 mA for the pair and its replica
xpinp da inp tail vdd sg13_lv_pmos w=4000u l=0.3u ng=400   ; 1200 um2, weak inversion, 0.84 mA, 21 mS at tt
xpinn db inn tail vdd sg13_lv_pmos w=4000u l=0.3u ng=400   ; matched half

* Start-up clamps
* A diode from the tail to each first-stage output conducts only if the pair is
* starved (inputs near vdd), and then lifts da and db so the output stage can
* pull the outputs back down. In normal operation it sits at 0.13 to 0.2 V.
xpsua da da tail vdd sg13_lv_pmos w=100u l=0.3u ng=10      ; sinks most of the tail at 0.6 V when the pair is off
xpsub db db tail vdd sg13_lv_pmos w=100u l=0.3u ng=10      ; matched half

* First stage loads
xrla da vx vss rppd w=20u l=22.87u                          ; 300 ohm, first stage gain near 6
xrlb db vx vss rppd w=20u l=22.87u                          ; matched half
xnca da onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; clamp keeps the output stage off
xncb db onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; clamp keeps the output stage off

* Common-mode sink
* A replica of 4% of the pair shares the tail, so the fixed sink follows the
* tail current and collapses with it when the pair is starved. The trim device
* carries the last 5 to 12%, set by the common-mode loop. Sink and trim run at
* half the density of the mirrors for a low Vdsat, because vx sits only 0.15 to
* 0.28 V above vss over the range.
xprra nf inp tail vdd sg13_lv_pmos w=160u l=0.3u ng=16     ; replica half, 4% of the pair, charges the sink gate in time
xprrb nf inn tail vdd sg13_lv_pmos w=160u l=0.3u ng=16     ; replica half
xnfr nf nf vss vss sg13_lv_nmos w=32.5u l=0.5u ng=8         ; 68 uA replica diode
xnfp nf onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; parks the sink gate low
xnfx vx nf vss vss sg13_lv_nmos w=800u l=0.5u ng=200        ; 24.6x, 1.45 to 1.55 mA, 10 mV into triode at ff 1.32 V 105 C, where only the common mode sees vx
xnct vx g vss vss sg13_lv_nmos w=128u l=0.5u ng=32          ; trim, 75 to 190 uA

* Output stage
xnop outp da vy vss sg13_lv_nmos w=160u l=1.5u ng=32        ; 0.43 mA, long L for flicker, wide for gm against the source noise
xnon outn db vy vss sg13_lv_nmos w=160u l=1.5u ng=32        ; matched half
xry vy vss vss rppd w=20u l=7.5u                            ; 100 ohm, common to both halves, lifts da and vx for the sink
xpocp ocp onb vdd vdd sg13_lv_pmos w=50u l=0.13u ng=5       ; cut-off at the tail's density
xpocn ocn onb vdd vdd sg13_lv_pmos w=50u l=0.13u ng=5       ; cut-off at the tail's density
xpop outp ib ocp vdd sg13_lv_pmos w=200u l=0.5u ng=20       ; 10x, 0.5 mA
xpon outn ib ocn vdd sg13_lv_pmos w=200u l=0.5u ng=20       ; 10x, 0.5 mA
xrd outp outn vss rsil w=2u l=1031.64u                      ; 3.6 kohm across the outputs, A0 near 28 dB at typical

* Miller compensation
xccp outp mcp cap_cmim w=57.74u l=57.74u                    ; 5 pF, amplifier pole near 10 MHz
xccn outn mcn cap_cmim w=57.74u l=57.74u                    ; 5 pF
xrzp mcp da vss rsil w=1u l=47.76u                          ; 340 ohm nulling resistor, above 1/gm of the output stage
xrzn mcn db vss rsil w=1u l=47.76u                          ; 340 ohm

* Feedback network
xrfbp outn inp vss rsil w=1u l=864.42u                      ; RFB 6 kohm
xrfbn outp inn vss rsil w=1u l=864.42u                      ; RFB 6 kohm
* The amplifier's roll-off makes its input inductive at 4 MHz, and the 34 pF on each input node
* makes it capacitive. CFB is sized so that the two nearly cancel and Zbb stays close to real at
* every corner, since its reactance reaches the RF port through the mixer. At 2.8 pF Zbb was
* 346 - j109 ohm at fast and S11 -9.4 dB there; at 0.7 pF the DM loop kept only 56 deg at slow.
xcfbp outn inp cap_cmim w=25.80u l=25.80u                   ; CFB 1.0 pF, feedback pole at 26 MHz, above the amplifier pole
xcfbn outp inn cap_cmim w=25.80u l=25.80u                   ; CFB 1.0 pF
xcbbp inp vss cap_cmim w=100.00u l=100.00u                  ; CBB 15 pF
xcbbn inn vss cap_cmim w=100.00u l=100.00u                  ; CBB 15 pF

* Output lift
* Each input sinks its common mode to vss through a twin of RFB, so the outputs
* sit at twice the inputs, vdd/2, and the output stack keeps 0.2 V or more over
* Vdsat hot at 1.08 V. With the outputs at vdd/4 it sat 24 mV into triode there.
xrlp inp vss vss rsil w=1u l=864.42u                        ; 6 kohm, RFB's twin, tracks it over process and temperature
xrln inn vss vss rsil w=1u l=864.42u                        ; matched half

* Common-mode sense
xrsp outp cms vss rppd w=0.5u l=19.19u                      ; 10 kohm
xrsn outn cms vss rppd w=0.5u l=19.19u                      ; 10 kohm
xrsd1 cms vss vss rppd w=0.5u l=19.19u                      ; 10 kohm, halves the sensed common mode to meet vref
xrsd2 cms vss vss rppd w=0.5u l=19.19u                      ; 10 kohm
xcsp outp cms cap_cmim w=18.26u l=18.26u                    ; 0.5 pF lead
xcsn outn cms cap_cmim w=18.26u l=18.26u                    ; 0.5 pF lead

* Common-mode amplifier
* The loop runs through the reset, while the inputs are held at vcm, so the
* outputs reach their common mode before the release.
xpctc ctc onb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1        ; cut-off for both 25 uA tails
xpct1 ct1 ib ctc vdd sg13_lv_pmos w=10u l=0.5u ng=2         ; 0.5x, split tail
xpct2 ct2 ib ctc vdd sg13_lv_pmos w=10u l=0.5u ng=2         ; 0.5x, split tail
xrdeg ct1 ct2 vss rppd w=0.5u l=17.31u                      ; 9 kohm, sets the loop's transconductance near 0.16 mS
xpcs g cms ct1 vdd sg13_lv_pmos w=40u l=0.5u ng=8           ; deep weak inversion, low Vsg leaves the tails room at ss 105 C
xpcr ob vref ct2 vdd sg13_lv_pmos w=40u l=0.5u ng=8         ; matched half
xncd ob ob vss vss sg13_lv_nmos w=32u l=2u ng=4             ; long L for output resistance
xnco g ob vss vss sg13_lv_nmos w=32u l=2u ng=4              ; matched half
xrcz g cz vss rppd w=0.5u l=15.30u                          ; 8 kohm lag zero
xccz cz vss cap_cmim w=63.25u l=63.25u                      ; 6 pF, zero at 3.3 MHz
xngp g onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; parks the trim off

* Lag precharge
* During reset a diode of the trim's unit finger sets the lag capacitor near the
* trim's gate voltage. What is left settles through the lag resistor with a 48 ns
* time constant after the release, and the output common mode follows it. The
* trim needs less current hot and at the low supply, so the diode is fed from vdd
* through rsil, whose current falls with both: the precharge misses the trim's
* gate by -18 to +15 mV over the range, where a mirrored 0.2 mA missed by -21 to
* +28 mV and the output common mode settled only 244 ns after enable at ss, 1.08 V, 105 C.
xrgb sgb obr vss rsil w=1u l=700u                           ; 4.9 kohm, 0.12 to 0.31 mA over the range, charges the 6 pF in 15 ns
xpgbc sgb rstb sgc vdd sg13_lv_pmos w=40u l=0.13u ng=4      ; switch, open once reset is released
xpgbo sgc onb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4       ; cut-off
xngb obr obr vss vss sg13_lv_nmos w=192u l=0.5u ng=48       ; the trim's unit finger at 1.5x its width, so the trim copies 2/3 of the feed
xngr2 gpr on obr vss sg13_lv_nmos w=20u l=0.13u ng=4        ; precharge switch, carries the capacitor's charge
xngr3 cz rst gpr vss sg13_lv_nmos w=20u l=0.13u ng=4        ; precharge switch for the lag capacitor

* Reset switches
xnrip inp rst vcm vss sg13_lv_nmos w=10u l=0.13u ng=2       ; 120 ohm to vcm
xnrin inn rst vcm vss sg13_lv_nmos w=10u l=0.13u ng=2       ; 120 ohm to vcm

* Estimated wire loads
cwip inp vss 50f
cwin inn vss 50f
cwop outp vss 30f
cwon outn vss 30f
cwda da vss 30f
cwdb db vss 30f
cwvx vx vss 30f
cwvy vy vss 20f
cwtail tail vss 30f
cwtcut tcut vss 20f
cwib ib vss 40f
cwsref sref vss 2f
cwrstb rstb vss 10f
cwsfs1 sfs1 vss 10f
cwsfs2 sfs2 vss 10f
cwnf nf vss 10f
cwocp ocp vss 10f
cwocn ocn vss 10f
cwmcp mcp vss 5f
cwmcn mcn vss 5f
cwcms cms vss 5f
cwctc ctc vss 2f
cwct1 ct1 vss 3f
cwct2 ct2 vss 3f
cwg g vss 5f
cwob ob vss 3f
cwcz cz vss 3f
cwobr obr vss 5f
cwsgb sgb vss 3f
cwsgc sgc vss 3f
cwgpr gpr vss 2f

.ends alpmix_tia
