Gain and S11 at the crossed corner ff, 1.08 V, 105 C
====================================================

The crossed corners are run outside CI by ``make crossed``, and doc/crossed_corners.rst holds their tables. With the second release's TIA, at ff_low (ff devices, 1.08 V, 105 C, passives at bcs) the tone bench on the extracted switch array missed two rows of the specification, which it judges at the locked corners only:

- gain 24.59 dB against at least 26 dB,
- S11 -7.63 dB against at most -9 dB (Zin 62.8 - j49.5 ohm).

Every other figure there held: IRR 50.5 dB, wake-up 175.7 ns, DM and CM phase margins 82.4 and 86.8 degrees, TIA input noise 2.46 nV/rtHz at 2 MHz, gap at the switch threshold 7.1 to 7.8 ps and ramps of 47 ps.

Cause, from the tianoise bench at the same corner in the same run: the TIA's open-loop gain is 19.5 dB (9.4), against 26.9 dB at typical, 29.0 dB at slow and 23.6 dB at the locked fast corner, so Zbb at 4 MHz rises to 554 - j181 ohm (273 - j3 at typical). The real part of Zin follows Zbb, and the 34 pF on each baseband node turns the larger Zbb capacitive, which the mixer carries to the RF port. The gain falls with it, since less RF current reaches the TIAs. An operating point of the same tianoise deck at ff_low and at typical (an ``op`` with the devices' Vds and Vdsat printed, run by hand on copies of the run folders) shows where the gain goes. At ff_low the outputs sit at VCM, 0.28 V, and the output-stage NMOS (xnop, xnon) has 0.18 V across it against a Vdsat of 0.23 V, so it is in triode: its gm falls from 5.1 to 3.8 mS and its gds doubles from 0.36 to 0.75 mS. The common-mode sink (xnfx) is in triode too (0.16 V against 0.22 V), and the input pair has only 0.03 V of Vds above its Vdsat. At typical all three are in saturation, the output stage by only 4 mV (0.189 V against 0.185 V). Vdsat rises at 105 C while VCM, which follows a quarter of the supply, falls at 1.08 V.

Attempt 1 (kept). The sum of the two saturation voltages below the outputs, not either device alone, sets the headroom: widening the output stage lowers its Vdsat but also its Vgs, which pulls da and so vx down by the same amount. The room was therefore found in the common-mode sink and the first-stage load drop. The sink and its replica diode are four times wider at the same ratio (800/0.5 um and 16/0.5 um), the first-stage loads fall from 380 to 300 ohm, the source resistor xry from 114 to 65 ohm, and the output shunt xrd rises from 2.2 to 3 kohm to hold A0. An operating point of the tianoise deck at ff_low then shows the output stage at 0.236 V against a Vdsat of 0.222 V and the sink at 0.167 V against 0.164 V, and A0 rises from 19.5 to 22.8 dB.

Figures of ``signoff sim sweeps/alpmix_crossed.toml tone --corner ff_low,typical,slow,fast`` and of the loop and tianoise benches on the same tree (extracted array, tone at trtol 1 before the xtrtol option):

=========  =========  ========  ========  ==========  =============  ============  ============
Corner     Gain dB    S11 dB    IRR dB    A0 dB       Noise nV/rtHz  DM PM deg     CM PM deg
=========  =========  ========  ========  ==========  =============  ============  ============
ff_low     27.33      -9.35     46.6      22.8        2.53           70.0          77.7
typical    31.87      -13.20    75.8      27.7        1.81           61.5          61.2
slow       32.96      -14.17    59.9      30.4        1.40           58.4          60.5
fast       28.91      -10.96    56.6      24.1        2.42           67.2          67.6
=========  =========  ========  ========  ==========  =============  ============  ============

Gain and S11 now hold at ff_low, with 0.35 dB of S11 margin. The cost is a first stage that gains about 6 instead of 7 to 9, so the loads and the second stage carry 27% of the noise power at typical (15% before) and the input noise at the fast corner rises from 2.27 to 2.42 nV/rtHz, still within the 2.5 nV/rtHz budget. At ss, 1.32 V, -40 C the loops keep 57.6 and 56.9 degrees.

The same run shows an active power of 10.95 mW at ss, 1.32 V, -40 C. The specification holds active power at the typical corner only (9.35 mW there), so this is recorded here, not as a miss.
