Design failures
===============

Each note gives a failure met while the circuits were designed, its cause and its fix. Block-level runs were made with plain ngspice at the corner named.

TIA open-loop gain too low
   With all-diode first-stage loads the TIA reached A0 of only 8.6, which makes Zbb too large for the match. Half of the first-stage current now flows in a current source beside the diode, and the output stage is 0.5 um long, which gives A0 of about 19 at typical.

ibias pin near vdd at the slow corner
   The 2 um NMOS switch in the ibias path had too little overdrive at ss, 1.08 V, so the pin rose to 0.98 V and the compliant bench source gave only 11.7 uA. The switch is now 10/0.13 um, the pin sits at 0.53 V and 19.8 uA flows.

TIA output common-mode offset
   An off-centre CMFB mirror ratio left about 13 mV of output common-mode error at typical. A ratio of 4.2 centres it at typical. The slow and fast corners still show up to 15 mV, because the common-mode loop has a DC gain of only 10 to 50.

DAC LSB too large
   A 4 um unit switch gave an LSB of 119 uV at the 50 ohm port, above the intended 50 to 90 uV. The unit is now 2.5 um (74 uV at typical) and the main switch grew from 116 to 128 um to keep 8 ohm at mid-scale.

Leakage run too short to settle
   A 20 ns switch-array run read 336 uV of leakage with equal codes, because the DC block and the baseband capacitors had not settled. Leakage is now read over whole LO periods after at least 60 ns.

Reset measure never crossed
   A transient that started from an operating point found rf_node already at VCM, so its reset-time measure never triggered. The block test now starts from zero volts (uic) so that the reset charge is seen.

Reset reached a diffusion in the switched rail
   The divider reset drove a pass-gate diffusion in the vddsw domain, so in power-down the PMOS junction to the vddsw well was forward-biased. It drew 42 uA with vddsw held at zero and charged the floating rail to about 1 V. The reset now enters the vddsw domain through an inverter of that domain, so vdd-domain signals reach only gates, and the LO path sleeps at 0.14 uA.

Skewed divider outputs
   The true and complement outputs of the divider came one inverter apart and clkb lagged clk, which gave phase gaps of 150 ps against 40 ps and widths from 396 to 538 ps. Both sides of each latch are now written at once, clkb comes through a pass gate with cross-coupled keepers, and the master data gates are larger. The four widths now agree within 8 ps at typical.

Slow header turn-on at the slow corner
   A 16 um hv pull-down barely moved the header gate at 1.08 V and -40 C, so the divider reset released at 0.8 V of rail and the master latch stalled for 6 ns. The pull-down is now 64 um and the reset waits for the rail, which is full at every corner when the reset releases.

Sequencer stuck at unknown in co-simulation
   The first receiver transient never raised ready. d_cosim sets the inputs of the Icarus model before any process waits, so an en that starts low never made the negedge that the asynchronous reset waits for, and the counter stayed unknown once en rose (the divider does not clock while en is low). A co-simulation wrapper now replays the starting level of en as an edge 1 ps after time zero, which is what the level-sensitive reset does in silicon.

LO at the wrong frequency in the IIP3 bench
   The first two-tone run raised ready at 384 ns instead of 197 ns. The deck defined its own parameter f_lo for the carrier, which replaced the fixture's LO frequency, so the LO ran at half its rate. The deck now names its carrier f_carrier.

Power-down bench hung after its transient
   The first power-down bench solved two operating points after its transient. The d_cosim model of the sequencer cannot run a second analysis ("This VVP simulation has already run"), so ngspice stopped there until the time-out. The sleeping state now comes from two copies of the receiver that never wake, driven by the synthesised sequencer, and is read at the operating point that starts the one transient.

Too many devices in the extracted array
   The extraction keeps every finger of the drawn array as its own device, so the schematic's finger counts (32 fingers of 4 um in each main switch, 2.5 um fingers in the DAC) would have given about 376 devices against the limit of 120. The main switch is now drawn as 8 fingers of 16 um, bits 4 to 1 as 2 fingers each and bit 0 as one 2.5 um finger, which extracts to 104 devices. Wider fingers conduct more per micron, so Rsw at typical fell from 8.2 to 7.0 ohm, and the DAC bits weigh 1, 2, 4.33, 9.37 and 20.1 LSB. The DAC stays monotonic, and the trim search must use these weights.

