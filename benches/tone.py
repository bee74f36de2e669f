"""Tone bench: the receiver on transistors against the model's gain"""

import os
import re
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import model as model_bench  # noqa: E402
import tone_post  # noqa: E402
from alpmix import measure, runlog  # noqa: E402
from alpmix.decks import simulate  # noqa: E402


def gain_error(model_db, transistor_db):
    """Magnitude of the model's gain less the transistors' gain, in dB."""
    for name, value in (("model gain", model_db), ("transistor gain", transistor_db)):
        if not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
            raise measure.MeasureError(f"{name} {value!r} is not a finite number")
    return abs(model_db - transistor_db)


def main():
    folder = runlog.run_folder()
    try:
        temp = model_bench.corner_temperature()

        # Convert the tone on transistors
        text = simulate(folder, "tone")
        path = os.path.join(folder, "tone.dat")
        print(f"reading {path}")
        figures = tone_post.tone_figures(measure.read_table(path))
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")

        # Feed the model from block runs at the same corner
        switch, tia, block_seconds = model_bench.run_blocks(folder)
        _, gain = model_bench.estimates(switch, tia, temp)
        print("model figures are estimates of the four-path model, fed by block runs at this corner")
        print(f"rsw_ohm = {switch['rsw_ohm']:.4f}")
        print(f"window = {switch['window']:.4f}")
        print(f"model_zin_re_ohm = {gain['zin'].real:.4f}")
        print(f"model_zin_im_ohm = {gain['zin'].imag:.4f}")
        print(f"model_gain_db = {gain['gain_db']:.4f}")
        print(f"gain_difference_db = {gain['gain_db'] - figures['gain_db']:.4f}")
        print(f"gain_error_db = {gain_error(gain['gain_db'], figures['gain_db']):.4f}")
        seconds = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)]
        if not seconds:
            raise measure.MeasureError("no rusage line in the tone log")
        print(f"ngspice_s = {seconds[-1] + block_seconds:.1f}")
    except (measure.MeasureError, ValueError) as error:
        print(f"no figure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
