Design review
=============

The plan of the receiver was reviewed before any circuit was designed, and again later by reading the plan and the specification. Each finding below gave a failing case that was worked by hand. The table gives its severity, the fix that the design carries, and the bench or test that covers it. A finding whose cover comes with a later release says so.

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
     - The noise model bench, which comes with the model release. Until then ``noise_figure`` is pending.
   * - 2
     - The gain formula left out the harmonic shunt term and the CFB pole, and assumed too high a Zbb. A model coded from it misses the agreement row by 0.5 to 1.6 dB.
     - Blocks model_agreement
     - The model codes the exact four-path expression, and the TIA is built for A0 of about 20 with RFB of 5 kohm.
     - Model tests and ``model_agreement``, which come with the model release.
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
     - Every active bench starts with en low and raises it at 5 ns. The tone bench runs 550 ns and measures the last 250 ns. The sequencer decodes one saturating counter.
     - The tone bench prints ``window_start_ns`` and ``ready_ns``, and gives no figure when ready rises inside the window.
   * - 7
     - Leakage budgeted by width missed the long tail and output devices, which alone leak 5 to 8 uA at the fast corner.
     - Blocks power_down
     - Large current branches have a short or hv cut-off device in series, and the first-stage outputs are clamped.
     - The pdn bench at the fast corner, with the current of each block.
   * - 8
     - A receiver whose divider never toggles reads a wake time near zero and passes.
     - Blocks wake_up (false pass)
     - The wake figure is given only when ready rose, the gates swing, the final current is at least half the typical one, the tail is flat, and ready follows settling.
     - ``tests/test_measure.py`` with a dead waveform and with ready ahead of settling. The leak bench also needs ready and swinging gates.
   * - 9
     - A trim characterised on another netlist than the confirming run meets another mismatch draw and leaves about −53 dBm.
     - Blocks lo_leakage
     - The search and its confirmation run in one ngspice session on the netlist that sign-off supplies.
     - The leak command, which comes with the model release. This release prints the untrimmed leakage of ten samples.
   * - 10
     - With the clock stopped by en, a sequencer that clears only on a clock edge keeps the TIAs drawing 3.4 mA in sleep.
     - Blocks power_down
     - en resets the sequencer asynchronously and also gates the bias directly.
     - The pdn bench wakes one copy of the receiver, sleeps it again, and gives no figure while 100 uA or more still flows. The sequencer bench case with the clock stopped comes with the sequencer release.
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