Phase lines coupled into rf_node
   The first routing of the array placed rf_node lines between the baseband lines and trunks, which gave 413 fF on rf_node, and the ph1 and ph2 trunks beside rf_node coupled about 17 fF into it against almost none from ph0 and ph3. That imbalance is worth about 18 LSB of LO leakage, more than the trim range. rf_node now has one line per row with 0.8 um clearance, every trunk runs between vss shields, and the Metal1 strips reach only their own line, which leaves 128 fF on rf_node and phase couplings within 0.13 fF of each other.

Uneven phase loads in the array
   The ph0 line ran nearest the diffusion, so it coupled more to rf_node and to its own baseband net than the other phases. A vss line now separates the diffusion from ph0, and another lies above ph3, so the four phase lines carry 70.6 to 72.3 fF.

DRC at the array's tie ring
   Tie contacts at the ring corners merged into contact bars (CntB.a, Cnt.b), and a vss via2 over the top tie fell past the end of its trunk (M3.c1). The horizontal tie contacts now start inside the side ties, and the via2 sits on a stacked via1 with a 0.4 um Metal2 pad.

Array bench blind to an open path
   The first worst-of-four pick in the array bench used conditional branches, and with one path open ngspice printed a worst value taken from the other three. The bench now forms the worst and best paths from abs() expressions over all four, so an open path leaves no figure, and a test runs the deck with resistors in several orders and with one path open.

Noisy diode loads in the TIA
   At the slow corner the first-stage outputs can reach only 0.66 V, so NMOS diode loads added about 45% of the input pair's noise. The loads are now rppd resistors to a common node, which gives a first-stage gain of 7 to 9.

TIA stuck with its outputs at vdd
   The input common mode follows the output through RFB, so a fixed current sink let the pair starve and stay there. A sink that mirrors a 2% replica of the pair, diode clamps from the tail to the first-stage outputs and a cascode limiter on the output sources now bring it back from any starting state.

Offset against speed in the common-mode loop
   A proportional CMFB left tens of millivolts of offset, and a lag-compensated one took about 1 us to recover from the reset. The loop now trims only 10% of an accurate fixed sink, its amplifier and lag capacitor are precharged from a replica during reset, and its input is switched to vref while the outputs are held.

Slow CMFB precharge
   Precharging the lag capacitor through its zero resistor took 50 ns (R times C). The capacitor node is now precharged directly.

Wide single fingers
   A 60 um single-finger PMOS gave 2 uA in place of 150 uA, outside the range where the model behaves. Fingers of the TIA and bias are now at most 10 um wide.

ibias switch off at the slow corner
   An NMOS switch in the ibias path, with its source near 0.7 V, turned off at ss, 1.08 V. The pin rose to 0.99 V and only 5 uA flowed. The switch is now a transmission gate.

Mirror currents moved with the line voltage
   Cut-off devices on the drain side sat at other gate voltages than those of the outputs, and channel-length modulation gave ±7% as the TIA bias line swings from 0.45 to 0.85 V. The cut-off devices now sit on the source side at equal density, and the mirrors are cascoded, which holds the currents within ±1% of each other.

Fast start out of order
   A resistor pull-down missed its target density by 30%, a boost stage with unequal finger widths ran 16% high, and when the extra diode left before the boost stopped the gate line fell by about 60 mV. The boost now uses equal fingers and two series switches at twice the cut-off density, and the TIA's reset inverter is slowed on purpose so that the extra diode leaves last.

Poles in the common-mode loop
   The output cascode gates loaded the CMFB sense node and made a pole near 8 MHz, and an L = 2 um trim device made another near 20 MHz with the lag resistor. The cascode gates are now fed through 50 kohm resistors, and the trim device is 0.5 um long.

Slow gate ramps from NAND2 and NOR2 gating
   Gating each phase with a NAND2 and a NOR2 put series PMOS devices in the rising path, which gave gate ramps of 105 to 140 ps and overlaps of 50 to 90 ps at half swing. Each phase is now a NAND3 with the static enable at the bottom of the stack, followed by inverters at a fan-out of about 3.

