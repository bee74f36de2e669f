Design review
=============

The plan of the receiver was read against the specification before any circuit was designed, and again later. Each finding below gave a failing case, worked out from the plan's figures or shown by a run. The table gives its severity, the fix that the design carries, and the bench or test that covers it. A finding whose cover comes with a later release says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The amplifier noise target counted the input pair alone at 27 C. At 105 C with fixed currents, flicker, loads and the second stage push the fast-corner noise figure to 6.0 to 6.6 dB.
     - Blocks noise_figure
     - The total input noise at 2 MHz is held to 2.5 nV/√Hz at the fast corner, with about 0.6 mA in each input device.
     - The ``model`` bench at three corners prints ``nf_db`` and each term from a 2 MHz .noise with flicker. ``tests/test_model.py`` gives 0.91 dB for ideal switches and a noiseless amplifier.
   * - 2
     - The gain formula left out the harmonic shunt term and the CFB pole, and assumed too high a Zbb. A model coded from it misses the agreement row by 0.5 to 1.6 dB.
     - Blocks model_agreement
     - The model codes the exact four-path expression, and the TIA is built for A0 of about 20 with RFB of 5 kohm.
     - ``tests/test_model.py`` (both limits, the worked case and a brute-force switched network), and ``model_agreement`` in the tone bench at three corners, with Rsw and the conduction window from a driver-and-switch transient.
   * - 3
     - With the phase order I+, Q+, I−, Q− an upper-sideband tone lands at −4 MHz and the IRR reads negative.
     - Blocks function rows
     - The phases run I+, Q−, I−, Q+ (ph0 to ph3).
     - ``tests/test_measure.py`` (upper sideband gives a positive IRR, lower a negative one) and ``function_typical`` in the tone bench.
   * - 4
     - A low-voltage PMOS header small enough for the sleep budget drops about 58 mV at the slow corner and starves the switch gates.
     - Degrades gain and NF
     - An sg13_hv_pmos header with cmim decoupling feeds the divider and the drivers.
     - The tone bench prints ``gate_high_v``, and the pdn bench the current behind the header.
   * - 5
     - The CPU estimate left out Newton iterations, so long benches overran the CI budget.
     - Degrades CI time
     - Benches save only the nodes they need and are aimed at short runs.
     - Every bench logs the analysis time that ngspice reports, as ``ngspice_s`` or, in the loop bench, as its rusage line. The CI run time is kept with each release.
   * - 6
     - A bench cannot start awake, and a 400 ns tone run left too short a settled window, so the IRR and S11 bins leaked.
     - Blocks gain, S11, function
     - Every active bench starts from an operating point with en low. The sequencer decodes one saturating counter. The tone bench wakes the core by sources, runs 460 ns and measures the last 250 ns.
     - The tone bench prints ``settled_ns`` and ``window_start_ns``, and gives no figure when the outputs settle by the wake-up rule only after its window starts (``tests/test_benches.py``).
   * - 7
     - Leakage budgeted by width missed the long tail and output devices, which alone leak 5 to 8 uA at the fast corner.
     - Blocks power_down
     - Large current branches have a short or hv cut-off device in series, and the first-stage outputs are clamped.
     - The pdn bench at the fast corner, with the current of each block.
   * - 8
     - A receiver whose divider never toggles reads a wake time near zero and passes.
     - Blocks wake_up (false pass)
     - The wake figure is given only when ready rose, the gates swing, the final current is at least half the typical one, the tail is flat, and ready follows settling.
     - ``tests/test_measure.py`` with a dead waveform and with ready ahead of settling. The leak command wakes the core by sources, which has no ready, and gives no figure unless the gates swing, the supply current is at least half the typical one and every code pin sits at its level.
   * - 9
     - A trim characterised on another netlist than the confirming run meets another mismatch draw and leaves about −53 dBm.
     - Blocks lo_leakage
     - The search, the measurement of each path's step and the confirmation run in one ngspice session on the netlist that sign-off supplies.
     - The leak command prints the untrimmed, predicted and confirmed leakage, each path's measured LSB and the codes of each of ten samples. Predicted and confirmed do not agree within 3 dB: the prediction is only the rounding residue of whole codes, while the confirmed residue comes from the drift of the untrimmed leakage and the codes' departure from the chord that the steps are measured on. In a ``signoff sim`` run with measured steps every sample was trimmed below −71 dBm in one step (``tests/test_leak_bench.py`` runs the session on a synthetic sample).
   * - 10
     - With the clock stopped by en, a sequencer that clears only on a clock edge keeps the TIAs drawing 3.4 mA in sleep.
     - Blocks power_down
     - en resets the sequencer asynchronously and also gates the bias directly.
     - The pdn bench wakes one copy of the receiver, sleeps it again, and gives no figure while 100 uA or more still flows. The seq bench pulls en low with the clock stopped high, low and in mid-wake, and every output of the sequencer now comes from a flop that en clears.
   * - 11
     - A kit NAND2 as the LO enable gate adds 66 ps of duty error at the slow corner, which caps the IRR near 21 dB.
     - Blocks function at slow
     - The LO input gate and buffers are balanced in rise and fall, the divider outputs see equal loads, and lo_div has its own buffer.
     - The tone bench prints the four phase widths at each corner.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - After a long sleep a passive VCM divider of about 80 uA cannot charge the 108 pF that reset must hold at VCM within 80 ns, so the TIA inputs start about 0.1 V low when ready rises.
     - Blocks wake_up
     - A switched low-resistance precharge drives the reset switches while reset is asserted. The CMFB reference stays on the quiet divider.
     - The wake bench prints ``input_cm_error_mv`` at ready and gives no figure when the input common mode is more than 10 mV from its final value, twice the output tolerance of the wake-up row. A test in ``tests/test_edges.py`` covers the check.
   * - 13
     - A 100 ns power-down transient ends before the charge behind the hv header has drained, so it reads the leakage low.
     - Blocks power_down (false pass)
     - The figure is the worst sleeping current of two copies of the receiver that never wake, one with the LO pin held low and one with it held high. It is read at the end of a 1 us transient that starts from their sleeping operating point, and the bench gives no figure when ngspice reports that the operating point fell back to a transient one, or when the last tenth of the run still drifts by more than 1%. A third copy wakes, reaches ready and sleeps again, and shows that every block turns off.
     - The pdn bench prints ``sleep_lo_high_*_ua`` and ``sleep_lo_low_*_ua`` for each block, and gives no figure while 100 uA or more still flows in the copy that slept.
   * - 14
     - The sequencer is co-simulated from its RTL, which draws no current, so its kit cells' leakage was missing from the sleep current.
     - Blocks power_down (false pass)
     - The sequencer is synthesised to kit cells by ``make``. The sleeping copies in the pdn bench are driven by that netlist, so its supply current in reset at the same corner is part of the figure.
     - The pdn bench (``sleep_lo_*_seq_ua``).

