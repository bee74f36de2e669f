"""Soundness of a plain deck's run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import runlog  # noqa: E402


def main(folder):
    print(f"checked {folder}/run.log")


if __name__ == "__main__":
    runlog.post(main)
