"""Tests of the edge timing and the bench read-outs"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from alpmix import edges, runlog  # noqa: E402
from alpmix.measure import MeasureError  # noqa: E402

import iip3_post  # noqa: E402
import wake_post  # noqa: E402

PERIOD = 2.304e-9


def phase_wave(width, delay=0.0, high=1.2, count=20):
    """Trapezoidal pulses of the given width at vdd/2, 50 ps edges."""
    t = np.arange(0, count * PERIOD, 1e-12)
    x = np.zeros_like(t)
    local = (t - delay) % PERIOD
    edge = 50e-12
    start = 0.2e-9
    rise = (local >= start - edge / 2) & (local < start + edge / 2)
    x[rise] = high * (local[rise] - start + edge / 2) / edge
    top = (local >= start + edge / 2) & (local < start + width - edge / 2)
    x[top] = high
    fall = (local >= start + width - edge / 2) & (local < start + width + edge / 2)
    x[fall] = high * (start + width + edge / 2 - local[fall]) / edge
    return t, x


def test_pulse_width_of_a_quarter_phase():
    print("pulse width of a 540 ps phase")
    t, x = phase_wave(540e-12)
    assert edges.pulse_width(t, x, 0.6, 5e-9, 40e-9) == pytest.approx(540e-12, abs=1e-12)


def test_pulse_width_tells_high_from_low():
    print("pulse width of the inverted phase is the low time")
    t, x = phase_wave(540e-12)
    inverted = 1.2 - x
    assert edges.pulse_width(t, inverted, 0.6, 5e-9, 40e-9) == pytest.approx(PERIOD - 540e-12, abs=1e-12)


def test_crossings_by_direction():
    print("rising and falling crossings of a sine")
    t = np.linspace(0, 1e-6, 10001)
    x = np.sin(2 * np.pi * 4e6 * t)
    rising = edges.crossings(t, x, 0.0, True, 1e-9, None)
    falling = edges.crossings(t, x, 0.0, False)
    assert rising[0] == pytest.approx(250e-9, abs=1e-12)
    assert falling[0] == pytest.approx(125e-9, abs=1e-12)


def test_high_level_of_a_weak_gate():
    print("high level of pulses that reach 1.05 V")
    t, x = phase_wave(540e-12, high=1.05)
    assert edges.high_level(t, x, 0.5, 5e-9, 40e-9) == pytest.approx(1.05, abs=1e-6)


def test_flat_wave_gives_no_width():
    print("flat waveform gives no pulse width")
    t = np.linspace(0, 50e-9, 1001)
    with pytest.raises(MeasureError):
        edges.pulse_width(t, np.zeros_like(t), 0.6, 0, 50e-9)
    with pytest.raises(MeasureError):
        edges.high_level(t, np.full_like(t, 1.2), 0.6, 0, 50e-9)


def test_available_power_of_the_blockers():
    print("available power of a 112.5 mV source")
    assert iip3_post.available_dbm(112.5e-3) == pytest.approx(-15.0, abs=0.01)
    assert iip3_post.available_dbm(0.6325) == pytest.approx(0.0, abs=0.01)


def write_log(folder, text):
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(text)


def test_ngspice_seconds(tmp_path):
    print("ngspice time read from the run log, or none")
    write_log(tmp_path, "noise\nTotal analysis time (seconds) = 12.5 \n")
    assert runlog.ngspice_seconds(str(tmp_path)) == 12.5
    write_log(tmp_path, "no timing here\n")
    with pytest.raises(MeasureError):
        runlog.ngspice_seconds(str(tmp_path))
    os.remove(os.path.join(tmp_path, "run.log"))
    with pytest.raises(MeasureError):
        runlog.ngspice_seconds(str(tmp_path))


def test_input_common_mode_at_ready():
    print("input common mode settled at ready passes, 50 mV low gives no figure")
    t = np.linspace(0, 400e-9, 4001)
    settled = 0.3 - 0.2 * np.exp(-t / 20e-9)
    at_ready, final = wake_post.input_cm_error(t, settled, 200e-9, 18e-9)
    assert at_ready == pytest.approx(0.3, abs=1e-4)
    assert final == pytest.approx(0.3, abs=1e-6)
    slow = 0.3 - 0.2 * np.exp(-t / 90e-9)
    with pytest.raises(MeasureError):
        wake_post.input_cm_error(t, slow, 200e-9, 18e-9)


def four_phases(width, edge, high=1.2):
    """Four trapezoidal phases a quarter period apart, in the order ph0 to ph3, width at half swing."""
    t = np.arange(0, 12 * PERIOD, 0.5e-12)
    waves = []
    for index in range(4):
        local = (t - index * PERIOD / 4) % PERIOD
        up = np.clip(local / edge, 0, 1)
        down = np.clip((width + edge - local) / edge, 0, 1)
        waves.append(high * np.minimum(up, down))
    return t, waves


def test_gap_at_half_swing_and_at_a_high_threshold():
    print("gap of abutting phases is zero at half swing and a ramp fraction at 0.85")
    quarter = PERIOD / 4
    edge = 100e-12
    t, waves = four_phases(quarter, edge)
    gap = edges.gaps(t, waves[0], waves[1], 0.6, 5e-9, 25e-9)
    assert gap == pytest.approx(np.zeros_like(gap), abs=1e-12)

    # The fall crosses 85% 35 ps before its midpoint and the rise 35 ps after
    gap = edges.gaps(t, waves[0], waves[1], 0.85 * 1.2, 5e-9, 25e-9)
    assert gap == pytest.approx(np.full_like(gap, 70e-12), abs=1e-12)


def test_gap_sign_of_an_overlap():
    print("a later fall reads as a negative gap, in every successive pair")
    quarter = PERIOD / 4
    t, waves = four_phases(quarter + 20e-12, 40e-12)
    for index in range(4):
        gap = edges.gaps(t, waves[index], waves[(index + 1) % 4], 0.6, 5e-9, 25e-9)
        assert gap == pytest.approx(np.full_like(gap, -20e-12), abs=1e-12)


def test_gap_at_the_end_of_the_record():
    print("an overlap whose fall lies past the end of the record is left out")
    quarter = PERIOD / 4
    t, waves = four_phases(quarter + 20e-12, 40e-12)
    rise = edges.crossings(t, waves[1], 0.6, True)[-1]
    end = t <= rise + 10e-12
    gap = edges.gaps(t[end], waves[0][end], waves[1][end], 0.6, 5e-9, t[end][-1])
    assert gap.size == 9
    assert gap == pytest.approx(np.full_like(gap, -20e-12), abs=1e-12)


def test_gap_refuses_phases_out_of_order():
    print("swapped or non-successive phases give no gap")
    t, waves = four_phases(PERIOD / 4 - 40e-12, 40e-12)
    with pytest.raises(MeasureError):
        edges.gaps(t, waves[1], waves[0], 0.6, 5e-9, 25e-9)
    with pytest.raises(MeasureError):
        edges.gaps(t, waves[0], waves[2], 0.6, 5e-9, 25e-9)


def test_gap_of_a_dead_phase():
    print("a flat trailing phase gives no gap")
    t, waves = four_phases(PERIOD / 4 - 40e-12, 40e-12)
    with pytest.raises(MeasureError):
        edges.gaps(t, waves[0], np.zeros_like(t), 0.6, 5e-9, 25e-9)
    with pytest.raises(MeasureError):
        edges.gaps(t[:-1], waves[0], waves[1], 0.6, 5e-9, 25e-9)


def test_ramp_of_a_linear_edge():
    print("10 to 90% ramp of a 100 ps rise and a 50 ps fall")
    t = np.arange(0, 12 * PERIOD, 0.5e-12)
    local = t % PERIOD
    x = 1.2 * np.minimum(np.clip(local / 100e-12, 0, 1), np.clip((1e-9 + 50e-12 - local) / 50e-12, 0, 1))
    rising = edges.ramps(t, x, 0.0, 1.2, 5e-9, 25e-9, True)
    falling = edges.ramps(t, x, 0.0, 1.2, 5e-9, 25e-9, False)
    assert rising == pytest.approx(np.full_like(rising, 80e-12), abs=1e-12)
    assert falling == pytest.approx(np.full_like(falling, 40e-12), abs=1e-12)
    assert edges.worst_ramp(t, x, 0.0, 1.2, 5e-9, 25e-9) == pytest.approx(80e-12, abs=1e-12)
    assert edges.worst_ramp(t, 1.2 - x, 0.0, 1.2, 5e-9, 25e-9) == pytest.approx(80e-12, abs=1e-12)


def test_plateaus_ignore_a_miller_kick():
    print("settled levels of a 0.1 to 1.05 V pulse with a 0.1 V kick before its fall")
    t, x = phase_wave(540e-12, high=0.95)
    x = x + 0.1
    local = t % PERIOD
    x[(local > 0.65e-9) & (local < 0.7e-9)] += 0.1
    low, high = edges.plateaus(t, x, 0.5, 5e-9, 40e-9)
    assert low == pytest.approx(0.1, abs=1e-6)
    assert high == pytest.approx(1.05, abs=1e-6)
    assert edges.high_level(t, x, 0.5, 5e-9, 40e-9) == pytest.approx(1.15, abs=1e-6)
    assert edges.worst_ramp(t, x, low, high, 5e-9, 40e-9) == pytest.approx(40e-12, abs=1e-12)


def test_ramp_of_a_flat_or_garbled_wave():
    print("flat wave, empty swing or non-finite level give no ramp")
    t = np.linspace(0, 50e-9, 1001)
    with pytest.raises(MeasureError):
        edges.worst_ramp(t, np.zeros_like(t), 0.0, 1.2, 0, 50e-9)
    t, x = phase_wave(540e-12)
    with pytest.raises(MeasureError):
        edges.worst_ramp(t, x, 1.2, 0.0, 5e-9, 40e-9)
    with pytest.raises(MeasureError):
        edges.worst_ramp(t, x, 0.0, float("nan"), 5e-9, 40e-9)


def test_duty_error_of_a_clock():
    print("duty error of a clock 20 ps long, then 20 ps short")
    period = PERIOD / 2
    t = np.arange(0, 20 * period, 0.5e-12)
    for error in (20e-12, -20e-12):
        x = np.where(t % period < period / 2 + error, 1.2, 0.0)
        assert edges.duty_error(t, x, 0.6, 2e-9, 20e-9) == pytest.approx(error, abs=1e-12)
    with pytest.raises(MeasureError):
        edges.duty_error(t, np.zeros_like(t), 0.6, 2e-9, 20e-9)
