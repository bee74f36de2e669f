# Alpmix

Alpmix is a 433.92 MHz receiver front end for IHP SG13G2. It is a four-path passive mixer-first design: the 50 ohm antenna drives four NMOS switches directly, and two transimpedance amplifiers (TIAs) behind them set both the conversion gain and the input match. Each switch carries a 5-bit DAC of unit switches whose code trims the LO leakage of its path. A small sequencer, clocked by the divided LO, wakes the receiver from its enable pin and raises `ready` about 235 ns later. doc/datasheet.rst is the integrator's view, with the pins, the wake-up and power-down behaviour, the trim procedure and the plots.

```
            en ──► sequencer (SystemVerilog, clocked by lo_div) ──► bias_en, drv_en, tia_rst, ready
                         ▲ lo_div
 lo 867.84 MHz ──► lo_divider ──► lo_driver ──► ph0..ph3 (25 %, 433.92 MHz)
                                                   │
 rf (50 Ω) ──► rf_input ──► rf_node ──► switch_array (4 × main + 5-bit DAC) ──► bb_ip, bb_qn, bb_in, bb_qp
  (DC block)                                                 │
                        bias ──► tia (I) ──► out_ip, out_in (2 pF each)
                             └─► tia (Q) ──► out_qp, out_qn (2 pF each)
```

## Results

Every row of the specification is met at every locked corner, and `signoff run signoff/alpmix.toml` ends with SIGNOFF PASS. The figures come from `make test`, the test command that `.ci/run` calls, on commit e233a06. The switch array is drawn (layout/alpmix_switch_array.py) and every transistor bench simulates its extraction; the other blocks are simulated from their schematics with estimated wire loads. The noise figure is an estimate of the four-path model, fed by block simulations at each corner (doc/model.rst).

| Figure | Specification | Typical (tt, 1.2 V, 27 C) | Slow (ss, 1.08 V, −40 C) | Fast (ff, 1.32 V, 105 C) | View | Bench |
|---|---|---|---|---|---|---|
| Conversion gain at 4 MHz IF | ≥ 26 dB | 32.17 dB | 33.19 dB | 29.11 dB | extracted array | tone |
| S11 at 437.92 MHz | ≤ −9 dB | −13.00 dB | −13.86 dB | −11.13 dB | extracted array | tone |
| Input impedance at 437.92 MHz | | 42.3 − j19.7 Ω | 40.4 − j16.0 Ω | 50.1 − j28.9 Ω | extracted array | tone |
| Model gain against transistors | ≤ 1 dB | 0.09 dB | 0.37 dB | 0.03 dB | model against extracted array | tone |
| DSB noise figure at 2 MHz | ≤ 6 dB | 3.61 dB | 3.10 dB | 4.73 dB | model | model |
| Image rejection of I + jQ | ≥ 25 dB | 72.0 dB | 48.1 dB | 60.0 dB | extracted array | tone |
| Active power | ≤ 10 mW at typical | 9.87 mW | 8.45 mW (no row) | 11.57 mW (no row) | extracted array | tone |
| Wake-up time | ≤ 300 ns | 181.6 ns | 202.3 ns | 125.4 ns | extracted array | wake |
| Power-down current | ≤ 10 uA at fast | | | 4.66 uA | extracted array | pdn |
| LO leakage after trim, worst of ten samples | ≤ −60 dBm | −69.4 dBm | | | extracted array | leak |
| LO leakage at mid-scale codes, ten samples | printed | −78.8 to −55.7 dBm | | | extracted array | leak |
| TIA differential phase margin | ≥ 45° | 61.9° | 58.6° | 68.4° | schematic (TIA and bias) | loop |
| TIA common-mode phase margin | ≥ 45° | 62.7° | 63.3° | 67.9° | schematic (TIA and bias) | loop |
| Sequencer bench, failed checks | 0 | 0 | | | RTL and kit cells | seq |
| Sequencer reset test, unknown outputs | 0 | 0 | | | RTL | seq |
| Sequencer routing violations | 0 | 0 | | | stock flow | flow |
| Sequencer setup / hold slack, slow and fast, 5% derate | ≥ 0 | 0.786 / 0.076 ns | | | stock flow | flow |
| Out-of-band IIP3 at 20 MHz offset | ≥ +5 dBm (stretch) | −10.15 dBm (unmet) | | | extracted array | iip3 |

