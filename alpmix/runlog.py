"""Shared reading of a bench run folder"""

import os
import re
import sys

from alpmix.measure import MeasureError, read_table


def run_folder():
    """Return the folder of the run that signoff is post-processing."""
    return os.environ.get("SIGNOFF_DIR", ".")


def ngspice_seconds(folder):
    """Return the analysis time that ngspice's rusage reported in the run log."""
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as log:
        found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read())
    if not found:
        raise MeasureError("no rusage line in the run log")
    return float(found[-1])


def table_figures(table, figures, digits=4):
    """Return a bench's post-step: read its wrdata table from the run folder and print its figures."""
    def step(folder):
        path = os.path.join(folder, table)
        print(f"reading {path}")
        for name, value in figures(read_table(path)).items():
            print(f"{name} = {value:.{digits}f}")
    return step


def post(figures):
    """Run a bench's figures on its run folder; print no figure, and fail, when one cannot be given."""
    folder = run_folder()
    try:
        figures(folder)
        print(f"ngspice_s = {ngspice_seconds(folder):.1f}")
    except MeasureError as error:
        print(f"no figure: {error}")
        sys.exit(1)
