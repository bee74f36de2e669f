"""Shared reading of a bench run folder"""

import math
import os
import re
import sys

from alpmix.decks import check_log
from alpmix.measure import MeasureError, read_table


def run_folder():
    """Return the folder of the run that signoff is post-processing."""
    return os.environ.get("SIGNOFF_DIR", ".")


def run_log(folder):
    """Text of the deck's ngspice log in the run folder."""
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as log:
        return log.read()


def ngspice_seconds(folder):
    """Return the analysis time that ngspice's rusage reported in the run log.

    A reset starts the count again, so a deck that runs several circuits prints it after each,
    and the lines add up.
    """
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", run_log(folder))
    if not found:
        raise MeasureError("no rusage line in the run log")
    return sum(float(value) for value in found)


def printed(text, names):
    """Last value printed as 'name = number' in a log, for each of names."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise MeasureError(f"the log prints no {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise MeasureError(f"{name} = {values[-1]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        found[name] = value
    return found


def table_figures(table, figures, digits=4):
    """Return a bench's post-step: read its wrdata table from the run folder and print its figures."""
    def step(folder):
        path = os.path.join(folder, table)
        print(f"reading {path}")
        for name, value in figures(read_table(path)).items():
            print(f"{name} = {value:.{digits}f}")
    return step


def post(figures):
    """Run a bench's figures on its run folder; print no figure, and fail, when one cannot be given.

    The deck's log is checked first, so that a run with a fallback operating point, an aborted
    analysis or a failed meas gives no figure even where its tables look whole.
    """
    folder = run_folder()
    try:
        check_log(run_log(folder), "the deck's run")
        figures(folder)
        print(f"ngspice_s = {ngspice_seconds(folder):.1f}")
    except MeasureError as error:
        print(f"no figure: {error}")
        sys.exit(1)
