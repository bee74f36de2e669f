# Alpmix

Alpmix is a 433.92 MHz receiver front end for IHP SG13G2. It is a four-path passive mixer-first design: the 50 ohm antenna drives four NMOS switches directly, and two transimpedance amplifiers (TIAs) behind them set both the conversion gain and the input match. Each switch carries a 5-bit DAC of unit switches whose code trims the LO leakage of its path. A small sequencer, clocked by the divided LO, wakes the receiver from its enable pin in about 200 ns and raises `ready`.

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

The switch array is drawn (layout/alpmix_switch_array.py) and every bench simulates its extraction; the other blocks are simulated from their schematics with estimated wire loads. The view column says which. Figures at the three locked corners come from `signoff run signoff/alpmix.toml` in the clean-clone run of `.ci/run` at commit d4f194d; the TIA's noise and Zbb come from `signoff sim signoff/alpmix.toml tianoise --corner typical,slow,fast` on the tree of commit fe774a4, as no row of the specification reads them yet. Each bench prints the analysis time that ngspice reports (`ngspice_s`).

| Figure | Specification | Typical (tt, 1.2 V, 27 C) | Slow (ss, 1.08 V, −40 C) | Fast (ff, 1.32 V, 105 C) | View | Bench |
|---|---|---|---|---|---|---|
| Conversion gain at 4 MHz IF | ≥ 26 dB | 30.97 dB | 31.43 dB | 28.48 dB | extracted array | tone |
| S11 at 437.92 MHz | ≤ −9 dB | −12.26 dB | −13.12 dB | −10.43 dB | extracted array | tone |
| Input impedance at 437.92 MHz | | 46.4 − j24.0 Ω | 46.0 − j21.4 Ω | 53.5 − j32.4 Ω | extracted array | tone |
| Image rejection of I + jQ | ≥ 25 dB | 68.7 dB | 56.9 dB | 57.6 dB | extracted array | tone |
| Active power | ≤ 10 mW at typical | 9.35 mW | 7.96 mW (no row) | 10.90 mW (no row) | extracted array | tone |
| Wake-up time | ≤ 300 ns | 162.4 ns | 147.9 ns | 129.0 ns | extracted array | wake |
| Power-down current | ≤ 10 uA at fast | | | 3.75 uA | extracted array | pdn |
| TIA differential phase margin | ≥ 45° | 65.3° | 62.7° | 70.9° | schematic (TIA and bias) | loop |
| TIA common-mode phase margin | ≥ 45° | 63.0° | 65.9° | 69.7° | schematic (TIA and bias) | loop |
| LO leakage at mid-scale codes, ten samples | printed | −68.8 to −54.4 dBm | | | extracted array | leak |
| Out-of-band IIP3 at 20 MHz offset | ≥ +5 dBm (stretch) | −9.13 dBm (unmet) | | | extracted array | iip3 |
| Gap between phases at the switch threshold | −10 to 40 ps (design target) | 5.4 to 6.0 ps | 30.7 to 32.0 ps | −1.7 to −0.7 ps | extracted array | tone |
| Switch gate ramp, 10 to 90% | about 60 ps at most (design target) | 45.2 ps | 58.8 ps | 37.6 ps | extracted array | tone |
| TIA input noise at 2 MHz, differential | ≤ 2.5 nV/√Hz (noise budget) | 1.76 nV/√Hz | 1.39 nV/√Hz | 2.27 nV/√Hz | schematic (TIA and bias) | tianoise |
| Zbb per node at 4 MHz | | 273 − j3 Ω | 197 + j11 Ω | 403 − j50 Ω | schematic (TIA and bias) | tianoise |

On the schematic alone (`signoff sim signoff/alpmix.toml tone --schematic --corner typical,slow,fast` on the tree of commit fe774a4), the gain reads 31.04 / 31.55 / 28.52 dB and S11 −12.52 / −13.40 / −10.62 dB (typical / slow / fast), which holds the design targets of 27 dB and −10 dB on the schematic, kept as margin for the drawn array and mismatch; the drawn array costs 0.04 to 0.12 dB of gain and 0.2 to 0.3 dB of S11. signoff's own tables call every simulated view 'schematic'; the notes of its run name the blocks that it simulated from their SPICE netlists, which are all but the switch array.

The noise figure, the trimmed LO leakage and the model's agreement with the transistors come with the model in the third release; `signoff/pending` lists them. The crossed corners (ff at 1.08 V and 105 C, ss at 1.32 V and −40 C, sf, fs, and tt with the passives at wcs and bcs) are recorded in doc/crossed_corners.rst, and five mismatch samples of the tone bench at typical in doc/mismatch.rst; both run outside CI. At ff, 1.08 V, 105 C the TIA's open-loop gain falls to 19.5 dB and the tone bench reads 24.6 dB of gain and −7.6 dB of S11, against the 26 and −9 that the specification holds at its locked corners; the case is listed in `signoff/pending` as crossed_ff_low, with its analysis in doc/attempts/crossed_ff_low.rst. The other five crossed corners meet every row.

## Getting started

