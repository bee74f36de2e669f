Four-path model
===============

The noise figure of a mixer-first receiver can't be simulated in ngspice. Its devices are silent in
transient, and ``.noise`` can't see the noise that the switches fold in from the LO harmonics. The
specification's noise figure row is therefore judged on a model of the four-path mixer
(``alpmix/model.py``), which the ``model`` bench feeds with block simulations at each corner. The same
model estimates the conversion gain, and the ``tone`` bench holds that estimate against the
transistors. Every figure that the model gives is an estimate.

The model follows the mixer-first noise analysis of the reference paper (*A Passive-Mixer-First
Receiver with LO Leakage Suppression, 2.6dB NF, >15dBm Wide-Band IIP3, 66dB IRR Supporting
Non-contiguous Carrier Aggregation*, Section IV), rederived here for four paths.

Held baseband
-------------

You can derive every term from one picture. The antenna (resistance Ra, temperature T0 = 290 K)
drives the four switches, which conduct in turn for a quarter of the LO period each. When the
baseband node holds its voltage over an LO period, path k draws the window average of the source
voltage through Ra + Rsw, so its baseband node sees a source resistance of 4 (Ra + Rsw).

A 25% window passes the share sinc²(π/4) = 8/π² = 0.811 of the source's noise in the two
fundamental sidebands (n·f_LO ± f_IF with n = ±1). The rest, π²/8 − 1 = 0.234 = 1/4.28, arrives from
the odd harmonics of the LO. The model counts it as added noise, as the mixer-first literature
does, and the noise figure is DSB.

Noise factor
------------

The noise factor is

.. math::

   F = 1 + \frac{T}{T_0}\frac{R_{sw}}{R_a} + \frac{R_a + (T/T_0) R_{sw}}{4.28\,R_a}
       + \frac{T}{T_0} k_R \frac{(R_a + R_{sw})^2}{R_a R_{FB}}
       + \frac{T}{T_0} k_R \frac{(R_a + R_{sw})^2}{R_a R_{L}}
       + k_A \frac{\overline{v_n^2}}{4 k T_0 R_a}
         \left| 1 + 4 (R_a + R_{sw}) \left(\frac{1}{R_{FB}} + \frac{1}{R_L} + j\omega C_{bb}\right) \right|^2

with kR = 4/0.811 = π²/2 = 4.93 and kA = 1/(4 · 0.811) = π²/32 = 0.308. Its terms come about as
follows.

Harmonics
   With ideal switches and a quiet baseband only the folded source noise is left, so F = π²/8 and
   the noise figure is 0.91 dB.

Switch
   Each switch is in series with the source during its own window, so its noise reaches the
   baseband through the same windows as the source's, at the corner's temperature T. Its
   fundamental part is the second term and its folded part sits in the third.

Feedback resistor
   The noise current 4kT/RFB of each feedback resistor enters the baseband node beside the
   source's current, whose fundamental part has the power 4kT0 Ra · 0.811 / (4 (Ra + Rsw)²). Their
   ratio gives kR = 4/0.811.

Lift resistor
   Each baseband node also has the lift resistor RL to vss, which holds the TIA outputs above its
   inputs. Its noise current 4kT/RL enters the node just as RFB's does, so its term has the same
   form with RL in place of RFB.

Amplifier
   vn² is the input noise density of one path, half the differential input noise power of a TIA.
   Referred to the baseband node it becomes the current vn (1/(4 (Ra + Rsw)) + 1/RFB + 1/RL + jωCbb),
   which gives kA = 1/(4 · 0.811) and a squared bracket. The bracket carries the baseband source
   resistance 4 (Ra + Rsw), so its constant is the path count and not kR. The reference paper's
   printed form has lost the square.

Note that a plain scaling of the eight-path form (¼ and 4 in place of kA and kR, no T/T0) reads
up to 0.8 dB low.

The tests hold the equation against a brute-force calculation of a windowed four-path mixer
(``tests/fourpath.py``): the exact periodic steady state of the switched network, with the output
noise summed over every sideband n·f_LO ± 2 MHz. The network has rectangular 25% windows, 15 pF
and CFB on each baseband node, and single-pole TIAs with RFB fed back across the pair. With a lift
resistor of 6 kohm beside an RFB of 6 kohm, the equation stays within 0.06 dB of the brute force over
Rsw of 0 to 13 ohm and −40 to 105 C, and the lift term matches the brute force's own share of it.

.. list-table:: Equation against the brute-force calculation (``pytest tests/test_model.py``)
   :header-rows: 1

   * - Case
     - Result
   * - Ideal switches, quiet baseband
     - 0.912 dB, both
   * - Rsw 0 to 13 ohm, RFB 4.5 to 6 kohm, vn 0 to 5.4 nV/√Hz differential, −40 to 105 C
     - within 0.11 dB
   * - Same range, eight-path constants
     - up to 0.81 dB low

Most of the remaining error comes from the 15 pF node, which doesn't quite hold over an LO
period and folds the harmonics a little more than the held node does.

Gain and input impedance
------------------------

The TIA's own input impedance is Zbb = ZFB/(1 + A), with ZFB = RFB ∥ CFB and A(jω) the amplifier's
gain. The baseband node adds its capacitance Cbb. For a held node and a window of duty d, the path
current from the source EMF V is

.. math::

   i_k = \frac{c_1 V}{R_a + R_{sw} + d\,Z_{node}}, \qquad c_1 = \frac{\sin \pi d}{\pi}

and the differential output is A times the difference of two node voltages half a period apart.
At d = 0.25 the port impedance reduces to Zin = Rsw + (γZbb) ∥ Rsh with γ = 2/π² and
Rsh = 4.28 (Ra + Rsw), and the gain from the port voltage to 0.45 · |ZFB/Zin| · |A/(1 + A)| ·
Rsh/(Rsh + γZbb). The two limits are checked by the tests: Zbb to zero gives 0.45 · RFB/Zin with
Zin = Rsw, and Zbb to infinity gives Zin = Rsw + Rsh.