Divider clock skewed by its LO gate
   The tri-state LO gate had its enables next to the output, so its inner node shared charge into clkb0 and kicked the stop net 0.37 V below ground. The clock edges slowed to 140 to 240 ps and the clock duty moved by 37 ps at typical and 68 ps at slow. The enables now sit at the rails, and the duty error is within 9 ps.

Unequal I and Q gaps from the latches
   With equal master and slave pass gates, dq stayed high 13 to 18 ps short of half a period at slow, because the master's NMOS is gated by the softer clkb edge, and the I-edge and Q-edge gaps differed by up to 11 ps. The master's NMOS is now 1.4 um against 1.0 um in the slave, with a dummy load on sab, and the gaps agree within 2 ps.

Strong final stage behind a slow front end
   A 100 um final stage still gave 71 ps ramps at slow, because the divider outputs, with 140 ps edges under the larger NAND load, slowed every stage. The divider buffers are now sized up and the chain keeps a fan-out of about 3 throughout.

Gap lost at the end of the record
   With an overlap, the fall that matches the last rise could lie past the end of the record, and the gap measurement failed. Rises within an eighth of a period of either end are now left out.

Ramp levels from pulse peaks
   The next stage's Miller kick lifts a gate about 60 mV above its rail at slow, which inflated the high level taken from pulse peaks and so the 10 to 90% levels. The levels are now the settled middle of each pulse and of each gap.

Slow gate ramps at the slow corner
   The first NAND3 drivers, with a 66/30 um output stage behind 23/9 um, gave 76 ps ramps (10 to 90%) at the slow corner, and the divider's LO gate passed a rise-fall skew to the I and Q phase widths, which differed by up to 29 ps at ff and 1.08 V. The output stage is now 92/38 um behind a 42/18 um stage, the decoupling of the switched rail doubles to 44 pF, and the divider's LO gate is three times larger with latch data gates matched to their clock edges. The lopath bench reads 45 / 58 / 37 ps ramps at typical / slow / fast, with phase widths within 6 ps of each other at slow and 8 ps at fast. The LO path draws 2.1 mA at typical against a plan of 1.0 mA for the drivers.

Capacitive Zbb at the fast corner
   With CFB at 2.8 pF, whose pole sat on the amplifier's, Zbb at 4 MHz was 346 - j109 ohm at fast, and the tone bench on the extracted array read S11 of -9.37 dB there (Zin 47.2 - j35.0 ohm). The amplifier's roll-off makes its input inductive, and the 34 pF on each input node makes it capacitive; the larger the real part, the more the node capacitance turns it. CFB is now 1.0 pF, which leaves Zbb at 273 - j3, 197 + j11 and 403 - j50 ohm (typical, slow, fast) and the DM loop 63 to 71 degrees of margin. At 0.7 pF the margin fell to 56 degrees at slow.

Benches over the CPU budget
   With the larger TIA, the drawn array and the stronger drivers, a receiver transient costs about 2.5 s of CPU per simulated ns, and the ten leakage samples, each waking the receiver through 200 ns of sequencer counts, alone took about 110 CPU minutes. Half of the time points of a run through the sequencer come from the bridge that hands lo_div to the co-simulated RTL: a 140 ns run took 16,201 time points with it and 7,956 with the sequencer's outputs from sources. The leakage and IIP3 benches now wake the analog core from sources (en, bias_en and drv_en at 1 ns, the TIA reset released at 50 ns), since their figures are steady-state ones; the wake-up stays judged by the wake, tone and pdn benches, which run the sequencer.

Awake operating point without convergence
   The first version of those benches started from the operating point of the awake core. It converged at typical without mismatch and in three samples, but in the CI run it failed with 'timestep too small' in two of ten samples (4 and 6), which left the untrimmed leakage of those samples unmeasured. The benches now start from the sleeping operating point, which converges in every run so far, and wake the core by sources.

