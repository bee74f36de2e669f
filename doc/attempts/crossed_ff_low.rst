Gain and S11 at the crossed corner ff, 1.08 V, 105 C
====================================================

The crossed corners are run outside CI by ``make crossed``; doc/crossed_corners.rst holds their tables. At ff_low (ff devices, 1.08 V, 105 C, passives at bcs) the tone bench on the extracted switch array misses two rows of the specification, which it judges at the locked corners only:

- gain 24.59 dB against at least 26 dB,
- S11 -7.63 dB against at most -9 dB (Zin 62.8 - j49.5 ohm).

Every other figure there holds: IRR 50.5 dB, wake-up 175.7 ns, DM and CM phase margins 82.4 and 86.8 degrees, TIA input noise 2.46 nV/rtHz at 2 MHz, gap at the switch threshold 7.1 to 7.8 ps and ramps of 47 ps.

Cause, from the tianoise bench at the same corner in the same run: the TIA's open-loop gain is 19.5 dB (9.4), against 26.9 dB at typical, 29.0 dB at slow and 23.6 dB at the locked fast corner, so Zbb at 4 MHz rises to 554 - j181 ohm (273 - j3 at typical). The real part of Zin follows Zbb, and the 34 pF on each baseband node turns the larger Zbb capacitive, which the mixer carries to the RF port. The gain falls with it, since less RF current reaches the TIAs. The amplifier's gain comes from the rppd loads of the first stage and the rsil resistor across the second stage's outputs, and both the transconductances (105 C) and the resistors (bcs) are lowest at this corner, while 1.08 V leaves the least headroom.

Attempts: none yet. The fix is a TIA whose open-loop gain holds within a few dB over the specification's whole range (for example a second stage loaded by current sources with a common-mode defined output rather than by a resistor, or loads that track the transconductance), and it comes with the third release's first design work, together with the noise model that judges the same amplifier. Until then the case is listed in signoff/pending as crossed_ff_low.

The same run shows an active power of 10.95 mW at ss, 1.32 V, -40 C. The specification holds active power at the typical corner only (9.35 mW there), so this is recorded here, not as a miss.