Review of the first release
---------------------------

The first release was simulated at three corners, and its circuits, benches and measurement code were then read and rerun against the specification. Each finding below was shown by a run or by reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The TIA measured 4.84, 4.27 and 5.40 nV/√Hz at 2 MHz (typical, slow, fast), which the four-path noise equation turns into 7.5 to 8.9 dB. Flicker was 56% of the noise power, and the first stage gained only about 3.5, so its loads and the second stage added half as much again as the input pair.
     - Blocks noise_figure
     - A PMOS pair of 1200 um² a device at 0.83 mA, rppd loads for a first-stage gain of 7 to 9, a 1.5 um long NMOS second stage, and CMFB that trims only a tenth of an accurate sink.
     - The ``tianoise`` bench at three corners prints ``vn_2mhz_nv`` and its split.
   * - 16
     - The TIA tail mirror's reference diode had no cut-off device while the tail had one, so the tail current ran from 0.91 to 1.49 mA across the corners, and the CMFB tail had the same flaw.
     - Degrades noise, power and match
     - Every reference carries a source-side cut-off device at the density of its outputs, and the mirrors are cascoded.
     - ``tianoise`` prints the tail current of each TIA at three corners.
   * - 17
     - S11 was limited by a capacitive Zin (51 − j33 ohm at typical, 72 − j40 ohm at slow), not by its real part.
     - Blocks s11 at slow (0.06 dB left)
     - The tone bench prints ``zin_re_ohm`` and ``zin_im_ohm``, and tianoise prints Zbb at 4 MHz. The DC block doubles to 84 pF, and CFB falls to 1.0 pF, so that the amplifier's inductive input offsets the 34 pF of each baseband node and Zbb stays within 15 degrees of real at every corner.
     - The tone bench at three corners on the extracted array, and the crossed corners.
   * - 18
     - The gap between phases came from a slowed driver rise, 95 ps at slow, so no switch conducted for about a fifth of the period there, and the gain at slow was 25.44 dB.
     - Blocks gain at slow
     - NAND3 gating with the static enable at the bottom of the stack and inverter chains sized for the array's 0.31 pF a phase. The gap is set by the logic and measured at the switch threshold from a replica of a main-switch finger.
     - The tone and lopath benches print ``gap_max_ps``, ``gap_min_ps``, ``ramp_ps`` and ``threshold_v``, and lopath runs at the crossed corners.
   * - 19
     - The divider, the bias block and the top level carried no wire loads on di, dib, dq, dqb, lo_div, tia_rst, vcm, vref, ib_i, ib_q, on and onb.
     - Degrades every figure
     - Estimated loads on every net of those blocks and on the routes between blocks.
     - Reading of the netlists; every bench simulates them.
   * - 20
     - The sleeping current came from an operating point, and a failed one falls back to a transient operating point without failing the bench, while finding 13 said it came from a transient.
     - Risks a false pass of power_down
     - The sleeping copies run a 1 us transient from their operating point, the figure is read at its end, and the bench fails when ngspice reports a transient operating point or the last tenth still drifts.
     - ``pdn`` at the fast corner, and ``tests/test_benches.py`` for the log check and the drift check.
   * - 21
     - The wake rule's max() could be replaced by the common-mode time alone and every test still passed, and no test reached the arithmetic of the tone, leak and power-down post-steps.
     - Risks a false pass of wake_up and of the tone rows
     - Known-answer tests where the supply current settles last and where the common mode does, and the post-steps' arithmetic moved into functions tested on synthetic tables (a known complex load and gain, I and Q swapped, missing columns).
     - ``tests/test_measure.py`` and ``tests/test_benches.py``.
   * - 22
     - ``make run`` stopped with make's error 2 on a fresh clone, because ``signoff sim`` exits 1 while the model_agreement row has no figure, and it ran tone and wake one after the other.
     - Blocks the first use
     - ``make run`` runs tone and wake side by side, reads gain, S11 and wake-up time from the run's table, and fails only when one of them is missing.
     - ``make run`` in a fresh clone with an empty HOME.
   * - 23
     - The sequencer's synthesis script named the kit's install path, and the power-down bench handed the sequencer's model to d_cosim by an absolute path, whose case ngspice lowers.
     - Breaks on another machine
     - The synthesis script reads ``$PDK_ROOT``, and the bench links the model into its run folder.
     - ``tests/test_benches.py`` (the link), and CI.
   * - 24
     - The CPU time of the whole CI run was not bounded, and CI may run on 2 cores with a 120-minute limit.
     - Risks a red CI run
     - Windows no longer than their rows need (tone 460 ns, wake 300 ns), the KLU solver in the transient benches, and the leak and IIP3 benches woken by sources in 50 ns rather than through the sequencer's 200 ns of counts, since their figures are steady-state ones, and the bridge that clocks the co-simulated sequencer doubles a run's time points. A limit of 180 CPU minutes for the whole run.
     - The user time of each CI run, recorded with each release.
   * - 25
     - A TIA current source sized for 0.9 mA a side within 0.18 V of headroom at slow carries about 5.5 pF of gate, which the bias line's current charges in about 125 ns, and its cut-off device leaks 9 to 11 uA at fast.
     - Blocks wake_up and power_down
     - A fast start sends eight times the line current into an eight-fold diode while the TIA is held in reset and stops at its release, and the cut-off devices sit at equal density on the source side.
     - ``wake`` at slow (``input_cm_error_mv``), and ``pdn`` at fast with the current of each block.
   * - 26
     - The gap at the switch threshold is the logic gap plus (2x − 1) times the ramp, so a window of −10 to 40 ps at every corner holds only with fast ramps.
     - Blocks gain at slow, degrades IRR at fast
     - Gap and ramp are measured at the threshold of a main-switch replica at every corner, and the drivers are sized for the array's real load.
     - ``tone`` at three corners and ``lopath`` at nine.
   * - 27
     - Zbb of about 240 ohm with about 34 pF a node filters a 20 MHz blocker by less than 2 dB, so two −30 dBm blockers exceed the output swing.
     - Blocks the oob_iip3 stretch row
     - None in this release. A class-AB output stage or more baseband capacitance, traded against the match, waits until the specification's rows stand.
     - ``iip3`` at typical (stretch, printed), read as an intercept from two blocker levels.
   * - 28
     - At the crossed corner ff, 1.08 V, 105 C with the passives at bcs, the TIA's open-loop gain falls to 19.5 dB (26.9 at typical, 23.6 at the locked fast corner), Zbb rises to 554 − j181 ohm, and the tone bench on the extracted array reads Zin 62.8 − j49.5 ohm, S11 −7.6 dB and a gain of 24.6 dB, against −9 and 26 at the locked corners. The other five crossed corners meet every row.
     - Misses gain and s11 at a corner that the specification's ranges allow but do not lock
     - The third release widens the common-mode sink and its replica, lowers the first-stage loads to 300 ohm and the source resistor to 65 ohm, and raises the output shunt to 3 kohm, so that the output stage reaches the edge of saturation there and the sink stays within 10 mV of it; A0 rises from 19.5 to 22.2 dB (doc/attempts/crossed_ff_low.rst).
     - ``make crossed`` (doc/crossed_corners.rst).

