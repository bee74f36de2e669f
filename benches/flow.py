"""Sequencer place-and-route bench"""

import json
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DESIGN = os.path.join("ihp-sg13g2", "alpmix_sequencer", "base")
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
SLACK_AGREEMENT = 0.006


class FlowError(RuntimeError):
    """The flow's reports give no figure."""


def read(path):
    if not os.path.exists(path):
        raise FlowError(f"{path} is missing")
    with open(path) as source:
        return source.read()


def metric(metrics, key):
    """Return one number from a flow metrics file."""
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return float(value)


def route_drc_count(text):
    """Count the detailed router's violations in its DRC report."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def layout_rule_items(text):
    """Count the items of a KLayout rule database, as (rule items, density items).

    Density and coverage rules are judged on the whole chip after fill, so they are counted apart.
    """
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError("the layout rule database is garbled")
    density = set()
    for name, description in re.findall(
            r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", text, re.DOTALL):
        if re.search(r"density|coverage", description, re.IGNORECASE):
            density.add(name)
    rules = flagged = 0
    for item in re.findall(r"<item>(.*?)</item>", text, re.DOTALL):
        category = re.search(r"<category>'?(.*?)'?</category>", item)
        if not category:
            raise FlowError("a layout rule item names no rule")
        multiplicity = re.search(r"<multiplicity>(\d+)</multiplicity>", item)
        count = int(multiplicity.group(1)) if multiplicity else 1
        if category.group(1) in density:
            flagged += count
        else:
            rules += count
    return rules, flagged


def worst_path(report, kind):
    """Return (corner, slack) of the worst path that report_checks printed for max or min delay."""
    heading = f"report_checks -path_delay {kind}\n"
    start = report.find(heading)
    if start < 0:
        raise FlowError(f"the final report has no report_checks -path_delay {kind}")
    section = report[start + len(heading):].split("=" * 20, 1)[0]
    corner = re.search(r"^Corner: (\S+)", section, re.MULTILINE)
    slack = re.search(r"^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)", section, re.MULTILINE)
    if not corner or not slack:
        raise FlowError(f"no corner or slack in the {kind} path report")
    if corner.group(1) not in CORNERS:
        raise FlowError(f"the {kind} path was timed at corner {corner.group(1)}")
    return corner.group(1), float(slack.group(1))


def check_derates(sdc):
    """Fail unless the final constraints carry the 5% derates."""
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate\s+-{edge}\s+([0-9.]+)\s*$", sdc, re.MULTILINE)
        if not found or abs(float(found[-1]) - factor) > 1e-6:
            raise FlowError(f"the final constraints lack set_timing_derate -{edge} {factor}")


def figures(work):
    """Read the routing and timing figures from a finished flow's folder."""
    logs = os.path.join(work, "logs", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)
    results = os.path.join(work, "results", DESIGN)

    # Routing and layout rules
    route = json.loads(read(os.path.join(logs, "5_2_route.json")))
    drc_errors = metric(route, "detailedroute__route__drc_errors")
    antenna_nets = metric(route, "detailedroute__antenna__violating__nets")
    listed = route_drc_count(read(os.path.join(reports, "5_route_drc.rpt")))
    if listed != drc_errors:
        raise FlowError(f"the route DRC report lists {listed} violations, the metrics {drc_errors:.0f}")
    rules, density = layout_rule_items(read(os.path.join(reports, "6_drc.lyrdb")))

    # Worst slack over both corners, and the corner that set it
    final = json.loads(read(os.path.join(logs, "6_report.json")))
    report = read(os.path.join(reports, "6_finish.rpt"))
    check_derates(read(os.path.join(results, "6_final.sdc")))
    values = {
        "route_violations": drc_errors + antenna_nets + rules,
        "route_drc_errors": drc_errors,
        "antenna_nets": antenna_nets,
        "layout_rule_items": rules,
        "density_items": density,
        "cells": metric(final, "finish__design__instance__count__stdcell"),
    }
    corners = {}
    for name, kind, key in (("setup", "max", "finish__timing__setup__ws"),
                            ("hold", "min", "finish__timing__hold__ws")):
        slack = metric(final, key)
        corner, printed = worst_path(report, kind)
        if abs(printed - slack) > SLACK_AGREEMENT:
            raise FlowError(f"{name} slack {slack:.3f} ns in the metrics, {printed:.2f} ns in the path report")
        values[f"{name}_slack_ns"] = slack
        corners[name] = corner
    return values, corners


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    work = os.path.join(folder, "orfs")
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")

        # Run the flow with its log in the run folder
        print(f"running flow/run.sh in {work}")
        log_path = os.path.join(folder, "flow.log")
        os.makedirs(folder, exist_ok=True)
        with open(log_path, "w") as log:
            result = subprocess.run(["sh", os.path.join(ROOT, "flow", "run.sh"), work],
                                    stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
        if result.returncode != 0:
            sys.stderr.write(read(log_path)[-3000:])
            raise FlowError(f"the flow exited with {result.returncode}, see {log_path}")

        values, corners = figures(work)
    except (FlowError, OSError, ValueError) as error:
        print(f"no figure: {error}")
        sys.exit(1)

    for name, corner in corners.items():
        print(f"worst {name} slack at the {corner} corner")
    for name in ("route_drc_errors", "antenna_nets", "layout_rule_items", "density_items", "cells"):
        print(f"{name} = {values[name]:.0f}")
    print(f"route_violations = {values['route_violations']:.0f}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
