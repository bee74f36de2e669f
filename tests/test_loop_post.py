"""Tests of the loop bench's phase margins"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from alpmix.measure import MeasureError  # noqa: E402

import loop_post  # noqa: E402


def loop_log(dm=(-8.5, 28.9, -118.3), cm=(-22.3, 39.1, -112.0), drop=None):
    lines = []
    for loop, (phase, gain, unity) in (("dm", dm), ("cm", cm)):
        lines += [f"{loop}_lf_phase_deg = {phase}", f"{loop}_lf_gain_db = {gain}", f"{loop}_unity_phase_deg = {unity}"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"


def test_margins_of_negative_feedback():
    print("loops at -8.5 and -22.3 degrees at 100 kHz, -118.3 and -112 at unity")
    figures = loop_post.loop_figures(loop_log())
    assert figures["dm_phase_margin_deg"] == pytest.approx(61.7)
    assert figures["cm_phase_margin_deg"] == pytest.approx(68.0)


def test_margin_of_an_unwrapped_phase():
    print("a phase that starts at 352 degrees is taken from 360")
    assert loop_post.phase_margin(352, 20, 241.7) == pytest.approx(61.7)


def test_flipped_sign_gives_no_margin():
    print("the differential loop with its sign flipped reads 171.5 degrees at 100 kHz")
    with pytest.raises(MeasureError):
        loop_post.loop_figures(loop_log(dm=(171.5, 28.9, 61.7)))

    print("a common-mode loop at -190 degrees is positive feedback too")
    with pytest.raises(MeasureError):
        loop_post.loop_figures(loop_log(cm=(-190.0, 39.1, -300.0)))
    with pytest.raises(MeasureError):
        loop_post.phase_margin(178.0, 20.0, -30.0)

    print("the flipped loop's own crossing would have read 241.7 degrees")
    with pytest.raises(MeasureError):
        loop_post.phase_margin(-188.5, 28.9, 61.7)


@pytest.mark.parametrize("unity", [-181.0, 5.0, 0.0])
def test_margin_outside_0_to_180_gives_none(unity):
    print(f"a crossing at {unity} degrees gives a margin outside 0 to 180, so no figure")
    with pytest.raises(MeasureError):
        loop_post.phase_margin(-3.0, 30.0, unity)


def test_wrapped_angles():
    print("angles wrap into -180 to 180, 180 included")
    for angle, expected in ((241.7, -118.3), (-181.0, 179.0), (180.0, 180.0), (-180.0, 180.0), (360.0, 0.0)):
        assert loop_post.wrapped(angle) == pytest.approx(expected)


def test_loop_without_gain():
    print("a loop with -2 dB at 100 kHz has no crossing to read")
    with pytest.raises(MeasureError):
        loop_post.phase_margin(-3.0, -2.0, -120.0)


@pytest.mark.parametrize("drop", ["dm_lf_phase_deg", "cm_unity_phase_deg", "dm_lf_gain_db"])
def test_missing_line(drop):
    print(f"a log without {drop} gives no margin")
    with pytest.raises(MeasureError):
        loop_post.loop_figures(loop_log(drop=drop))
