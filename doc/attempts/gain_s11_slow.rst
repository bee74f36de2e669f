Gain and S11 at the slow corner
===============================

Closed in the second release: the gain at the slow corner is above the specification's 26 dB with S11 well below its -9 dB limit, on the extracted switch array. This record keeps each attempt with the run that measured it.

The cause was the input impedance. It rose from 61 ohm at typical to 82 ohm at slow, so less RF current reached the TIAs for the same port voltage. The switch gates reached only 1.08 V against a source at VCM of 0.27 V and a threshold near 0.62 V, so each switch conducted only near the top of its gate pulse, and the TIA feedback resistors (rsil) are 10% lower at -40 C.

Attempt 1: first cut
   Main switch 128 um (ng 32), DAC at code 16, RFB 4.9 kohm at typical. ``signoff run signoff/alpmix.toml`` at commit "Fix the sequencer reset in co-simulation, the IIP3 bench LO and the CMFB reference" gave 25.46 dB and -9.06 dB at slow (zin_ohm 81.9), and 28.14 dB and -10.10 dB at typical.

Attempt 2: main switch doubled
   Main switch 256 um (ng 64), all else as in attempt 1. ``signoff sim signoff/alpmix.toml tone --corner slow`` on a copy of the project gave 25.61 dB and -8.65 dB (zin_ohm 78.5). The real part of the input impedance fell a little, but the larger switch adds capacitance at the RF node, so S11 got worse. The change was not kept: the conduction window, not the switch resistance, limits the slow corner.

Attempt 1 again, with the sleeping rail clamped
   The rail clamp that lets the slow operating point converge was added between the two runs. The clean-clone CI run at commit 863bb3b gave 25.44 dB and -9.06 dB at slow (zin_ohm 81.95). This is not counted as an attempt on the row, because the clamp acts only in sleep.

Attempt 3: gap set by the logic, TIA redesigned, array drawn
   NAND3 gating whose gap at the switch threshold is 31 ps at slow, gate ramps of 59 ps there, RFB 6 kohm with an amplifier gain of 22 to 28, CFB 1.0 pF and an 84 pF DC block, on the extracted array. ``signoff sim signoff/alpmix.toml tone --corner typical,slow,fast`` on the tree of commit fe774a4 gave 31.43 dB and -13.12 dB at slow (Zin 46.0 - j21.4 ohm), 30.97 dB and -12.26 dB at typical, and 28.48 dB and -10.43 dB at fast. The row is met.
