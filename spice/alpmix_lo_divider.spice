* Alpmix LO divide-by-two

.subckt alpmix_lo_divider lo en vddsw vdd vss di dib dq dqb lo_div

* sense the switched rail (vdd domain, hv for low leakage)
* Keep the divider in reset until vddsw is well up, because the rail only starts to rise when en does.
xsense_p rail_low vddsw vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1    ; strong pull-up raises the trip point
xsense_n rail_low vddsw vss vss sg13_hv_nmos w=0.5u l=1u ng=1     ; weak pull-down, trips near 0.8 vdd
xgood_p rail_good rail_low vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; minimum hv
xgood_n rail_good rail_low vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum hv

* make the reset (high while en is low or the rail is down)
xrst_pa rst en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1             ; minimum hv
xrst_pb rst rail_good vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1      ; minimum hv
xrst_na rst en rst_mid vss sg13_hv_nmos w=1u l=0.45u ng=1         ; stacked, twice minimum
xrst_nb rst_mid rail_good vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; stacked, twice minimum

* invert the LO for the enable flop
xlob_p lob lo vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1        ; small load on the LO pin
xlob_n lob lo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            ; small load on the LO pin

* bring the reset into the switched domain
* rst only reaches gates here. A vdd-level signal on a pass-gate diffusion would forward-bias the
* pmos junction to the vddsw well and charge the rail in power-down.
xrsw_p rst_sw rst vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1    ; minimum inverter
xrsw_n rst_sw rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; minimum inverter

* retime the reset on LO falling edges
* The clock gate then opens only while LO is low, so the first divider clock is a full pulse and
* comes at least half an LO period after the reset has released the slave.
xfm_tn rst_sw lo fa vss sg13_lv_nmos w=0.3u l=0.13u ng=1             ; minimum
xfm_tp rst_sw lob fa vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1          ; minimum
xfm1_p fb fa vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1         ; minimum inverter
xfm1_n fb fa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1             ; minimum inverter
xfm2_p ff fb vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1         ; weak keeper
xfm2_n ff fb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1             ; weak keeper
xfm_fn ff lob fa vss sg13_lv_nmos w=0.3u l=0.13u ng=1             ; minimum
xfm_fp ff lo fa vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1            ; minimum
xfs_tn fb lob ga vss sg13_lv_nmos w=0.3u l=0.13u ng=1             ; minimum
xfs_tp fb lo ga vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1            ; minimum
xfs1_p run ga vddsw vddsw sg13_lv_pmos w=1.8u l=0.13u ng=1       ; drives 18 um of enable gate within a quarter LO period at ss
xfs1_n run ga vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1           ; half the pmos
xfs2_p stop run vddsw vddsw sg13_lv_pmos w=1.8u l=0.13u ng=1      ; drives 42 um of enable gate within a quarter LO period at ss
xfs2_n stop run vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1          ; half the pmos
xfs_fn stop lo ga vss sg13_lv_nmos w=0.3u l=0.13u ng=1             ; minimum
xfs_fp stop lob ga vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1          ; minimum

* gate the LO
* A tri-state inverter has two devices in series on both sides, so it rises and falls alike.
* The enables sit at the rails. Placed at the output, their inner nodes swing with clkb0, share
* charge into it and kick stop below ground, which skewed the clock duty by up to 68 ps at ss.
* The slave toggles on LO rising edges and the master on falling ones, so a rise-fall skew of
* this gate reaches the I/Q phase widths twice over. The pass gate that makes clkb adds its own
* skew to it instead of cancelling it, so the gate is made fast: at a third of this size the
* I and Q widths differed by up to 27 ps at ff_low.
xgate_p1 clkb0 lo gate_pm vddsw sg13_lv_pmos w=30u l=0.13u ng=12   ; short edges, little rise-fall skew to pass on to the I/Q widths
xgate_p2 gate_pm stop vddsw vddsw sg13_lv_pmos w=42u l=0.13u ng=12 ; enable, wider than the input device so that its drop is small
xgate_n1 clkb0 lo gate_nm vss sg13_lv_nmos w=12u l=0.13u ng=6      ; LO input, rises and falls with xgate_p1
xgate_n2 gate_nm run vss vss sg13_lv_nmos w=18u l=0.13u ng=6       ; enable, wider than the input device
xgate_pu clkb0 run vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1   ; parks the clock low when gated

* split the divider clock
* clkb comes from clkb0 through an always-on pass gate rather than a second inverter, so that it
* switches with clk and the master and slave latches open alike.
xck_p clk clkb0 vddsw vddsw sg13_lv_pmos w=6u l=0.13u ng=3         ; twice the nmos, equal edges
xck_n clk clkb0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2             ; eight latch gates, 8 um in all
xckb_n clkb0 vddsw clkb vss sg13_lv_nmos w=2u l=0.13u ng=1         ; clkb within 9 ps of clk at every corner
xckb_p clkb0 vss clkb vddsw sg13_lv_pmos w=4u l=0.13u ng=1         ; twice the nmos
xalign_p1 clkb clk vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1   ; weak cross-coupling pulls the edges together
xalign_n1 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; weak cross-coupling
xalign_p2 clk clkb vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1   ; weak cross-coupling
xalign_n2 clk clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; weak cross-coupling

