Alpmix datasheet
================

Alpmix is a 433.92 MHz receiver front end for IHP SG13G2, delivered as a hard macro. It turns a single-ended 50 ohm antenna input into differential I and Q baseband for low-IF channels up to 4 MHz wide. The antenna drives four passive NMOS switches directly, with no LNA, and two transimpedance amplifiers (TIAs) behind them set both the conversion gain and the input match. Each switch carries a 5-bit DAC of unit switches whose code trims the LO leakage of its path. A small sequencer, clocked by the divided LO, wakes the receiver from its enable pin and raises ``ready``. In power-down it draws a few microamps.

Block diagram
-------------

::

                en ──► sequencer (clocked by lo_div) ──► bias_en, drv_en, tia_rst, ready
                             ▲ lo_div
     lo 867.84 MHz ──► divider ──► LO drivers ──► ph0..ph3 (25 %, 433.92 MHz)
                                                    │
     rf (50 Ω) ──► DC block ──► rf_node ──► switch array (4 × main + 5-bit DAC) ──► bb_ip, bb_qn, bb_in, bb_qp
                                                              │
                             bias ──► TIA (I) ──► out_ip, out_in
                                  └─► TIA (Q) ──► out_qp, out_qn

The lo pin takes the LO at twice the carrier. A static divide-by-two and AND gates make four non-overlapping 25 % phases, and the switches connect the RF node in turn to the I+, Q−, I− and Q+ inputs of the TIAs (ph0 to ph3). An upper-sideband tone at 437.92 MHz therefore appears at +4 MHz in I + jQ.

Pins
----

========================================================  =========  ==========================================================================
Pin                                                       Direction  Function
========================================================  =========  ==========================================================================
vdd, vss                                                  supply     1.08 V to 1.32 V, one supply
rf                                                        input      Antenna from a 50 ohm source, DC-blocked on chip
lo                                                        input      867.84 MHz CMOS clock, 0 to vdd
en                                                        input      High to operate. Low resets the sequencer at once and turns every bias off
ibias                                                     input      20 uA reference current into the pin, interrupted in power-down
code_ip4..0, code_qn4..0, code_in4..0, code_qp4..0        input      Static DAC codes of the four switches, binary, mid-scale 16
out_ip, out_in, out_qp, out_qn                            output     Differential I and Q baseband at a common mode of vdd/2, each specified into 2 pF
ready                                                     output     High once the outputs have settled after en rose
========================================================  =========  ==========================================================================

Operating conditions
--------------------

=======================================  ===========================================
Condition                                Range
=======================================  ===========================================
Supply                                   1.08 V to 1.32 V
Temperature                              −40 C to 105 C
RF source                                50 ohm
LO input                                 867.84 MHz, 0 to vdd, 50 ps edges, from 50 ohm
Reference current                        20 uA into ibias
Output load                              2 pF on each output
=======================================  ===========================================

The specification is judged at three corners: typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, −40 C, passives at wcs) and fast (ff, 1.32 V, 105 C, passives at bcs).

Results
-------

.. include:: datasheet_results.rst

Wake-up
-------

Raise ``en`` with the LO running. The sequencer counts cycles of lo_div (2.304 ns) once the release of ``en`` has passed its two-stage synchroniser, and every one of its outputs comes from a flop.

==============================  =====  =======
Event                           Count  Time
==============================  =====  =======
Bias released (``bias_en``)     1      2 ns
LO drivers released             32     74 ns
TIA reset released              36     83 ns
``ready`` raised                98     226 ns
==============================  =====  =======

While the TIA reset is asserted, the TIA inputs and the RF node are held at VCM (a quarter of vdd) by a low-resistance precharge, and the common-mode loops run through the reset, so at the release the outputs are within a few tens of millivolts of their common mode of vdd/2. The last of that settles through the CMFB's lag network, slowest at ss with 1.32 V and 105 C, and ``ready`` rises after it at every corner of the range. Read the outputs once ``ready`` is high. The wake-up time in the results table runs from ``en`` to the moment when the output common mode is within 5 mV and the supply current within 2 % of their final values.

.. image:: plot_wake.png

Power-down
----------

