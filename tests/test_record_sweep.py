"""Tests of the sweep record"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import record_sweep  # noqa: E402

LOG = """tone ss_high: gain_db=27.5, s11_db=-11.2
tone sf: no line 'name = number' was printed
row gain, met on the schematic: 27.5 dB (at least 26) at ss_high
loop ss_high: dm_phase_margin_deg=61.0
Not a sign-off.
"""


def test_read_runs_keeps_figures_and_failures(tmp_path):
    print("summary lines become figures, a failed run keeps its message")
    path = tmp_path / "sweep.log"
    path.write_text(LOG)
    runs = record_sweep.read_runs(str(path))
    assert runs["tone"]["ss_high"] == {"gain_db": "27.5", "s11_db": "-11.2"}
    assert runs["tone"]["sf"].startswith("no line")
    assert runs["loop"]["ss_high"]["dm_phase_margin_deg"] == "61.0"
    assert "row" not in runs
    lines = record_sweep.table("tone", ["ss_high", "sf", "fs"], runs["tone"])
    assert "     - no figure" in lines and "     - not run" in lines


def test_read_runs_of_an_empty_log(tmp_path):
    print("a log with no summary line fails")
    path = tmp_path / "sweep.log"
    path.write_text("Not a sign-off.\n")
    with pytest.raises(SystemExit):
        record_sweep.read_runs(str(path))


def test_rows_keep_their_judgement_and_spread(tmp_path):
    print("the row lines of the log are kept as signoff printed them")
    path = tmp_path / "sweep.log"
    path.write_text(LOG)
    assert record_sweep.read_rows(str(path)) == [
        "gain, met on the schematic: 27.5 dB (at least 26) at ss_high"]


def test_extracted_cells_from_the_run_folders(tmp_path):
    print("the cells marked as extracted in the run folders are named, and none without a folder")
    folder = tmp_path / "spec" / "tone" / "sf"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench tone\n* alpmix_switch_array, extracted by Magic\n")
    last = f"Not a sign-off. Schematic of alpmix_tia; runs in {tmp_path / 'spec'}"
    assert record_sweep.extracted_cells(last) == ["alpmix_switch_array"]
    assert record_sweep.extracted_cells("Not a sign-off.") == []