.. list-table:: Worked case (test)
   :header-rows: 1

   * - RFB
     - Poles
     - A0
     - Zbb at 4 MHz
   * - 5 kohm
     - amplifier and feedback both at 8 MHz
     - 27
     - 179 ohm at −1 degree

A node of 15 to 30 pF does not hold its voltage over an LO period, because it charges through
Ra + Rsw with a time constant near the period. The model therefore solves each path exactly as a
switched RC: an exponential during the window, a ramp set by the TIA's current outside it, and
the TIA's current closed on the node's average. That is exact for rectangular windows while
rf_node holds no charge, because the four paths then never interact. Against the brute force it
agrees within 0.05 dB in gain and 1 ohm in Zin. The held node reads about 0.1 dB high in gain at
15 pF, but its Zin carries about 9 ohm of reactance too much, which reaches the gain at the port.

Between the port and rf_node the model uses the measured two-port of the DC block, its bottom
plate, the reset switch and the idle switches. The mixer itself sees the bench's 50 ohm at every
harmonic.

Model bench
-----------

The ``model`` bench (``benches/model.py``) runs three short decks on the netlist that signoff
supplies, the switch array's extraction included. It never reads a file that another bench
wrote. At each corner it takes:

.. list-table::
   :header-rows: 1

   * - Input
     - Deck
     - How it is read
   * - Rsw, conduction window
     - ``model_switch.sp``, LO divider, drivers and switch array, 20 ns transient
     - Each switch has 20 mV across it between held nodes. Rsw is read in the middle third of each
       pulse, and the window is the mean conductance over three LO periods against it, so the
       gate coupling, which nets to zero over whole periods, drops out.
   * - RFB, RL
     - ``model_tia.sp``, one TIA with the bias block
     - Input current at two differential DC steps of ±2 mV, each of which gives the current through
       RFB (the step across it) and through RL (the input's own voltage), solved for both
   * - A0, pole
     - same
     - Open-loop AC from a 2 ohm source
   * - vn
     - same
     - ``.noise`` at 2 MHz, less the source, the feedback and the lift resistors
   * - Cbb, CFB, A at the IF
     - same
     - Node impedance and closed-loop gain at 4 MHz from a test current; with RFB and RL they give CFB and Cbb
   * - Node capacitance at the LO
     - same
     - Node impedance at 433.92 MHz
   * - Port two-port
     - ``model_rf.sp``, RF input and idle switch array
     - AC admittances at 437.92 MHz

The bench prints nf_db, each term of the noise factor and every parameter that it used, and it
exits non-zero when a simulation fails or a figure is missing. A failed ``meas`` keeps its old
value, so each one is checked against a sentinel in the deck.

The ``tone`` bench (``benches/tone.py``) runs the tone deck on transistors and then the same
block decks at its corner. It prints the tone's figures, the model's gain (model_gain_db) and
gain_error_db, the magnitude of the model's gain less the transistors'.

Between the port and rf_node the model misses one effect. The 1 pF of rf_node keeps charging from
the source between two windows, which the exact path leaves out, so the model's Zin reads 5 to
7 ohm high in its real part in the CI run. The brute force puts the gain error from it at about 0.2 dB for
windows of 23 to 25%.

Results
-------

The ``model`` and ``tone`` benches gave these figures in the clean-clone CI run (``.ci/run``, which calls
``signoff run signoff/alpmix.toml``) of commit ab3bb0f. All of the model's figures are estimates.

.. list-table:: Noise figure at 2 MHz
   :header-rows: 1

   * - Corner
     - Rsw (ohm)
     - Window
     - RFB (ohm)
     - RL (ohm)
     - vn (nV/√Hz, differential)
     - Switch
     - Harmonic
     - Feedback
     - Lift
     - Amplifier
     - nf_db
   * - typical
     - 7.00
     - 0.234
     - 5941
     - 5941
     - 1.85
     - 0.145
     - 0.268
     - 0.056
     - 0.056
     - 0.772
     - 3.61
   * - slow
     - 11.19
     - 0.225
     - 5374
     - 5374
     - 1.43
     - 0.180
     - 0.276
     - 0.055
     - 0.055
     - 0.474
     - 3.10
   * - fast
     - 6.18
     - 0.239
     - 6356
     - 6356
     - 2.53
     - 0.161
     - 0.271
     - 0.064
     - 0.064
     - 1.414
     - 4.73

.. list-table:: Conversion gain at 4 MHz IF, model against transistors in the same tone run
   :header-rows: 1

   * - Corner
     - Transistors (dB)
     - Model (dB)
     - gain_error_db
     - Zin, transistors (ohm)
     - Zin, model (ohm)
   * - typical
     - 32.17
     - 32.08
     - 0.09
     - 42.3 -19.7j
     - 48.4 -18.9j
   * - slow
     - 33.19
     - 32.82
     - 0.37
     - 40.4 -16.0j
     - 45.9 -14.5j
   * - fast
     - 29.11
     - 29.15
     - 0.03
     - 50.1 -28.9j
     - 57.3 -30.7j

With the planted fault ``tia_pair_quarter_width`` (the input pair drawn at a quarter of its width)
the model bench read 10.60, 18.92 and 11.05 dB (typical, slow, fast) in a ``signoff sim`` run on a copy
with the fault's patch, so the noise figure row fails at every corner. At slow that pair leaves the
TIA with an open-loop gain of −14.9 dB, which never falls 3 dB in the sweep, so the bench prints no
pole there; the pole feeds no equation of the model.
