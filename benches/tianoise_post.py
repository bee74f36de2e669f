"""Least saturation margin of the TIA from the tianoise bench's log"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import runlog  # noqa: E402
from alpmix.measure import MeasureError  # noqa: E402

# Signal path, common-mode sink and trim, CMFB amplifier; diodes are saturated by construction
MARGIN_DEVICES = ("xnop", "xnon", "xnfx", "xnct", "xnco", "xptail", "xpinp", "xpinn", "xpop", "xpon",
                  "xpct1", "xpct2", "xpcs", "xpcr")


def least_margin(text):
    """The device with the least Vds - Vdsat, and that margin in mV."""
    margins = runlog.printed(text, [f"margin_{device}_mv" for device in MARGIN_DEVICES])
    name = min(margins, key=margins.get)
    return name[len("margin_"):-len("_mv")], margins[name]


def main(folder):
    device, margin = least_margin(runlog.run_log(folder))
    print(f"least Vds - Vdsat in {device}")
    print(f"tia_margin_mv = {margin:.2f}")


if __name__ == "__main__":
    runlog.post(main)