signoff's own tables call every simulated view 'schematic'; the notes of its run name the blocks that it simulated from their SPICE netlists, which are all but the switch array. The three planted faults of signoff/alpmix.toml are a CMFB compensation slip, a TIA input pair drawn at a quarter of its width, and sequencer outputs that clear only on a clock edge. Each fails its row; the quarter-width pair leaves the TIA at slow with no open-loop gain, whose pole the model bench then leaves unread, while it still reads the noise figure, which needs no pole. The array's own configuration (signoff/alpmix_switch_array.toml) catches a layout slip in LVS; both configurations end with SIGNOFF PASS. A loop deck whose differential return ratio has lost its sign (tests/faults/loop_gain_sign_flipped.patch) is planted by tests/test_loop_sign.py, which runs the loop bench on a patched copy and finds no differential margin, where the deck alone would read about 240 degrees. The out-of-band IIP3 is a stretch row and stays unmet (see Status). The crossed corners and five mismatch samples run outside CI (`make crossed`, `make mismatch`) and are recorded in doc/crossed_corners.rst, run on commit e233a06, and doc/mismatch.rst, run on the tree of commit da5643c, before the TIA outputs were lifted to vdd/2. At the eleven crossed corners (ss, tt and ff at 1.08 V and 105 C, ss at 1.32 V and −40 C and at 1.32 V and 105 C, ff at 1.08 V and at 1.32 V and −40 C, sf, fs, and tt with the passives at wcs and bcs) every row holds that gives a figure: the gain runs from 28.16 to 35.57 dB, S11 from −13.78 to −9.98 dB (at ss, 1.08 V, 105 C), the model's noise figure from 2.71 to 5.00 dB, the margins are at least 57.3° (differential) and 52.6° (common mode), and the wake-up runs from 124.9 to 217.9 ns. The wake bench gives no figure at tt, 1.08 V, 105 C, where ngspice stopped the co-simulation with a time reversal in its Icarus bridge at 86 ns (listed in signoff/pending). The tone bench's outputs settled at 207.2 ns at ss, 1.08 V, 105 C, 2.8 ns before its window. The active power reads up to 11.63 mW at ff, 1.32 V, −40 C, which the specification does not judge (it holds active power at typical). Over the five mismatch samples of the earlier TIA the gain ran from 31.65 to 32.07 dB, S11 from −13.22 to −13.14 dB and the IRR from 32.7 to 50.8 dB.

## Getting started