* master latch, transparent while clk is low
* Both sides of each latch are written at once, so true and complement outputs switch together.
* The data gates on clkb (master nmos, slave pmos) see the softer edges of the pass gate and are
* a little wider than their partners on clk, so that every output rises and falls alike. The
* match is steep: 0.2 um on the master nmos moves dq's rise against its fall by 8 ps at ss.
xm_tn dib clkb ma vss sg13_lv_nmos w=1.1u l=0.13u ng=1             ; data gate on clkb, sized so that the divider outputs' duty errors stay within 2.4 ps (lopath)
xm_tp dib clk ma vddsw sg13_lv_pmos w=3u l=0.13u ng=1              ; data gate, passes the high level as fast as the nmos passes the low
xm_bn di clkb mab vss sg13_lv_nmos w=1.1u l=0.13u ng=1             ; data gate, complement side
xm_bp di clk mab vddsw sg13_lv_pmos w=3u l=0.13u ng=1              ; data gate, complement side
xm_kp1 mab ma vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1        ; weak keeper
xm_kn1 mab ma vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            ; weak keeper
xm_kp2 ma mab vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1        ; weak keeper
xm_kn2 ma mab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            ; weak keeper

* buffer the master (dq, dqb)
xym_p dq ma vddsw vddsw sg13_lv_pmos w=6u l=0.13u ng=2             ; two nand3 inputs of 6.3 um, a slave gate and 20 fF of route
xym_n dq ma vss vss sg13_lv_nmos w=3u l=0.13u ng=1                 ; half the pmos, equal rise and fall
xymb_p dqb mab vddsw vddsw sg13_lv_pmos w=6u l=0.13u ng=2          ; matches xym_p, equal loads on the four outputs
xymb_n dqb mab vss vss sg13_lv_nmos w=3u l=0.13u ng=1              ; half the pmos, equal rise and fall

* slave latch, transparent while clk is high
xs_tn dqb clk sa vss sg13_lv_nmos w=1u l=0.13u ng=1               ; data gate, overrides the keeper
xs_tp dqb clkb sa vddsw sg13_lv_pmos w=3.1u l=0.13u ng=1           ; data gate on clkb, as the master's
xs_bn dq clk sab vss sg13_lv_nmos w=1u l=0.13u ng=1                ; data gate, complement side
xs_bp dq clkb sab vddsw sg13_lv_pmos w=3.1u l=0.13u ng=1           ; data gate, complement side
xs_kp1 sab sa vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1        ; weak keeper
xs_kn1 sab sa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            ; weak keeper
xs_kp2 sa sab vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u ng=1        ; weak keeper
xs_kn2 sa sab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            ; weak keeper

* reset the slave to zero
* The clock is parked low while rst is high, so the master follows and the pair starts from di low, dq low.
xs_rst sa rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1              ; overrides the 0.3 um keeper
xs_dummy sab vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1            ; same load on sab as xs_rst puts on sa, keeps di and dib aligned

* buffer the slave (di, dib)
xys_p dib sa vddsw vddsw sg13_lv_pmos w=6u l=0.13u ng=2            ; as xym_p
xys_n dib sa vss vss sg13_lv_nmos w=3u l=0.13u ng=1                ; as xym_n
xysb_p di sab vddsw vddsw sg13_lv_pmos w=6u l=0.13u ng=2           ; as xym_p
xysb_n di sab vss vss sg13_lv_nmos w=3u l=0.13u ng=1               ; as xym_n

* tap lo_div from di, with equal dummy loads on the other three
xtap_p tap di vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1        ; light tap
xtap_n tap di vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            ; light tap
xdum1_p dum1 dib vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1     ; matches the tap
xdum1_n dum1 dib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; matches the tap
xdum2_p dum2 dq vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1      ; matches the tap
xdum2_n dum2 dq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; matches the tap
xdum3_p dum3 dqb vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u ng=1     ; matches the tap
xdum3_n dum3 dqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; matches the tap
xdiv_p lo_div tap vddsw vddsw sg13_lv_pmos w=1.2u l=0.13u ng=1    ; drives a buf_1 input and wire
xdiv_n lo_div tap vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; drives a buf_1 input and wire

* estimated wire loads
cw_di di vss 20f              ; route to two nand inputs and the master
cw_dib dib vss 20f            ; route to two nand inputs and the master
cw_dq dq vss 20f              ; route to two nand inputs and the slave
cw_dqb dqb vss 20f            ; route to two nand inputs and the slave
cw_lo_div lo_div vss 10f      ; route to the sequencer's clock buffer
cw_tap tap vss 1f
cw_dum1 dum1 vss 1f
cw_dum2 dum2 vss 1f
cw_dum3 dum3 vss 1f
cw_clk clk vss 5f
cw_clkb clkb vss 5f
cw_clkb0 clkb0 vss 5f
cw_gate_pm gate_pm vss 2f
cw_gate_nm gate_nm vss 2f
cw_ma ma vss 2f
cw_mab mab vss 2f
cw_sa sa vss 2f
cw_sab sab vss 2f
cw_lob lob vss 1f
cw_rst rst vss 3f
cw_rst_mid rst_mid vss 0.2f
cw_rst_sw rst_sw vss 1f
cw_rail_low rail_low vss 1f
cw_rail_good rail_good vss 1f
cw_fa fa vss 1f
cw_fb fb vss 1f
cw_ff ff vss 1f
cw_ga ga vss 1f
cw_run run vss 4f
cw_stop stop vss 4f
.ends alpmix_lo_divider