Pull ``en`` low. It clears the sequencer's outputs at once, without a clock edge, and it also gates the bias directly, so the receiver powers down even though lo_div stops with it. The LO input gate stops, an hv PMOS header cuts the divider and the LO drivers, every mirror turns off, the VCM divider and the ibias path open, and the TIA outputs are clamped off. The LO may keep running, and the ibias source may stay connected. The power-down figure includes the current that the bench's compliant ibias source still draws.

DAC codes
---------

Each switch path has a main switch and five binary-weighted DAC branches of 1, 2, 4, 8 and 16 unit switches (2.5 um each). A branch is an LO-driven unit switch in series with a code switch on the RF side, so a set bit adds both conductance and gate coupling to its own path while the LO driver sees the same load for every code. The codes are static pins. Use 16 (10000) on every path for an untrimmed part. One LSB moves the LO leakage at the RF port by 32 to 56 uV (the leak bench over ten mismatch samples at typical, CI run of commit da5643c), at 62 to 82 degrees from the phase of its own path because a code change also moves the baseband offsets. The I+ and I− codes therefore move the leakage phasor along one axis in opposite directions, and the Q− and Q+ codes along the other.

LO leakage trim
---------------

Without trim, the four paths' LO fundamentals cancel at the RF port only as far as the switches, the phase edges and the TIA input offsets match. The dominant term is the TIA input offset, which the switches chop to the LO frequency. Trim each part once, with the receiver awake and the antenna port terminated:

1. Set every code to 16 and measure the complex LO leakage at the RF port.
2. Move the I+, I−, Q− and Q+ codes to 31, one at a time, and measure the leakage after each move. Each change, divided by 15, is that path's step per LSB.
3. From the last measurement, search the codes from 16 to 31 that cancel the leakage with the four measured steps.
4. Set the codes and measure again.
5. If the residual is above −66 dBm, scale the four steps by the ratio of the measured change to the predicted one, and search and step once more.

The steps differ from part to part and from path to path, so they are measured on the part itself rather than taken from the model. The I+ and I− steps nearly oppose each other, as do the Q ones, so after step 2 the leakage is back near its mid-scale value. The top bit stays set, because the binary-weighted branches are drawn with wider fingers for the higher bits, which conduct more per micron: the bits weigh about 1, 2, 4.33, 9.37 and 20.1 unit steps, so a code that crosses 16 moves the leakage by far more than one step. Between 16 and 31 the leakage follows the chord within about half a step, and each pair still reaches 15 steps either way.

The leak bench runs this procedure on transistors, with the extracted switch array, in one simulator session a mismatch sample, with the receiver woken by sources rather than by its sequencer. The table below comes from the CI run of commit da5643c, whose bench still searched with one LSB phasor for every path (47 uV at 73 degrees, measured on an earlier netlist) instead of step 2. Every sample met the limit after one step (the refinement was never needed), and the worst sample read −73.8 dBm:

======  ==============  ================  ===============  ===========================
Sample  Mid-scale dBm   Predicted dBm     Confirmed dBm    Codes ip / qn / in / qp
======  ==============  ================  ===============  ===========================
1       -54.25          -85.34            -78.13           25 / 16 / 16 / 26
2       -59.08          -88.47            -80.53           9 / 14 / 16 / 16
3       -60.40          -84.99            -75.71           18 / 22 / 16 / 16
4       -59.02          -85.82            -73.81           19 / 23 / 16 / 16
5       -56.75          -81.74            -74.02           14 / 16 / 16 / 7
6       -60.94          -104.79           -75.40           17 / 22 / 16 / 16
7       -64.75          -80.96            -76.29           16 / 16 / 20 / 14
8       -69.03          -81.30            -75.00           16 / 16 / 14 / 16
9       -59.15          -83.67            -81.31           16 / 16 / 19 / 9
10      -56.64          -87.20            -75.93           18 / 26 / 16 / 16
======  ==============  ================  ===============  ===========================

With the procedure above, a ``signoff sim`` run of the leak bench at typical met the limit on every sample after one step, and the worst sample read −71.3 dBm. Each path's LSB read 41 to 52 uV at 60 to 67 degrees from its own gate, and the four step windows cost 62 to 91 s of each sample's 227 to 304 s of CPU:

======  ==============  ================  ===============  ===========================
Sample  Mid-scale dBm   Predicted dBm     Confirmed dBm    Codes ip / qn / in / qp
======  ==============  ================  ===============  ===========================
1       -54.25          -82.59            -80.60           31 / 19 / 23 / 31
2       -59.08          -87.00            -71.32           23 / 31 / 31 / 31
3       -60.40          -86.62            -81.57           31 / 31 / 28 / 24
4       -59.02          -84.08            -81.95           31 / 31 / 27 / 24
5       -56.75          -84.21            -75.39           31 / 31 / 31 / 20
6       -60.94          -86.82            -78.64           31 / 31 / 29 / 24
7       -64.75          -84.28            -76.23           28 / 31 / 31 / 28
8       -69.03          -84.33            -74.56           31 / 31 / 29 / 30
9       -59.15          -91.37            -76.96           29 / 28 / 31 / 20
10      -56.64          -84.35            -84.01           31 / 31 / 28 / 20
======  ==============  ================  ===============  ===========================

In both tables the prediction is only what is left after rounding to whole codes, so it reads below the confirmed figure. The confirmed residue comes from the drift of the mid-scale leakage and, with measured steps, from the codes' departure from the chord between 16 and 31 (sample 2 moved I+ from 31 to 23, across bit 3), which the linear model does not predict.

.. image:: plot_leakage.png

The leak bench's session runs at reltol 5e-4, tighter than the 1e-3 of the other benches, because the trimmed leakage is tens of microvolts. On one sample (sample 1 at typical, codes set at 106 ns, 4-period windows), the trimmed window read 26 to 47 uV away from a run at 1e-4 when the session ran at 1e-3, and within 6 uV at 5e-4; the untrimmed window read within 11 uV at 5e-4. To 160 ns the session took 213 s of CPU at 1e-3, 250 s at 5e-4 and 459 s at 1e-4. After a code change the leakage moves for about 10 ns and then creeps by about 7 uV between 28 and 44 ns, so the confirming window starts 12 LO periods (27.7 ns) after the change. These comparisons were run once, by scratch scripts that are not part of the project, on the working tree of commit e95ae36 while the TIA was being resized.

Noise figure
------------

ngspice has no periodic noise analysis, so the noise figure is an estimate from the four-path model (doc/model.rst), fed at each corner by block simulations of the same bench: Rsw and the conduction window from a driver-and-switch transient, and RFB, A0 and the TIA's input noise from AC and .noise runs of the amplifier.

.. image:: plot_noise.png

In the clean-clone CI run of commit ab3bb0f the estimate reads 3.61, 3.10 and 4.73 dB at typical, slow and fast. The amplifier term dominates at the fast corner, where the TIA's input noise rises to 2.53 nV/√Hz and its open-loop gain falls. The lift resistor that holds the outputs at vdd/2 adds a term as large as the feedback resistor's.

Gain and input match
--------------------

A sweep of the RF frequency on transistors would need one 460 ns transient a point, so the curves below come from the model, fed by the block runs at each corner. The points on them are the transistor figures of the tone bench at 437.92 MHz.

.. image:: plot_gain_s11.png

The model's gain agrees with the transistors within 0.4 dB at every corner. Its input impedance reads 6 to 7 ohm higher in its real part than the transistors', because it leaves out the charge that rf_node's 1 pF carries between windows, so its S11 curves sit above the transistor points.

Layout
------

Only the switch array is drawn. Its four paths are interleaved common-centroid, so that a gradient moves every path alike. It is clean in the kit's DRC, matches its schematic in LVS, and every receiver bench simulates its capacitance extraction.

The main switches sit in four rows of 16 um fingers. Each row holds two paths (ip and in in the outer rows, qn and qp in the inner ones), one finger of each in every island, with the islands mirrored along the row. Every rf and baseband strip carries Metal1 to Metal4 with two via columns along its length. Each baseband net leaves its strips at one end on Metal3 and Metal4, into a spine over the end region of the row, and the spines run east to four nested columns stacked up to the top metals. rf_node rises from its strips to Metal5 and to plates of both top metals over the main rows. Every gate finger is contacted at both ends, six contacts an end, and the phase lines run along the ends of the rows to four phase columns on the west side. The DAC branches lie in four bands above the main rows, each band with all four paths in the original pattern, and only the bit 4 branches, which conduct at code 16, have wide lines.