You need the tools of the chip machine on your path (`ngspice` 45 with its XSPICE code models and shared library, `iverilog` 13, `yosys` with read_slang, the stock OpenROAD flow under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`), Python 3.11 with `venv`, and the sign-off tool `signoff`. The project needs `signoff`: it runs every bench at every corner and judges each figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`.

Two commands do all the set-up and the work:

```
make run     # builds the sequencer and the Python environment, prints gain, S11 and wake-up time at typical
make test    # runs the tests, then signoff run on every configuration in signoff/, and prints signoff/pending
```

`make gain`, `make s11` and `make wake` print one figure each, and `make sequencer` prints the sequencer's bench and flow figures. A bench can be run alone at one corner with `signoff sim signoff/alpmix.toml BENCH --corner typical`. After `make test`, `make datasheet` writes the datasheet's results table and plots from its run folder. Two targets run outside CI and write their tables into doc/: `make crossed` (the crossed corners, 256 CPU minutes of ngspice time in its last run) and `make mismatch` (five mismatch samples of the tone bench at typical, 157 CPU minutes). `make doc/alpmix_switch_array.png` redraws the layout plot.

## Benches

Each transient bench runs ngspice on one thread with the KLU solver. The CPU times are the ngspice analysis time that each bench prints (`ngspice_s`), or the command's own CPU time (`cpu_s`). Those of the tone, wake, pdn, leak, iip3, model, loop, seq and flow benches come from `make test` on commit e233a06, whose 8 cores ran `make crossed` at the same time, about twice as many processes as cores, so they read high against a run alone; the tianoise figures come from a `signoff sim` run of it alone, and lopath and array from earlier runs of their present form.

| Bench | What it runs | Prints | CPU a run |
|---|---|---|---|
| tone | The analog core woken by sources, a 437.92 MHz tone from 50 ohm, 460 ns, the last IF period once the outputs have settled; then the model's block runs at the same corner | gain, S11, Zin, IRR, power, gap, ramp, settle time and window start, the model's gain and its error | 1376 to 1690 s a corner |
| wake | The receiver woken through its sequencer, 350 ns | wake-up time, input common-mode error, final supply current | 1168 to 1330 s |
| pdn | Two sleeping copies (LO high and low) for 1 us, and a copy that wakes, raises ready and sleeps again in 290 ns | sleeping current of each block, shutdown | 1107 s at fast |
| leak | One ngspice session a mismatch sample through the shared library: the core woken by sources, the mid-scale window, each path's code moved from 16 to 31 in turn, the model's code search over codes 16 to 31 with the measured steps, the codes set on the pins and a confirming window | untrimmed, predicted and confirmed leakage, each path's LSB, codes | 302 to 339 s a sample, 88 to 103 s of it in the step windows |
| model | The LO path with the extracted array (Rsw and conduction window), one TIA with the bias (AC, .noise at 2 MHz), the RF input (admittances) | noise figure and each of its terms, the model's gain and Zin | 40 to 50 s |
| iip3 | The core woken by sources, two blockers at 20 and 36 MHz offset, at −36 and then −30 dBm, and a −80 dBm pilot at −4 MHz, 400 ns a level, the lower level at reltol 5e-4 | IM3 at both levels (input-referred), slope, pilot image, floor, out-of-band IIP3 | 1644 s at typical |
| loop | TIA and bias, AC loop gains with the loops broken | phase of each loop gain at 100 kHz and at unity, DM and CM phase margins, none for a loop with positive feedback at 100 kHz or a margin outside 0 to 180 degrees | 4 to 10 s |
| seq | The sequencer's self-checking Icarus bench and reset test, and its synthesised netlist | failures, reset unknowns | 1 s |
| flow | The stock OpenROAD flow on the sequencer at its slow and fast corners, then the kit's layout rules | routing violations, setup and hold slack | 285 s |
| tianoise | TIA and bias, .noise from 2 ohm a side and AC (no row reads it; run by make crossed) | input noise at 2 MHz with its split, A0, pole, tail currents, Zbb | 2 to 8 s |
| lopath | LO divider, drivers and switch array (in sweeps/alpmix_crossed.toml, run by make crossed) | gap, ramp, widths, duties, header droop, LO path current | about 60 s |
| array | Switch array alone on its RC extraction, one path at a time at code 16, then as extracted and with its wiring shorted, and a 0.1 ps step on each phase pin (signoff/alpmix_switch_array.toml) | each path's Rsw and wiring, each phase's wiring to its farthest main gate and its delay, the worst of each | about 20 s a corner after a 20 s RC extraction (measured outside CI on this drawing) |

The wake and pdn benches wake the receiver through its sequencer, co-simulated from the RTL, so that the whole circuit with its logic wakes and sleeps at every locked corner. The tone, leak and iip3 benches measure steady-state figures and wake the analog core by sources, without the sequencer: en, bias_en and drv_en rise at 1 ns and the TIA reset is released at 50 ns (benches/awake.inc). ngspice cuts its truncation tolerance from 7 to 1 whenever XSPICE devices are present, which doubles the time points of a whole-receiver run, and overriding it stopped the co-simulation with a time reversal at the fast corner. Without XSPICE devices ngspice keeps a truncation tolerance of 7, which cost the tone bench 18 dB of IRR at the slow corner (35.8 against 53.6 dB at 3), so the tone deck sets it to 3. These benches stand in for ready with their own checks. The tone bench needs the switch gates to swing and the outputs to have settled by the wake-up rule before its window starts: the output common mode within 5 mV and the supply current within 2% of their values at the end of the run, averaged over 8 LO periods, with at least half the typical current and less than 1 mV and 0.5% of drift over the last 50 ns. The leak command needs the gates to swing, at least half the typical current and every code pin at its level.

Every bench also reads its own ngspice log and gives no figure when the log shows an operating point that fell back to a transient one ("Transient op"), an operating point or analysis that failed or was aborted ("timestep too small", "simulation(s) aborted"), an analysis that stopped early, a failed meas, or an error. signoff only notes a fallback operating point of a plain deck, so every plain deck has a post-step that applies this check (alpmix/decks.py, `check_log`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| rf | input | Antenna from a 50 ohm source, DC-blocked on chip |
| lo | input | 867.84 MHz CMOS clock, 0 to vdd |
| en | input | High to operate. Low resets the sequencer at once and turns every bias off |
| ibias | input | 20 uA reference current into the pin |
| code_ip4..0, code_qn4..0, code_in4..0, code_qp4..0 | input | DAC codes of the four switches, mid-scale 16 |
| out_ip, out_in, out_qp, out_qn | output | Differential I and Q baseband, 2 pF each |
| ready | output | Raised by the sequencer once the outputs have settled |

The switch phases run ph0 (I+), ph1 (Q−), ph2 (I−), ph3 (Q+), so an upper-sideband tone appears at a positive frequency in I + jQ.

## Wake-up sequence

The sequencer counts lo_div cycles (2.304 ns) once the release of en has passed a two-stage synchroniser. Every output comes from a flop, which en low clears at once.

| Event | Count |
|---|---|
| Bias released (`bias_en`) | 1 |
| LO drivers released (`drv_en`) | 32 |
| TIA reset released (`tia_rst` low) | 36 |
| `ready` raised | 98 |

While `tia_rst` is asserted the TIA inputs and the RF node are held at VCM (vdd/4) by a low-resistance precharge, and the common-mode loops already run and bring the outputs near vdd/2. `ready` waits for the outputs to settle at the slowest corner of the range, ss at 1.32 V and 105 C.

## Contents

| Path | What it holds |
|---|---|
| `spice/` | One hand-written subcircuit for each block, and `alpmix.spice`, which wires them with the sequencer |
| `rtl/` | The sequencer in SystemVerilog |
| `sim/` | The co-simulation wrapper of the sequencer for ngspice's d_cosim, and its Icarus testbench and reset test |
| `flow/` | The stock OpenROAD flow's configuration and constraints for the sequencer, and its run script |
| `benches/` | ngspice testbenches, the command benches and their Python post-processing |
| `alpmix/` | The four-path model (noise, gain, input impedance, LO leakage and code search) and the measurement code |
| `scripts/` | Sequencer synthesis to kit cells, the writer of the sweep tables, and the datasheet's generator |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the model and the measurement code, a brute-force four-path calculation, and the planted faults |
| `layout/` | The klayout.db script that draws the switch array |
| `sweeps/` | The crossed-corner and mismatch configurations, run outside CI |
| `doc/` | The datasheet, the model, the design review, the design failures, the attempts on rows, the crossed-corner and mismatch tables, and the plots |

## Status

This is the third release, and with it the whole specification is built. Every row is met at every locked corner, with the model's noise figure and gain, the trim search on the extracted array, and the sequencer's bench and flow. `signoff/pending` holds the out-of-band IIP3 stretch row, which gates nothing, and the wake bench at the crossed corner tt, 1.08 V, 105 C, which runs outside CI. The iip3 bench reads an intercept from blockers at −36 and −30 dBm and gives a figure only where the IM3 product rises by 3 ± 0.3 dB per dB, clear of the pilot's image and of the floor. At typical it reads −10.15 dBm (IM3 slope 3.05), 15 dB short of +5 dBm. The row needs a baseband that holds the blockers, such as a class-AB output stage or more baseband capacitance traded against the match.

Design targets that are not specification rows and are missed: the LO drivers draw 2.20 mA at typical against the 1.0 mA that the power budget of the Alpmix architecture (Power) gives the drivers and switch gates, and with the divider's 0.30 mA the LO path draws 2.51 mA (lopath bench, `signoff sim sweeps/alpmix_crossed.toml lopath --corner typical` on commit de82c25); the LO ramp at the phase pins reads 61.7 ps at ss, 1.08 V, 105 C, the slowest corner of the range, against the architecture's target of about 60 ps, while the gap at the switch threshold stays at 17.2 to 19.0 ps there, inside its window (the same bench at ss_hot; doc/attempts/array_phase_load.rst); the typical wake-up takes 181.6 ns (Results) against a 150 ns target; the TIA's first stage is sized to gain about 6 against a target of 7, so its loads and second stage carry 29% of the noise power at typical; and the TIA's input noise at 2 MHz reads 2.53 nV/√Hz at the fast corner against its 2.5 nV/√Hz budget (tianoise bench, `signoff sim` at typical and fast on commit de82c25). Of the crossed-corner figures in Results, S11 at ss, 1.08 V, 105 C and the noise figure at ff, 1.08 V, 105 C keep the least margin, 0.98 and 1.00 dB. The leak command's predicted and confirmed leakage do not agree within 3 dB, because the prediction is only the rounding residue of whole codes; every sample is still trimmed in one step.
