Gain and S11 at the crossed corner ff, 1.08 V, 105 C
====================================================

The crossed corners are run outside CI by ``make crossed``, and doc/crossed_corners.rst holds their tables. With the second release's TIA, at ff_low (ff devices, 1.08 V, 105 C, passives at bcs) the tone bench on the extracted switch array missed two rows of the specification, which it judges at the locked corners only:

- gain 24.59 dB against at least 26 dB,
- S11 -7.63 dB against at most -9 dB (Zin 62.8 - j49.5 ohm).

Every other figure there held: IRR 50.5 dB, wake-up 175.7 ns, DM and CM phase margins 82.4 and 86.8 degrees, TIA input noise 2.46 nV/rtHz at 2 MHz, gap at the switch threshold 7.1 to 7.8 ps and ramps of 47 ps.

Cause, from the tianoise bench at the same corner in the same run: the TIA's open-loop gain is 19.5 dB (9.4), against 26.9 dB at typical, 29.0 dB at slow and 23.6 dB at the locked fast corner, so Zbb at 4 MHz rises to 554 - j181 ohm (273 - j3 at typical). The real part of Zin follows Zbb, and the 34 pF on each baseband node turns the larger Zbb capacitive, which the mixer carries to the RF port. The gain falls with it, since less RF current reaches the TIAs. An operating point of the same tianoise deck at ff_low and at typical (an ``op`` with the devices' Vds and Vdsat printed, run by hand on copies of the run folders) shows where the gain goes. At ff_low the outputs sit at VCM, 0.28 V, and the output-stage NMOS (xnop, xnon) has 0.18 V across it against a Vdsat of 0.23 V, so it is in triode: its gm falls from 5.1 to 3.8 mS and its gds doubles from 0.36 to 0.75 mS. The common-mode sink (xnfx) is in triode too (0.16 V against 0.22 V), and the input pair has only 0.03 V of Vds above its Vdsat. At typical all three are in saturation, the output stage by only 4 mV (0.189 V against 0.185 V). Vdsat rises at 105 C while VCM, which follows a quarter of the supply, falls at 1.08 V.

Attempt 1, with two corrections on the way, kept. The sum of the two saturation voltages below the outputs sets the headroom, not either device alone: widening the output stage lowers its Vdsat but also its Vgs, which pulls da and so vx down by the same amount. The room was therefore found in the common-mode sink and the first-stage load drop. The first-stage loads fall from 380 to 300 ohm, the source resistor xry from 114 to 65 ohm, the output shunt xrd rises from 2.2 to 3 kohm to hold A0, and the sink and its replica diode are wider at a slightly lower ratio (400/0.5 um against 16.25/0.5 um). Operating points of the tianoise deck at ff_low, run by hand on copies of its run folders, then show the output stage at the edge of saturation (0.224 V against a Vdsat of 0.223 V, from 0.179 against 0.226) and the sink 9 mV into triode (0.174 V against 0.183 V, from 52 mV), and A0 rises from 19.5 to 22.2 dB. The sink's node is the first stage's common mode, so its triode region costs common-mode loop gain, not differential gain.

The two corrections came from the wake bench. A four-times wider sink fed by the old replica (2% of the pair) charged its 3 pF gate slowly after bias_en, so during reset the first stage's common node rose, the output stage pulled the held outputs and VCM down, and the input common mode at ready was 11.9 mV from its final value at the slow corner (limit 10 mV). The sink is now twice as wide and its replica carries 4% of the pair, which charges the gate as fast as before. With a sink ratio of exactly 25, the trim that the common-mode precharge holds in reset was twice its closed-loop value at ff_low, the output common mode overshot by 100 mV at the release and settled 12 ns after ready. A ratio of 24.6 puts the trim in reset near its closed-loop value at every corner.

Figures at ff_low, from ``signoff sim sweeps/alpmix_crossed.toml tone wake loop tianoise --corner ff_low`` on the tree of commit da5643c (extracted array):

========================  ==============
Figure                    ff_low
========================  ==============
Gain                      26.89 dB
S11                       -9.07 dB
Zin                       61.4 - j40.1 ohm
IRR                       53.6 dB
Model gain (estimate)     26.96 dB
Wake-up                   189.8 ns (ready at 195.8 ns)
DM / CM phase margin      71.5 / 69.4 deg
A0 of the TIA             22.2 dB
TIA input noise at 2 MHz  2.56 nV/rtHz
========================  ==============

After this attempt every row held at ff_low, but S11 kept only 0.07 dB of margin there. The figures at the locked corners were those of the CI run of the same commit. The cost was a first stage that gains about 6 instead of 7 to 9, so the loads and the second stage carried about 27% of the noise power at typical (21% before) and the input noise at the fast corner rose from 2.27 to 2.44 nV/rtHz, still within the 2.5 nV/rtHz budget.

The same run shows an active power of 10.95 mW at ss, 1.32 V, -40 C. The specification holds active power at the typical corner only (9.35 mW there), so this is recorded here, not as a miss.

Attempt 2, kept. A later crossed-corner run added ss and tt at 1.08 V and 105 C, and on the redrawn array with the wider LO drivers S11 read −7.70, −8.41 and −8.84 dB there with ss, tt and ff devices: the output-stage NMOS, at VCM, sat 24 and 13 mV short of saturation at ss and tt and 1 mV over it at ff. The TIA now lifts its outputs to vdd/2 with a twin of RFB from each input to vss, so the output stage keeps 0.2 V or more over its Vdsat there (doc/failures.rst has the steps on the way). In ``make crossed`` on commit e233a06 S11 reads −9.98, −10.29 and −10.17 dB and the gain 30.49, 29.61 and 28.16 dB at ss, tt and ff at 1.08 V and 105 C, and every other row that gives a figure holds at the eleven crossed corners (doc/crossed_corners.rst).
