"""Phase margins of the TIA loops from the loop bench's log"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import runlog  # noqa: E402
from alpmix.measure import MeasureError  # noqa: E402

LOOPS = {"dm": "differential", "cm": "common-mode"}


def wrapped(degrees):
    """An angle in (-180, 180]."""
    return -((180 - degrees) % 360 - 180)


def phase_margin(lf_phase, lf_gain_db, unity_phase, name="loop"):
    """Phase margin of a loop gain whose phase reads lf_phase at 100 kHz and unity_phase where |T| = 1.

    A margin is given only for negative feedback at low frequency, where T has gain and lies within
    90 degrees of the positive real axis, and only between 0 and 180 degrees. A loop whose sign is
    flipped would otherwise read about 240 degrees and pass.
    """
    if not lf_gain_db > 0:
        raise MeasureError(f"the {name} loop has {lf_gain_db:.1f} dB of gain at 100 kHz, so no crossing to read")
    if abs(wrapped(lf_phase)) >= 90:
        raise MeasureError(f"the {name} loop gain reads {lf_phase:.1f} degrees at 100 kHz, which is positive feedback")
    turns = lf_phase - wrapped(lf_phase)
    margin = 180 + unity_phase - turns
    if not 0 < margin < 180:
        raise MeasureError(f"the {name} loop's phase margin of {margin:.1f} degrees lies outside 0 to 180")
    return margin


def loop_figures(text):
    """Both phase margins, by figure name, from the text of the deck's log."""
    names = [f"{loop}_{part}" for loop in LOOPS for part in ("lf_phase_deg", "lf_gain_db", "unity_phase_deg")]
    values = runlog.printed(text, names)
    return {f"{loop}_phase_margin_deg": phase_margin(values[f"{loop}_lf_phase_deg"], values[f"{loop}_lf_gain_db"],
                                                     values[f"{loop}_unity_phase_deg"], name)
            for loop, name in LOOPS.items()}


def main(folder):
    print(f"reading {folder}/run.log")
    for name, value in loop_figures(runlog.run_log(folder)).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    runlog.post(main)
