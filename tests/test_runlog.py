"""Tests of the run-log checks that every bench applies"""

import os
import shutil

import pytest

from alpmix import decks, runlog
from alpmix.measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "logs")
UNSOUND = {
    "transient_op.log": "transient one",
    "transient_op_failed.log": "transient one",
    "timestep_too_small.log": "aborted",
    "no_simulation.log": "failed",
    "interrupted.log": "stopped early",
    "interrupted_by_error.log": "stopped early",
    "meas_failed.log": "failed meas",
    "dot_meas_failed.log": "failed meas",
}


def case(name):
    with open(os.path.join(CASES, name)) as log:
        return log.read()


def test_clean_log_passes():
    print("a log with gmin stepping that completed passes")
    decks.check_log(case("clean.log"), "clean")
    decks.check_log(case("clean.log"), "clean", paused=True)


@pytest.mark.parametrize("name", sorted(UNSOUND))
def test_unsound_log_fails(name):
    print(f"{name} gives no figure")
    with pytest.raises(MeasureError, match=UNSOUND[name]):
        decks.check_log(case(name), name)


def test_pause_passes_only_in_a_paused_session():
    print("a requested pause passes in the leak session, an interruption by an error never")
    decks.check_log(case("interrupted.log"), "session", paused=True)
    with pytest.raises(MeasureError):
        decks.check_log(case("interrupted_by_error.log"), "session", paused=True)
    with pytest.raises(MeasureError):
        decks.check_log(case("transient_op.log"), "session", paused=True)


@pytest.mark.parametrize("name", ["transient_op.log", "timestep_too_small.log", "meas_failed.log"])
def test_post_step_fails_on_an_unsound_log(tmp_path, monkeypatch, capsys, name):
    print(f"a post-step over {name} exits 1 before it reads its tables")
    shutil.copy(os.path.join(CASES, name), tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    read = []
    with pytest.raises(SystemExit) as stop:
        runlog.post(read.append)
    assert stop.value.code == 1
    assert read == []
    assert "no figure" in capsys.readouterr().out


def test_post_step_of_a_clean_log(tmp_path, monkeypatch, capsys):
    print("a post-step over a clean log prints its figures and the ngspice time")
    shutil.copy(os.path.join(CASES, "clean.log"), tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runlog.post(lambda folder: print("figure = 1.0"))
    out = capsys.readouterr().out
    assert "figure = 1.0\n" in out and "ngspice_s = 3.6\n" in out


def test_post_step_without_a_log(tmp_path, monkeypatch):
    print("a post-step with no run.log fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        runlog.post(lambda folder: None)


def test_ngspice_seconds_add_up_over_resets(tmp_path):
    print("two circuits of one deck, 300 and 450 s, give 750 s")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 300\nreset\n"
                                      "Total analysis time (seconds) = 450.5\n")
    assert runlog.ngspice_seconds(str(tmp_path)) == pytest.approx(750.5)


def test_printed_values():
    print("the last printed value of each name, or none")
    text = "a_db = 1.5\nb_deg = -118.32\na_db = 2.5\nnote: c = 3\nbad = 1.2.3\nnan_value = nan\n"
    assert runlog.printed(text, ["a_db", "b_deg"]) == {"a_db": 2.5, "b_deg": -118.32}
    for name in ("c", "bad", "nan_value", "missing"):
        with pytest.raises(MeasureError):
            runlog.printed(text, [name])