TIA gain collapse at ff, 1.08 V, 105 C
   The crossed-corner run found the TIA's open-loop gain at 19.5 dB at ff, 1.08 V, 105 C with the passives at bcs, against 26.9 dB at typical. Zbb rose to 554 - j181 ohm, and the tone bench read 24.6 dB of gain and -7.6 dB of S11 there. There the output-stage NMOS and the common-mode sink fall into triode: the outputs sit at a VCM of 0.28 V, and the output devices have 0.18 V across them against a Vdsat of 0.23 V. A wider output stage does not help, because its lower Vgs pulls the sink's node down by as much as it gains. The sink is now twice as wide, the first-stage loads 300 ohm instead of 380, and the source resistor 65 ohm instead of 114, so the output stage ends at the edge of saturation there and the sink only 9 mV into triode. A0 at that corner rose to 22.2 dB, and the tone bench reads 26.9 dB of gain and -9.07 dB of S11 (doc/attempts/crossed_ff_low.rst).

Sink too slow and trim off-centre in reset
   A four-times wider common-mode sink, fed by a replica of 2% of the pair, charged its gate slowly after bias_en. During reset the first stage's common node rose, the output stage pulled the held outputs and VCM down, and at the slow corner the input common mode at ready was 11.9 mV from its final value. At a sink ratio of 25 the trim that the precharge holds in reset was twice its closed-loop value at ff, 1.08 V, 105 C, so the output common mode overshot by 100 mV at the release and settled after ready. The sink is now twice as wide, its replica carries 4% of the pair, and the ratio is 24.6.

Co-simulation doubled the time points
   A run of the receiver with its co-simulated sequencer took 13,164 time points in 120 ns, against 6,564 when the sequencer's outputs came from sources. A copy with the clock bridge alone took as many, and a bridge delay of 1 ns in place of 10 ps changed nothing. The run log gave the cause: ngspice cuts trtol from 7 to 1 once any XSPICE device is present. With xtrtol=7 the same run took 6,444 time points and the tone bench's gain moved by less than 0.01 dB, but at the fast corner the tone and wake runs stopped with "time reversal in Icarus Shim VPI", because a rejected step went back behind a time that Icarus had already passed (xtrtol=5 stopped at 11 ns). The co-simulated benches therefore keep trtol at 1, and the benches that measure steady state wake the core by sources, without the sequencer.

Sequencer flow stopped at the power grid
   A core sized by utilisation was 51.8 um wide, and the platform's TopMetal1 straps did not fit (PDN-0185). The die is now a fixed 100 um square.

Density items in the flow's layout rules
   All 15 items that the kit's KLayout rules reported on the routed sequencer were global density or coverage rules, which a 100 um block cannot meet before chip fill. The flow bench counts them apart from route_violations.

Pole read from the wrong plot
   The model's TIA deck printed the amplifier pole after later analyses had switched the current plot, so ngspice reported an error. It is now printed right after its meas, with a sentinel check.

numpy threads in the model tests
   numpy's threads made the model tests cost 22 s of CPU instead of 1.3 s. The Makefile and the benches set OPENBLAS_NUM_THREADS=1.

Weak model fault
   An input pair at minimum length with its W/L kept raised the noise figure only to 5.5 dB at the fast corner, too little for a planted fault. The fault draws the pair at a quarter of its width instead.

Leakage windows wandering at reltol 1e-3
   At reltol 1e-3 the baseband offsets wandered by about 100 uV, which moved the leakage at the RF port by 26 to 64 uV and scattered 4-period windows by about 20 uV. The leak session now runs at reltol 5e-4.

Tolerance typed into a paused transient
   An ``option reltol`` command given while a transient was paused had no effect: an RC and diode circuit took the same 365 time points afterwards, against 5,742 with the option in the deck. The leak deck sets its tolerance before the run.

Shared library vectors overwritten
   ngspice's ``ngGet_Vec_Info`` returns one static structure, so a second call overwrote the first vector's pointer. The leak command copies each vector at once.

Unknown commands reported as success
   The shared library returns success for an unknown command and only prints "no such command available", and after a failed ``source`` it needs a new initialisation. The leak command fails on those lines and on the exit callback.

Pause check lost to rounding
   A transient whose end equalled the last pause failed the "pause reached" check by rounding (ended at 145.200 ns, before 145.200 ns). The session now runs one LO period past its last window.