Review of the second release
----------------------------

The second release's runs and the third release's model and benches were read against the plan. Each finding below was shown by a run or by a calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The plan's held-node gain expression was said to read about 0.45 dB high at 15 pF. The brute-force switched network gives about 0.09 dB in gain, but about 9 ohm too much reactance in Zin.
     - Degrades model_agreement and the model's Zin
     - The model solves each path exactly as a switched RC network, which agrees with the brute force within 0.05 dB and 1 ohm.
     - ``tests/test_model.py`` against ``tests/fourpath.py``, and ``model_agreement`` in the tone bench.
   * - 30
     - The plan's amplifier term squares 1 + kR (Ra + Rsw) / RFB and leaves out the baseband capacitance. Referred to the baseband node the amplifier's noise meets the source resistance 4 (Ra + Rsw) beside RFB and Cbb, so the bracket is 1 + 4 (Ra + Rsw)(1/RFB + jωCbb).
     - Degrades the accuracy of noise_figure
     - The model uses the four-path bracket with Cbb (doc/model.rst).
     - ``tests/test_model.py`` against the brute force, within 0.11 dB over the review's range.
   * - 31
     - The architecture asks the leak command for no figure unless ready rose, but a whole-receiver run through the co-simulated sequencer takes twice the time points, because ngspice cuts trtol to 1 when XSPICE devices are present, and overriding it stopped the fast corner with a time reversal in the Icarus shim.
     - Risks the CPU limit of CI
     - The leak command wakes the analog core by sources and stands in for ready with three checks: the gates swing, the supply current is at least half the typical current, and every code pin sits at its code's level. The wake, tone and pdn benches still run the sequencer.
     - The leak command, and ``tests/test_leak_bench.py``.
   * - 32
     - At ff, 1.08 V, 105 C the common-mode trim held in reset by its precharge differs from its closed-loop value by a factor of two after the sink was widened, so the output common mode overshot by 100 mV at the reset's release and settled after ready.
     - Blocks wake_up at a crossed corner
     - The sink's replica ratio is 24.6, which puts the trim in reset near its closed-loop value at every corner, and the replica carries 4% of the pair so the sink's gate charges in time.
     - ``make crossed`` (wake at ff_low), and ``wake`` at the locked corners.

