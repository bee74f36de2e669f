"""Deck assembly and ngspice runs for the command benches"""

import os
import re
import subprocess

from alpmix import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def expand(path, folder):
    """Return a deck's text with $ROOT set, the project's includes inlined and the sequencer linked."""
    lines = []
    with open(path) as deck:
        for line in deck:
            line = line.replace("$ROOT", ROOT)
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match and match.group(1).startswith(ROOT):
                lines.append(expand(match.group(1), folder))
            else:
                lines.append(link_cosim(line, folder))
    return "".join(lines)


def link_cosim(line, folder):
    """Point a d_cosim model at a link in the run folder.

    ngspice lowers the case of the model line, so an absolute path with capitals would miss its file.
    """
    match = re.search(r'sim_args=\["([^"]+)"\]', line)
    if not match:
        return line
    target = match.group(1)
    if not os.path.isfile(target):
        raise measure.MeasureError(f"{target}: no such file for d_cosim")
    name = "cosim_" + os.path.basename(target).lower()
    link = os.path.join(folder, name)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(target, link)
    return line.replace(match.group(0), f'sim_args=["./{name}"]')


# Lines of an ngspice log that void a run, by what they show
UNSOUND = (
    ("an operating point that fell back to a transient one", r"transient op"),
    ("an operating point that failed", r"operating point (could not be simulated|failed)|solution failed"),
    ("an aborted analysis", r"simulation\(s\) aborted|simulation aborted|timestep too small|no simulations run"),
    ("an analysis that stopped early", r"simulation interrupted|pause requested"),
    ("a failed meas", r"^\s*\.?meas(ure)?\b.*\bfailed|measure\s+'.*'\s+failed"),
    ("an error", r"^\s*error"),
)


def check_log(text, deck, paused=False):
    """Fail on a log that shows a run unfit for a figure.

    A paused session (the leak command's) stops its transient on purpose, so there the pause
    and the interruption that follows it are allowed, and only an interruption due to an error
    fails.
    """
    for what, pattern in UNSOUND:
        for match in re.finditer(f"(?im)^.*(?:{pattern}).*$", text):
            line = match.group(0).strip()
            if paused and what == "an analysis that stopped early" and "error" not in line.lower():
                continue
            raise measure.MeasureError(f"{deck} shows {what}: {line}")


def simulate(folder, name):
    """Run one deck of benches/ on the netlist and models that signoff supplies."""
    text = expand(os.path.join(ROOT, "benches", f"{name}.sp"), folder)
    title, body = text.split("\n", 1)
    if "PDK_ROOT" not in os.environ:
        raise measure.MeasureError("PDK_ROOT is not set, so the kit's cells can't be found")
    header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
              f".include {os.path.join(os.environ['PDK_ROOT'], KIT_CELLS)}"]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as out:
        out.write("\n".join([title, *header, body]))
    log = os.path.join(folder, f"{name}.log")
    print(f"running ngspice on {deck}")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {deck}; see {log}")
    check_log(text, deck)
    return text