LO ramp at ss, 1.08 V, 105 C
   The phase drivers were sized for a 58 ps ramp at the slow corner (ss, 1.08 V, -40 C), but at ss, 1.08 V and 105 C, which no locked corner covers, the lopath bench read 64.4 ps at the phase pins. Hot devices at the low supply drive less current than cold ones. The output stage is now 30% wider (120/50 um) with its c stage in step, which in the lopath runs of that commit (9638b94), with the first drawing of the array, gave at most 58.0 ps at every corner of the range and left 2 ps for the array's gate wiring, and an LO path current at typical of 2.41 mA against 2.13 mA before. The redrawn array's phase wiring lengthens the ramp again (doc/attempts/array_phase_load.rst); the present ramp and current are in the README's Status.

Switch array wiring hidden from its capacitance extraction
   The first drawing ran every signal on one 0.3 um Metal3 trunk with its pin at the top and reached each band through a single via2. An RC extraction read about 55 ohm from rf_node to each baseband pin and 57 to 69 ohm from each phase pin to the main gates, which the C-only extraction of the receiver benches cannot see: the tone bench at typical read 25.88 dB and S11 of -7.73 dB on the RC extraction. The array is now redrawn with every strip stacked to Metal4, the baseband nets led out sideways into spines and side columns, and rf_node taken up to plates on the top metals. Its own configuration extracts RC and holds the wiring to 0.5 ohm and the gate wiring to 5 ohm.

Redrawn array over its wiring budget
   The first redraw put the branch bands between the main rows and gave each rf strip one via column from Metal1 to Metal5. The array bench read 0.70 to 0.95 ohm of wiring a path at typical: each rf strip alone carried 1.69 ohm in the extraction, and the side columns ran the whole height of the array. Two via columns on every strip, with the rf metal spread over the gates, and the main rows moved together below the branch bands were the fix, together with the next note.

TopVia1 arrays read as one contact
   With the main rows together, the resistor network of the extraction, fed with equal currents into the main fingers, still put 0.71 and 0.86 ohm of wiring on the paths of bb_qn and bb_qp. Magic's input rules close gaps of up to 0.42 um between TopVia1 cuts, so each TopVia1 array became one contact with one node at its centre, and the current of a column reached its top metals only there. Rows of TopVia1 cuts now stand 0.48 um apart, and rows of the lower vias 0.29 um apart, which also meets the spacing rule for arrays of more than three rows, and the array bench read 0.38 to 0.44 ohm at typical.

Side capacitance of the stacked strips
   Metal1 to Metal4 stacks on neighbouring rf and baseband strips 0.24 um apart, with a Metal5 plate over the whole core, put 655 fF on rf_node and up to 226 fF on a phase, against 128 fF and 72 fF in the first drawing. The baseband metal now keeps 0.49 um from the rf metal, Metal5 covers only the rf strips, lines and one bus, and the top-metal plates cover the main rows and a 3 um bus, which leaves 381 fF on rf_node. The phase wiring is recorded in doc/attempts/array_phase_load.rst.

Array bench past its time limit
   The first delay deck stepped all four phases on copies of the whole RC netlist at 2 fs and had not finished after signoff's 10 minutes. Each copy now keeps only its own phase's wiring and shorts the rest, and the step runs for 8 ps at 5 fs, which takes a few seconds.

IIP3 floor at signoff's tolerance
   The first two-level run of the iip3 bench at typical (reltol 1e-3, 350 ns a level, window from 100 ns) read the IM3 product of the −36 dBm blockers only 14 dB above the empty bins at ±8 MHz, against the 20 dB that the bench needs, and the −80 dBm pilot only 14 dB above them too. The differential outputs still drifted after the TIA reset was released, and at that tolerance they wandered by about 0.3 mV. The bench now measures from 150 ns in a 400 ns run and runs the lower level at reltol 5e-4, which put the empty bins 28 dB under its product. The upper level, whose product is 18 dB stronger, stays at 1e-3, where its empty bins stood 37 dB under it. Run at 1e-3 too, the lower level read its product only 22 dB above the empty bins and 1.4 dB higher, for 454 s of CPU against 675 s.

