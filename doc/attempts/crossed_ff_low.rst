Gain and S11 at the crossed corner ff, 1.08 V, 105 C
====================================================

The crossed corners are run outside CI by ``make crossed``; doc/crossed_corners.rst holds their tables. At ff_low (ff devices, 1.08 V, 105 C, passives at bcs) the tone bench on the extracted switch array misses two rows of the specification, which it judges at the locked corners only:

- gain 24.59 dB against at least 26 dB,
- S11 -7.63 dB against at most -9 dB (Zin 62.8 - j49.5 ohm).

Every other figure there holds: IRR 50.5 dB, wake-up 175.7 ns, DM and CM phase margins 82.4 and 86.8 degrees, TIA input noise 2.46 nV/rtHz at 2 MHz, gap at the switch threshold 7.1 to 7.8 ps and ramps of 47 ps.

Cause, from the tianoise bench at the same corner in the same run: the TIA's open-loop gain is 19.5 dB (9.4), against 26.9 dB at typical, 29.0 dB at slow and 23.6 dB at the locked fast corner, so Zbb at 4 MHz rises to 554 - j181 ohm (273 - j3 at typical). The real part of Zin follows Zbb, and the 34 pF on each baseband node turns the larger Zbb capacitive, which the mixer carries to the RF port. The gain falls with it, since less RF current reaches the TIAs. An operating point of the same tianoise deck at ff_low and at typical (an ``op`` with the devices' Vds and Vdsat printed, run by hand on copies of the run folders) shows where the gain goes. At ff_low the outputs sit at VCM, 0.28 V, and the output-stage NMOS (xnop, xnon) has 0.18 V across it against a Vdsat of 0.23 V, so it is in triode: its gm falls from 5.1 to 3.8 mS and its gds doubles from 0.36 to 0.75 mS. The common-mode sink (xnfx) is in triode too (0.16 V against 0.22 V), and the input pair has only 0.03 V of Vds above its Vdsat. At typical all three are in saturation, the output stage by only 4 mV (0.189 V against 0.185 V). Vdsat rises at 105 C while VCM, which follows a quarter of the supply, falls at 1.08 V.

Attempts: none yet. The fix is a TIA whose open-loop gain holds within a few dB over the specification's whole range (for example an output stage whose source is not lifted by the 114 ohm of xry, with the sink's share of the load drop found another way, or a PMOS output stage, so that the devices below the outputs keep their Vdsat at ff, 1.08 V and 105 C), and it comes with the third release's first design work, together with the noise model that judges the same amplifier. Until then the case is listed in signoff/pending as crossed_ff_low.

The same run shows an active power of 10.95 mW at ss, 1.32 V, -40 C. The specification holds active power at the typical corner only (9.35 mW there), so this is recorded here, not as a miss.