You need the tools of the chip machine on your path (`ngspice` 45 with its XSPICE code models, `iverilog` 13, `yosys` with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`), Python 3.11 with `venv`, and the sign-off tool `signoff`. The project needs `signoff`: it runs every bench at every corner and judges each figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`.

Two commands do all the set-up and the work:

```
make run     # builds the sequencer and the Python environment, prints gain, S11 and wake-up time at typical
make test    # runs the tests, then signoff run on every configuration in signoff/, and prints signoff/pending
```

`make gain`, `make s11` and `make wake` print one figure each. A bench can be run alone at one corner with `signoff sim signoff/alpmix.toml BENCH --corner typical`. Two targets run outside CI and write their tables into doc/: `make crossed` (the crossed corners; 70 minutes on three cores here) and `make mismatch` (five mismatch samples of the tone bench at typical). `make doc/alpmix_switch_array.png` redraws the layout plot.

## Benches

Each transient bench runs ngspice on one thread with the KLU solver. The CPU times are the ngspice analysis times of the CI run at commit d4f194d, on 8 cores all busy, except tianoise and lopath, which CI does not run (their times are from `signoff sim` runs on the tree of commit fe774a4). That whole CI run took 24 minutes of wall time and 148 CPU minutes of user time.

| Bench | What it runs | Prints | CPU a run |
|---|---|---|---|
| tone | The receiver woken through its sequencer, a 437.92 MHz tone from 50 ohm, 460 ns; one IF period after ready | gain, S11, Zin, IRR, power, gap, ramp, ready | 1150 to 1338 s |
| wake | The receiver woken through its sequencer, 300 ns | wake-up time, input common-mode error, final supply current | 795 to 902 s |
| pdn | Two sleeping copies (LO high and low) for 1 us, and a copy that wakes and sleeps again in 240 ns | sleeping current of each block, shutdown | 31 + 563 s at fast |
| leak | The core woken by sources, quiet antenna, 180 ns, ten mismatch samples | untrimmed LO leakage at the RF port | 234 to 254 s a sample |
| iip3 | The core woken by sources, two blockers at 20 and 36 MHz offset and a pilot, 350 ns | out-of-band IIP3 | 491 s |
| loop | TIA and bias, AC loop gains with the loops broken | DM and CM phase margins | 5 to 11 s |
| tianoise | TIA and bias, .noise from 2 ohm a side and AC | input noise at 2 MHz with its split, A0, pole, tail currents, Zbb at 4 MHz | 3 to 6 s (not run by CI: no row reads it) |
| lopath | LO divider, drivers and switch array (in sweeps/alpmix_crossed.toml, run by make crossed) | gap, ramp, widths, duties, header droop, LO path current | about 60 s |
| array | Switch array alone (signoff/alpmix_switch_array.toml) | worst Rsw of the four paths | under 1 s |

The tone, wake and pdn benches wake the receiver through its sequencer, co-simulated from the RTL. The leak and iip3 benches measure steady-state figures and wake the analog core by sources, without the sequencer: en, bias_en and drv_en rise at 1 ns and the TIA reset is released at 50 ns (benches/awake.inc). This saves about 150 ns of sequencer counts in each run, and half of the time points of those that remain, which the bridge that clocks the co-simulated sequencer costs.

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

The sequencer counts lo_div cycles (2.304 ns) once the release of en has passed a two-stage synchroniser.

| Event | Count |
|---|---|
| Bias released (`bias_en`) | 1 |
| LO drivers released (`drv_en`) | 32 |
| TIA reset released (`tia_rst` low) | 36 |
| `ready` raised | 80 |

While `tia_rst` is asserted the TIA inputs and outputs and the RF node are held at VCM by a low-resistance precharge, so the release leaves only a small common-mode step.

## Contents

| Path | What it holds |
|---|---|
| `spice/` | One hand-written subcircuit for each block, and `alpmix.spice`, which wires them with the sequencer |
| `rtl/` | The sequencer in SystemVerilog |
| `sim/` | The co-simulation wrapper of the sequencer for ngspice's d_cosim |
| `benches/` | ngspice testbenches and their Python post-processing |
| `alpmix/` | Measurement code (phasors, S11, IRR, gain, settling, wake-up) |
| `scripts/` | Sequencer synthesis to kit cells, for its sleep current, and the writer of the sweep tables |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code |
| `layout/` | The klayout.db script that draws the switch array |
| `sweeps/` | The crossed-corner and mismatch configurations, run outside CI |
| `doc/` | The design review, the design failures, the attempts on rows, the crossed-corner and mismatch tables, and the layout plot |

## Status

This is the second release. The TIA meets its noise budget, the LO drivers set the gap between phases by logic, the switch array is drawn, clean in DRC, matched in LVS and extracted through `signoff` (signoff/alpmix_switch_array.toml), and every row with a bench is met at every locked corner; the crossed corner ff at 1.08 V and 105 C misses gain and S11 and is listed as pending. Two planted faults guard the TIA's common-mode loop (`cmfb_lag_to_output`) and the drawn array (`array_shared_middle`). The noise and leakage model, the trim search, the sequencer's own bench and flow, the model and logic faults and the datasheet come in the third release and are listed in `signoff/pending`, together with the out-of-band IIP3 stretch row, which is printed as unmet.
