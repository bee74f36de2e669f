Phase load of the redrawn switch array
======================================

Open: with the redrawn switch array and the present LO drivers, whose output stage is 30% wider than the one that the attempts below were measured with, the lopath bench reads a ramp of 55.7 ps at the slow corner and 61.7 ps at ss, 1.08 V, 105 C, the slowest corner of the range, against the architecture's target of about 60 ps. The gap at the switch threshold stays inside its window of −10 to 40 ps: 31.7 to 33.8 ps at the slow corner and 17.2 to 19.0 ps at ss, 1.08 V, 105 C. These two runs are ``signoff sim sweeps/alpmix_crossed.toml lopath`` at slow and at ss_hot on commit de82c25; the table's rows were measured before the wider output stage joined this drawing. This record keeps each attempt with the run that measured it.

The cause is the capacitance of the phase wiring, which the LO drivers charge with the gates. The first drawing carried 71 to 72 fF of wiring a phase on thin Metal3 trunks. The redrawn array contacts every main finger at both ends, so each phase has lines at both ends of its two rows, and its lines and columns are wide enough to keep 5 ohm from the pin to the farthest main gate. The figures below come from the RC extraction of each drawing (the sum of the extracted capacitors on a phase net) and from the lopath bench, run as ``signoff sim sweeps/alpmix_crossed.toml lopath --corner slow,typical`` on the C-only extraction.

==============================================  ===============  ================  ==================  ===============
Drawing                                         Wiring a phase   Ramp at slow      Gap at slow         Ramp at typical
==============================================  ===============  ================  ==================  ===============
First drawing (third release)                   71 to 72 fF      58.1 ps           30.5 to 31.7 ps     44.7 ps
Attempt 1                                       189 to 226 fF    not run           not run             not run
Attempt 2                                       134 to 145 fF    65.9 ps           33.1 to 35.0 ps     49.3 ps
Attempt 3                                       109 to 122 fF    63.1 ps           31.7 to 34.0 ps     47.9 ps
Attempt 3, output stage 30% wider (present)     109 to 122 fF    55.7 ps           31.7 to 33.8 ps     42.7 ps
==============================================  ===============  ================  ==================  ===============

Attempt 1: first redraw
   Phase columns of Metal3 to Metal5, 2 um wide and 0.5 um apart, on the west side beyond two baseband columns, phase lines 0.3 um apart at the row ends and the branch bands' gate lines at a 0.6 um pitch. ph0 and ph1 coupled 63.5 fF, most of it along their columns.

Attempt 2: wider spaces
   Phase columns 3 um apart, the two phase lines of a row end 0.6 um apart, the branch bands' gate lines at a 1.0 um pitch.

Attempt 3: phase columns alone on the west side
   Every baseband column moved to the east side, so that the phase lines no longer cross them, the phase columns 4 um apart and the two gate heads of an island 0.38 um apart instead of 0.23 um. This is the drawing that is signed off.

What remains is spread over many parts. About 50 fF of each phase goes to vss: the fringe of a 190 um column and of eight lines of 30 to 45 um, and the vss lines that tie the dummies. About 35 fF goes to the other phases, along the risers and lines of the row ends, the branch bands' gate lines and the columns, and about 10 fF to the baseband nets. The branch bands and the part of each column above the main rows make an estimated 25 fF of the whole. The contacts at both finger ends double the lines and risers of the main rows, but they cut the finger's own delay by four (about 3 ps at the middle of a 16 um finger, against about 13 ps at the far end of one contacted at one end only), which is worth more than the load.

Levers not yet taken: a thin column of its own for the branch bands, lines narrower by the margin that is left on the gate wiring (3.7 ohm against 5 ohm), or LO drivers sized for this load. No row of the specification reads the LO ramp directly; the receiver's tone bench at typical still meets every row on this array.
