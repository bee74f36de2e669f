"""The loop bench on a copy with its loop-gain sign flipped"""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "loop_gain_sign_flipped.patch")
SKIPPED = {".git", "build", "__pycache__", ".pytest_cache"}


def copy_project(target):
    """Copy the project's sources, without its build folder, to target."""
    shutil.copytree(ROOT, target, ignore=lambda folder, names: [name for name in names if name in SKIPPED])


def loop_margins(project, out):
    """Run the loop bench at typical on the schematics and return the margins it printed."""
    for tool in ("signoff", "ngspice", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path, so the loop bench can't run")
    done = subprocess.run(["signoff", "sim", "signoff/alpmix.toml", "loop", "--corner", "typical", "--schematic",
                           "--out", out], cwd=project, capture_output=True, text=True, timeout=600)
    print(done.stdout[-2000:])
    values = os.path.join(project, out, "spec", "values.csv")
    if not os.path.exists(values):
        pytest.fail(f"the loop bench wrote no table:\n{done.stdout}\n{done.stderr}")
    margins = {}
    with open(values) as table:
        for line in table:
            row, corner, value, *_ = line.rstrip("\n").split(",")
            if corner == "typical" and row in ("tia_stability", "cmfb_stability") and value:
                margins[row] = float(value)
    return margins


def test_flipped_loop_gives_no_differential_margin(tmp_path):
    print("copying the project")
    project = tmp_path / "alpmix"
    copy_project(project)

    print("running the loop bench as it is")
    clean = loop_margins(project, "build/clean")
    assert 45 < clean.get("tia_stability", 0) < 180
    assert 45 < clean.get("cmfb_stability", 0) < 180

    print("running it again with the loop-gain sign flipped")
    with open(PATCH) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=project, stdin=patch, check=True)
    flipped = loop_margins(project, "build/flipped")
    assert "tia_stability" not in flipped
