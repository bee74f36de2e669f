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
