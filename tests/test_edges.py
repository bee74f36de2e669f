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
import pdn  # noqa: E402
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


def sleep_log(high_tia, low_tia):
    lines = []
    for level, tia in (("high", high_tia), ("low", low_tia)):
        for block in pdn.SLEEPING:
            value = tia if block == "tia" else 1e-7
            lines.append(f"{level}_{block} = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_sleep_current_of_each_copy():
    print("sleeping current sums the blocks of each copy")
    text = sleep_log(3e-6, 1e-6)
    assert pdn.sleep_current(text, "high")["total"] == pytest.approx(3.5e-6)
    assert pdn.sleep_current(text, "low")["total"] == pytest.approx(1.5e-6)


def test_sleep_current_missing_or_garbled():
    print("a missing, repeated or garbled block current gives no figure")
    text = sleep_log(3e-6, 1e-6)
    with pytest.raises(MeasureError):
        pdn.sleep_current(text.replace("low_seq", "low_sequence"), "low")
    with pytest.raises(MeasureError):
        pdn.sleep_current(text + "low_seq = 2e-7\n", "low")
    with pytest.raises(MeasureError):
        pdn.sleep_current(text.replace("high_lo = 1.000000e-07", "high_lo = garbled"), "high")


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