==========================  =========================================  ======================================================
Array pin                   Layer                                      Place
==========================  =========================================  ======================================================
bb_ip, bb_qn                TopMetal2                                  east side, level with the middle of the main rows
bb_in, bb_qp                TopMetal1                                  east side, level with the middle of the main rows
ph0 to ph3                  Metal4                                     west side, level with the middle of the main rows
rf_node                     TopMetal2                                  west edge of the rf plate, level with the main rows' middle
code pins                   Metal2                                     west edge, beside their branch band
vss                         Metal1                                     tie at the lower west corner
==========================  =========================================  ======================================================

The array's own configuration (signoff/alpmix_switch_array.toml) extracts it with wire resistance and drives one path at a time at code 16. The wiring of a path is its on-resistance as extracted less its on-resistance with every wiring resistor shorted. The farthest gate of a phase is the main-switch gate with the largest wiring resistance from the phase pin, and its delay is the half-swing delay of a 0.1 ps step at the pin.

========  ==================================  ==================================
Path      Wiring, typical / slow / fast       Rsw at code 16, typical / slow / fast
========  ==================================  ==================================
ip        0.401 / 0.404 / 0.399 ohm           7.36 / 11.30 / 6.57 ohm
qn        0.379 / 0.382 / 0.378 ohm           7.34 / 11.28 / 6.55 ohm
in        0.416 / 0.419 / 0.415 ohm           7.38 / 11.31 / 6.59 ohm
qp        0.351 / 0.353 / 0.350 ohm           7.31 / 11.25 / 6.52 ohm
========  ==================================  ==================================

========  ==================================  ==================================
Phase     Wiring to the farthest main gate    Delay, typical / slow / fast
========  ==================================  ==================================
ph0       3.70 ohm                            0.062 / 0.061 / 0.062 ps
ph1       3.53 ohm                            0.042 / 0.042 / 0.042 ps
ph2       3.39 ohm                            0.103 / 0.102 / 0.104 ps
ph3       3.22 ohm                            0.116 / 0.116 / 0.117 ps
========  ==================================  ==================================

The figures come from ``signoff run signoff/alpmix_switch_array.toml``, whose limits are 0.5 ohm of wiring a path, 20 ohm of Rsw, 5 ohm to the farthest gate and 2 ps of delay. The array is 74.2 um by 206.6 um and extracts to 104 devices. On this array the receiver's tone bench at typical reads a gain of 31.66 dB and S11 of −12.46 dB on the C-only extraction that the receiver benches simulate, and 31.60 dB and −12.49 dB with the array extracted RC.

The strapping costs capacitance. The RC extraction puts 381 fF of wiring on rf_node, 109 to 122 fF on each phase and 201 to 274 fF on each baseband net, against 128 fF, 71 to 72 fF and 91 to 107 fF in the first drawing. With the present LO drivers the ramp at the phase pins reads 55.7 ps at the slow corner and 61.7 ps at ss, 1.08 V, 105 C, the slowest corner of the range, where the gap at the switch threshold is 17.2 to 19.0 ps (lopath bench, ``signoff sim`` on commit de82c25; doc/attempts/array_phase_load.rst).

Magic gives this kit's gate poly no resistance, so the delay leaves out the fingers themselves. With the salicided gate poly taken at the 7 ohm per square of the rsil resistor, a 16 um finger has 0.86 kohm end to end. With 31 fF of gate at 1.2 V (typical), a finger contacted at both ends adds an Elmore delay of about 3.3 ps at its middle, the same in every path, against about 13 ps at the far end of a finger contacted at one end. The eight fingers of 16 um a path are kept, because more and narrower fingers would take the array past its 120 devices. The branch fingers are contacted at one end only.

The plot shows the array turned on its side, without its cuts and with the top metals hollow: the main rows at the left, the branch bands at the right, the phase columns along the top and the baseband columns with their spines along the bottom.

.. image:: alpmix_switch_array.png

Generated content
-----------------

The results table (datasheet_results.rst) and the plots plot_gain_s11.png, plot_wake.png, plot_leakage.png and plot_noise.png are written by ``make datasheet`` (scripts/datasheet.py) from the run folders of a ``signoff run``. Each names the run that made it. alpmix_switch_array.png is drawn by ``make doc/alpmix_switch_array.png``.
