Design failures
===============

Each note gives a failure met while the circuits were designed, its cause and its fix. Block-level runs were made with plain ngspice at the corner named.

TIA open-loop gain too low
   With all-diode first-stage loads the TIA reached A0 of only 8.6, which makes Zbb too large for the match. Half of the first-stage current now flows in a current source beside the diode, and the output stage is 0.5 um long, which gives A0 of about 19 at typical.

ibias pin near vdd at the slow corner
   The 2 um NMOS switch in the ibias path had too little overdrive at ss, 1.08 V, so the pin rose to 0.98 V and the compliant bench source gave only 11.7 uA. The switch is now 10/0.13 um, the pin sits at 0.53 V and 19.8 uA flows.

TIA output common-mode offset
   An off-centre CMFB mirror ratio left about 13 mV of output common-mode error at typical. A ratio of 4.2 centres it at typical. The slow and fast corners still show up to 15 mV, because the common-mode loop has a DC gain of only 10 to 50.

DAC LSB too large
   A 4 um unit switch gave an LSB of 119 uV at the 50 ohm port, above the intended 50 to 90 uV. The unit is now 2.5 um (74 uV at typical) and the main switch grew from 116 to 128 um to keep 8 ohm at mid-scale.

Leakage run too short to settle
   A 20 ns switch-array run read 336 uV of leakage with equal codes, because the DC block and the baseband capacitors had not settled. Leakage is now read over whole LO periods after at least 60 ns.

Reset measure never crossed
   A transient that started from an operating point found rf_node already at VCM, so its reset-time measure never triggered. The block test now starts from zero volts (uic) so that the reset charge is seen.

Reset reached a diffusion in the switched rail
   The divider reset drove a pass-gate diffusion in the vddsw domain, so in power-down the PMOS junction to the vddsw well was forward-biased. It drew 42 uA with vddsw held at zero and charged the floating rail to about 1 V. The reset now enters the vddsw domain through an inverter of that domain, so vdd-domain signals reach only gates, and the LO path sleeps at 0.14 uA.

Skewed divider outputs
   The true and complement outputs of the divider came one inverter apart and clkb lagged clk, which gave phase gaps of 150 ps against 40 ps and widths from 396 to 538 ps. Both sides of each latch are now written at once, clkb comes through a pass gate with cross-coupled keepers, and the master data gates are larger. The four widths now agree within 8 ps at typical.

Slow header turn-on at the slow corner
   A 16 um hv pull-down barely moved the header gate at 1.08 V and -40 C, so the divider reset released at 0.8 V of rail and the master latch stalled for 6 ns. The pull-down is now 64 um and the reset waits for the rail, which is full at every corner when the reset releases.

Sequencer stuck at unknown in co-simulation
   The first receiver transient never raised ready. d_cosim sets the inputs of the Icarus model before any process waits, so an en that starts low never made the negedge that the asynchronous reset waits for, and the counter stayed unknown once en rose (the divider does not clock while en is low). A co-simulation wrapper now replays the starting level of en as an edge 1 ps after time zero, which is what the level-sensitive reset does in silicon.

LO at the wrong frequency in the IIP3 bench
   The first two-tone run raised ready at 384 ns instead of 197 ns. The deck defined its own parameter f_lo for the carrier, which replaced the fixture's LO frequency, so the LO ran at half its rate. The deck now names its carrier f_carrier.

Power-down bench hung after its transient
   The first power-down bench solved two operating points after its transient. The d_cosim model of the sequencer cannot run a second analysis ("This VVP simulation has already run"), so ngspice stopped there until the time-out. The sleeping state now comes from two copies of the receiver that never wake, driven by the synthesised sequencer, and is read at the operating point that starts the one transient.

Too many devices in the extracted array
   The extraction keeps every finger of the drawn array as its own device, so the schematic's finger counts (32 fingers of 4 um in each main switch, 2.5 um fingers in the DAC) would have given about 376 devices against the limit of 120. The main switch is now drawn as 8 fingers of 16 um, bits 4 to 1 as 2 fingers each and bit 0 as one 2.5 um finger, which extracts to 104 devices. Wider fingers conduct more per micron, so Rsw at typical fell from 8.2 to 7.0 ohm, and the DAC bits weigh 1, 2, 4.33, 9.37 and 20.1 LSB. The DAC stays monotonic, and the trim search must use these weights.

Phase lines coupled into rf_node
   The first routing of the array placed rf_node lines between the baseband lines and trunks, which gave 413 fF on rf_node, and the ph1 and ph2 trunks beside rf_node coupled about 17 fF into it against almost none from ph0 and ph3. That imbalance is worth about 18 LSB of LO leakage, more than the trim range. rf_node now has one line per row with 0.8 um clearance, every trunk runs between vss shields, and the Metal1 strips reach only their own line, which leaves 128 fF on rf_node and phase couplings within 0.13 fF of each other.

Uneven phase loads in the array
   The ph0 line ran nearest the diffusion, so it coupled more to rf_node and to its own baseband net than the other phases. A vss line now separates the diffusion from ph0, and another lies above ph3, so the four phase lines carry 70.6 to 72.3 fF.

DRC at the array's tie ring
   Tie contacts at the ring corners merged into contact bars (CntB.a, Cnt.b), and a vss via2 over the top tie fell past the end of its trunk (M3.c1). The horizontal tie contacts now start inside the side ties, and the via2 sits on a stacked via1 with a 0.4 um Metal2 pad.

Array bench blind to an open path
   The first worst-of-four pick in the array bench used conditional branches, and with one path open ngspice printed a worst value taken from the other three. The bench now forms the worst and best paths from abs() expressions over all four, so an open path leaves no figure, and a test runs the deck with resistors in several orders and with one path open.