IIP3 slope from a desensitised pilot
   In the same run the −30 dBm blockers compressed the pilot by 2.5 dB. Referring each level's IM3 product through its own pilot gave a slope of 3.34 dB per dB and no figure, although the product itself rose by 2.92. Both readings are now referred through the pilot's gain at the lower level, and the desensitisation is printed.

Tone window inside the wake-up
   Woken by sources, the receiver's output common mode overshoots to 0.321 V after the TIA reset is released at 50 ns, and comes within 5 mV of its final value (averaged over 8 LO periods) only at 161.6 ns at typical and 175.6 ns at the fast corner. A 400 ns run, whose last IF period starts at 150 ns, gave no figure at typical. The run is 460 ns, so the window starts at 210 ns.

Leak steps measured during the wake-up drift
   A first version of the per-path step measurement ended the mid-scale window at 69 ns and took the steps 16 ns apart. On sample 1 the leakage read 817 uV at mid-scale and 630 uV after the four steps, which nearly cancel, so it was still drifting, and the steps took the drift up as their own (65 uV on I+ against 43 to 50 uV on the others). The first trim read −63.2 dBm, and the refinement scaled the steps by 0.66 to reach −70.6 dBm. The mid-scale window again ends at 97 ns.

Leak steps measured across a DAC carry
   With the mid-scale window back at 97 ns, steps measured by moving each code from 16 to 24 left −69.5 and −72.7 dBm on samples 1 and 2, against predictions of −88.4 and −90.4 dBm. Those steps switch bit 3 alone, while the search's moves crossed 24 and 16, where the drawn bits' weights (about 1, 2, 4.33, 9.37 and 20.1 unit steps) make the leakage jump by two or more steps for one code. Each path now moves from 16 to 31, and the search keeps its codes from 16 to 31, along a chord that the codes follow within about half a step. Sample 1 then read −80.6 dBm after one step.

Planted loop fault counted as an error
   The loop bench gives no differential margin for a loop with positive feedback at 100 kHz. Entered as a planted fault of signoff/alpmix.toml, the flipped loop was not counted as caught, because signoff's faults check, run on a configuration that held only the loop bench, the tia_stability row and the sign fault, takes a row with no figure for an error rather than a catch. Printing such a margin negative would have made it count, but a bench must not give a figure for a loop it cannot read. The slip is therefore planted by a test instead (tests/test_loop_sign.py), which applies the patch to a copy of the project, runs the loop bench at typical, and finds a differential margin from the copy as it is and none from the flipped one.

Image rejection lost to the truncation tolerance
   Woken by sources, with no XSPICE device in the deck, the tone bench ran at ngspice's truncation tolerance of 7 and read an IRR of 47.2, 35.8 and 48.0 dB at typical, slow and fast, against 80.9, 58.1 and 56.6 dB in the third release's runs through the sequencer, whose XSPICE devices had cut the tolerance to 1. The same decks rerun at typical and slow with trtol 1 read 71.2 and 55.1 dB, and S11 moved from −13.18 to −13.15 dB and from −14.49 to −14.23 dB. At trtol 3 the slow corner read 53.6 and −14.23 dB, with 1.4 times the time points of 7 against 2.2 times at 1, so the tone deck sets trtol to 3.

TIA output stage in triode hot at the low supply
   With the outputs at vdd/4 the output NMOS had 0.20 V across it at ss, 1.08 V, 105 C against a Vdsat of 0.23 V, and its Vds − Vdsat read −24 mV there, −13 mV at tt and +1 mV at ff. A0 fell, Zbb at 4 MHz rose to 516 − j121 ohm at ss, and the tone bench read S11 of −7.70, −8.41 and −8.84 dB at ss, tt and ff at 1.08 V and 105 C. Each input now sinks its common mode to vss through a twin of RFB, so the outputs sit at vdd/2 with the inputs still at vdd/4, the CMFB senses half the output common mode against vref, and the output cascode is gone, because its gate followed the outputs and would have starved the sources. The output stage keeps 226 mV or more, and S11 reads −10.0, −10.3 and −10.2 dB there.

