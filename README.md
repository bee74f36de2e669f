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

Every figure below is from the schematic (no layout is extracted yet), simulated in ngspice by `signoff run signoff/alpmix.toml` in a clean-clone run of `.ci/run` at commit 863bb3b ("Power-down bench from two sleeping copies and a waking one"). Each bench also prints the analysis time that ngspice reports (`ngspice_s`).

| Figure | Specification | Typical (tt, 1.2 V, 27 C) | Slow (ss, 1.08 V, −40 C) | Fast (ff, 1.32 V, 105 C) | Bench |
|---|---|---|---|---|---|
| Conversion gain at 4 MHz IF | ≥ 26 dB | 28.14 dB | 25.44 dB (unmet) | 28.10 dB | tone |
| S11 at 437.92 MHz | ≤ −9 dB | −10.11 dB | −9.06 dB | −9.37 dB | tone |
| Image rejection of I + jQ | ≥ 25 dB | 53.1 dB | 42.3 dB | 37.8 dB | tone |
| Active power | ≤ 10 mW | 6.13 mW | 4.12 mW | 8.53 mW | tone |
| Wake-up time | ≤ 300 ns | 108.3 ns | 112.4 ns | 106.8 ns | wake |
| Power-down current | ≤ 10 uA at fast | | | 2.58 uA | pdn |
| TIA differential phase margin | ≥ 45° | 84.8° | 82.9° | 87.3° | loop |
| TIA common-mode phase margin | ≥ 45° | 88.2° | 89.5° | 88.2° | loop |
| LO leakage at mid-scale codes, ten samples | printed | −67.2 to −54.9 dBm | | | leak |
| Out-of-band IIP3 at 20 MHz offset | ≥ +5 dBm (stretch) | −6.5 dBm (unmet) | | | iip3 |

The noise figure, the trimmed LO leakage and the model's agreement with the transistors come with the model in a later release.

## Getting started

You need the tools of the chip machine on your path (`ngspice` 45 with its XSPICE code models, `iverilog` 13, `yosys` with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`), Python 3.11 with `venv`, and the sign-off tool `signoff`. The project needs `signoff`: it runs every bench at every corner and judges each figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`.

Two commands do all the set-up and the work:

```
make run     # builds the sequencer and the Python environment, prints gain, S11 and wake-up time at typical
make test    # runs the tests, then signoff run on every configuration in signoff/, and prints signoff/pending
```

`make gain`, `make s11` and `make wake` print one figure each. A bench can be run alone at one corner with `signoff sim signoff/alpmix.toml BENCH --corner typical`.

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
| `scripts/` | Sequencer synthesis to kit cells, for its sleep current |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code |
| `doc/` | The design review, the design failures and the attempts on rows still unmet |

## Status

This is the first release: every block is a first cut on transistors, nothing is drawn, and the receiver is simulated from schematics with estimated wire loads. The noise and leakage model, the trim search, the sequencer's own bench and flow, the switch-array layout, the planted faults and the datasheet come in later releases and are listed in `signoff/pending`, together with every row that is not met yet.
