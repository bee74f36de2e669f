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
import pdn_post  # noqa: E402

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


SLEEP_LOW = "sleep lo_low total_ua 6.5 lo_ua 0.2 tia_ua 3 bias_ua 0.5 logic_ua 0.3 ibias_ua 0 seq_ua 0.5\n"
SLEEP_HIGH = "sleep lo_high total_ua 7.25 lo_ua 0.9 tia_ua 3 bias_ua 0.5 logic_ua 0.3 ibias_ua 0 seq_ua 0.5\n"


def test_sleep_states_in_both_orders(tmp_path):
    print("sleeping states read in either order, worst picked")
    for text in (SLEEP_LOW + SLEEP_HIGH, SLEEP_HIGH + SLEEP_LOW):
        write_log(tmp_path, text)
        states = pdn_post.sleep_states(str(tmp_path))
        assert states["lo_high"]["total_ua"] == 7.25
        assert max(values["total_ua"] for values in states.values()) == 7.25


def test_sleep_states_missing_or_garbled(tmp_path):
    print("missing or garbled sleeping state gives no figure")
    write_log(tmp_path, SLEEP_LOW)
    with pytest.raises(MeasureError):
        pdn_post.sleep_states(str(tmp_path))
    write_log(tmp_path, SLEEP_LOW + SLEEP_HIGH.replace("seq_ua 0.5", "seq_ua"))
    with pytest.raises(MeasureError):
        pdn_post.sleep_states(str(tmp_path))
    write_log(tmp_path, SLEEP_LOW + SLEEP_HIGH.replace("0.9", "nan?"))
    with pytest.raises(MeasureError):
        pdn_post.sleep_states(str(tmp_path))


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
