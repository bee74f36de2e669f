"""Wake bench figures from the transient"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, measure, runlog  # noqa: E402

T_EN = 5e-9
PERIOD = 2 / 867.84e6
I_TYPICAL = 6.4e-3
INPUT_CM_LIMIT = 10e-3


def input_cm_error(t, in_cm, ready_at, span):
    """Distance of the TIA input common mode at ready from its final value.

    The reset must leave the inputs at VCM, so a receiver whose inputs are still
    recovering when ready rises gets no wake figure.
    """
    at_ready = measure.mean_over(t, in_cm, ready_at - span, ready_at)
    final = measure.mean_over(t, in_cm, t[-1] - span, t[-1])
    error = abs(at_ready - final)
    if error > INPUT_CM_LIMIT:
        raise measure.MeasureError(f"input common mode is {error * 1e3:.1f} mV from its final value at ready")
    return at_ready, final


def main(folder):
    print(f"reading {folder}/wake.dat")
    data = measure.read_table(os.path.join(folder, "wake.dat"))
    t = data["time"]
    vdd = float(data["supply"][-1])
    gates = [data[f"ph{index}"] for index in range(4)]

    # Apply the wake-up rule
    wake = measure.wake_time(t, data["out_cm"], data["idd"], data["ready"], gates,
                             T_EN, I_TYPICAL, PERIOD)
    ready_at = edges.crossings(t, data["ready"], vdd / 2, True)[0]
    print(f"ready_ns = {ready_at * 1e9:.2f}")

    # Check the input common mode at ready against its final value
    span = 8 * PERIOD
    in_cm, in_cm_final = input_cm_error(t, data["in_cm"], ready_at, span)
    vref = measure.mean_over(t, data["vref"], t[-1] - span, t[-1])
    print(f"input_cm_at_ready_v = {in_cm:.4f}")
    print(f"input_cm_final_v = {in_cm_final:.4f}")
    print(f"vref_v = {vref:.4f}")
    print(f"input_cm_error_mv = {abs(in_cm - in_cm_final) * 1e3:.3f}")
    print(f"idd_final_ma = {measure.mean_over(t, data['idd'], t[-1] - span, t[-1]) * 1e3:.4f}")
    print(f"wake_ns = {wake * 1e9:.2f}")


if __name__ == "__main__":
    runlog.post(main)
