"""Tests of the wake bench's post-step on synthetic runs"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from alpmix.measure import MeasureError  # noqa: E402

import wake_post  # noqa: E402

VDD = 1.2
PERIOD = 2 / 867.84e6
SPAN = 8 * PERIOD


def wake_run(folder, cm_step=120e-9, current_step=100e-9, input_error=6e-3, drop=None):
    """A receiver enabled at 5 ns whose output common mode steps from 0.25 to 0.30 V and whose
    current steps from 1 to 8 mA, with ready at 190 ns and the input common mode off by
    input_error until 250 ns."""
    t = np.arange(0, 300e-9 + 1e-15, 50e-12)
    table = {"time": t,
             "out_cm": np.where(t >= cm_step, 0.30, 0.25),
             "in_cm": np.where(t < 250e-9, 0.3 + input_error, 0.3),
             "vref": np.full_like(t, 0.35),
             "ready": VDD * np.clip((t - 189.9e-9) / 0.2e-9, 0, 1),
             "idd": np.where(t >= current_step, 8e-3, 1e-3),
             "supply": np.full_like(t, VDD)}
    for index in range(4):
        local = np.mod(t - index * PERIOD / 4, PERIOD)
        table[f"ph{index}"] = np.where((t > 80e-9) & (local < PERIOD / 4), VDD, 0.0)
    if drop:
        del table[drop]
    names = list(table)
    np.savetxt(os.path.join(folder, "wake.dat"), np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.9e")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("cm_step, current_step, wake_ns", [
    (120e-9, 100e-9, 120 + 0.9 * SPAN * 1e9 - 5),
    (100e-9, 120e-9, 120 + (1 - 0.02 * 8 / 7) * SPAN * 1e9 - 5),
])
def test_wake_follows_whichever_settles_last(tmp_path, capsys, cm_step, current_step, wake_ns):
    print(f"common mode steps at {cm_step * 1e9:.0f} ns and current at {current_step * 1e9:.0f} ns")
    wake_run(tmp_path, cm_step, current_step)
    wake_post.main(str(tmp_path))
    printed = figures(capsys.readouterr().out)
    assert printed["wake_ns"] == pytest.approx(wake_ns, abs=0.1)
    assert printed["ready_ns"] == pytest.approx(190.0, abs=0.01)
    assert printed["idd_final_ma"] == pytest.approx(8.0, abs=1e-4)
    assert printed["vref_v"] == pytest.approx(0.35, abs=1e-4)
    assert printed["input_cm_at_ready_v"] == pytest.approx(0.306, abs=1e-4)
    assert printed["input_cm_final_v"] == pytest.approx(0.3, abs=1e-4)
    assert printed["input_cm_error_mv"] == pytest.approx(6.0, abs=0.01)


def test_input_common_mode_off_at_ready(tmp_path):
    print("inputs 12 mV from their final value at ready give no wake figure")
    wake_run(tmp_path, input_error=12e-3)
    with pytest.raises(MeasureError, match="input common mode"):
        wake_post.main(str(tmp_path))


def test_outputs_settling_after_ready(tmp_path):
    print("a common mode that settles at 200 ns, after ready, gives no wake figure")
    wake_run(tmp_path, cm_step=190e-9)
    with pytest.raises(MeasureError):
        wake_post.main(str(tmp_path))


@pytest.mark.parametrize("drop", ["in_cm", "vref", "ready", "ph3"])
def test_missing_column(tmp_path, drop):
    print(f"a run without {drop} gives no wake figure")
    wake_run(tmp_path, drop=drop)
    with pytest.raises(MeasureError):
        wake_post.main(str(tmp_path))


def test_missing_table(tmp_path):
    print("a run that wrote no table gives no wake figure")
    with pytest.raises(MeasureError):
        wake_post.main(str(tmp_path))