Output hold at mid-rail dragging the precharge
   A first cut held the lifted outputs at vdd/2 in reset through transmission gates on a tap of the precharge divider. The output stage, unbalanced by the trim's precharge, pulled about 0.2 mA through the gates, the divider sagged, and the inputs ended the reset 50 to 60 mV under vcm. Their common mode then relaxed through RFB and the lift resistors (about 135 ns), and the output common mode settled at 220 to 270 ns in the tone bench's wake-up. The outputs are now free in reset and the CMFB senses them throughout, with only the lag capacitor precharged, and the precharge divider is half its former resistance, so the inputs reach vcm within a few millivolts before the release.

Trim starved after the first stage was lifted
   Raising the common-source resistor to 260 ohm lifted vx by 0.12 V, the sink's current rose by a sixth through its channel-length modulation, and it took the whole pair current, so the trim carried nothing and the CMFB sat at its rail with the outputs at 0.85 V. The resistor is 100 ohm, the sink and its replica are twice as wide at the same ratio, and the trim is four times as wide, which leaves it 75 to 190 uA over the range.

Input pair squeezed by a higher first-stage common mode
   A 215 ohm common-source resistor gave the sink 79 mV or more at 1.08 V and 105 C but put the input pair 52 mV into triode at ss, 1.08 V, 105 C, where A0 fell to 21.6 dB. The first stage's window there is set by the pair above and the sink below, and da moves with the NMOS threshold while the pair's limit moves with the PMOS threshold and vdd/4. At 100 ohm the pair keeps 49 mV at ss, and the sink is at most 10 mV into triode, at the fast corner, where it had been 15 mV.

Output common mode following the lag capacitor
   After the release the output common mode follows the CMFB's lag capacitor, whose precharge misses the trim's gate voltage, through the lag resistor with a time constant near 50 ns. A 6 kohm degeneration halved that error, but the common-mode loop kept only 46 degrees at ff, 1.32 V, −40 C, so the degeneration is 9 kohm and the precharge diode is the trim's own unit finger. Fed with a mirrored 0.2 mA, that diode missed the gate by −21 to +28 mV over the range, most at 105 C and 1.08 V, where the trim needs the least current, and in the wake bench through the sequencer, run for 420 ns, the outputs settled 244 ns after enable at ss, 1.08 V, 105 C and 213 ns at tt there, after ready at count 80 (about 200 ns). Signal-path changes did not cure it: a trim carrying a quarter of the sink current narrowed the loop's crossover spread but raised the output error per millivolt of miss from about 1.6 to 3.5 mV, and a Miller capacitor from the trim gate to vx, with no precharge, left up to 73 mV of output error at the release. The diode is now fed from vdd through 4.9 kohm of rsil, whose current falls with the supply and rises in resistance with temperature, which leaves a miss of −18 to +15 mV; the outputs settle 125 to 219 ns after enable at the eight corners run, the latest at ss, 1.32 V, 105 C, and the sequencer raises ready at count 98.

Loop bench without an operating point at ss, 1.32 V, −40 C
   The loop bench holds the TIAs awake with the reset released, so the precharge divider floats between two open switches, and at ss, 1.32 V, −40 C every operating-point method failed and ngspice fell back to a transient one, which the bench refuses. The base tree did the same. The deck sets rshunt to 1e12 ohm, which gives every node a path to ground and leaves both margins unchanged to 0.001 degree at typical, slow, fast, ss, 1.08 V, 105 C and ff, 1.32 V, −40 C.

RFB read with the lift resistor beside it
   The model read RFB from the change of the input current with a differential DC step. The lift resistor carries part of that current, so RFB read 5666 ohm against 5941 and the split of CFB from Cin went wrong. The model bench now solves two DC steps for RFB and the lift resistor together, and the noise equation counts the lift resistor's noise current as it counts RFB's.

Planted quarter-width pair read as an error
   With the outputs at vdd/2, the planted input pair at a quarter of its width left the TIA with an open-loop gain of −14.9 dB at slow, whose 3 dB point the model deck could not find. The deck stopped there, the bench gave no noise figure, and signoff's faults check counted the row as an error, not a fail (10.60 and 11.05 dB at typical and fast, in the CI run of commit ab3bb0f). The pole feeds no equation of the model, so the deck now reads it only where the gain falls 3 dB and the bench prints the noise figure without it: 18.92 dB at slow with the fault, and the design's own figures unchanged.