Review of the plan for the fourth release
-----------------------------------------

The plan was revised for the fourth and fifth releases, and one reviewer who had no part in the revision read the specification and the revised plan and worked cases by hand, with no simulation. Findings 33 and 34 below concern the benches, and 35 was shown by the tone bench at 1.08 V and 105 C, which no locked corner covers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The iip3 bench's −40 dBm pilot at −4 MHz puts its image into the IM3 bin at +4 MHz, 53 to 75 dB down. A design that meets +5 dBm has its IM3 product at −100 dBm with −30 dBm blockers and −118 dBm with −36 dBm, below that image, so a slope check would fail exactly where the row is met.
     - The stretch row gets no figure or a wrong one
     - The pilot is lowered to −80 dBm, and a figure is given only where each IM3 reading stands 20 dB above the pilot's image (estimated from the blockers' image rejection in the same run) and above the empty bins at ±8 and ±28 MHz.
     - ``iip3`` prints the image and the floor of each level, and ``tests/test_iip3_bench.py`` gives no figure for an image or a floor within 20 dB.
   * - 34
     - Halving the tone bench's time gives 30 to 40 CPU minutes, not 25, and the targets summed to 149 to 163 CPU minutes against the 150-minute limit before any drawn block.
     - Blocks the 150-minute limit
     - The tone bench wakes the core by sources, without the co-simulated sequencer, and runs 460 ns at a truncation tolerance of 3. The wake and pdn benches keep the sequencer.
     - The CPU of each bench in its log (``ngspice_s``, ``cpu_s``), and the user time of the CI run.
   * - 35
     - Output stage at vdd/4 in triode at 1.08 V, 105 C; S11 −7.70 dB at ss.
     - Blocks s11
     - Outputs at vdd/2 via RFB twins to vss; precharge fed through rsil; ready at count 98.
     - ``make crossed`` rows at 1.08 V, 105 C.
