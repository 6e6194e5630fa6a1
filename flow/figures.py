"""Setup slack, hold slack and violations of the routed caetia_ctrl, from one run of the stock flow.

usage: figures.py LOGS REPORTS RESULTS

Each slack is the worst of flow/corners.tcl's per-corner lines and the final report's session
over both corners, which can time a generated clock's latency at the other corner and so
reads more pessimistically."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SESSION_SLACK = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
ELECTRICAL = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")
ROUTING = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__pins")
EARLY_DERATE = 0.95
LATE_DERATE = 1.05
# A slack this large is OpenSTA's infinity: nothing was timed.
UNTIMED = 1e20

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(rf"^(setup|hold)\s+(\S+)\s+({NUMBER})$")
DERATE_LINE = re.compile(rf"^set_timing_derate\s+(-early|-late)\s+({NUMBER})$")


class FigureError(Exception):
    """A report that is missing or can't be read: the check can't run."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"can't read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no metrics object")
    return metrics


def metric(metrics, key, path):
    """A finite number under key; bool, text such as "N/A" and a missing key all fail."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise FigureError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def slack(value, what):
    if abs(value) >= UNTIMED:
        raise FigureError(f"{what} is {value:g}: nothing was timed")
    return value


def corner_slacks(path):
    """{(check, corner): slack in ns}; every line must read, and each check must hold both corners."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FigureError(f"{path}:{number}: can't read {line.strip()!r}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        key = (check, corner)
        if key in slacks:
            raise FigureError(f"{path}:{number}: {check} at {corner} twice")
        slacks[key] = slack(value, f"{path}:{number}: {check} slack at {corner}")
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise FigureError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def check_derates(path):
    factors = {}
    for line in read_text(path).splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            factors[match.group(1)] = float(match.group(2))
    if factors.get("-early", 1.0) > EARLY_DERATE or factors.get("-late", 1.0) < LATE_DERATE:
        raise FigureError(f"{path}: derates {factors}, not {EARLY_DERATE} early and {LATE_DERATE} late")


def figures(logs, reports, results):
    """The three figures as {name: value}, or FigureError."""
    logs, reports, results = Path(logs), Path(reports), Path(results)
    check_derates(results / "6_final.sdc")
    slacks = corner_slacks(reports / "6_corners.rpt")
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)

    worst = {}
    for check in CHECKS:
        session = slack(metric(final, SESSION_SLACK[check], final_path), f"{final_path}: {SESSION_SLACK[check]}")
        worst[check] = min([session] + [slacks[(check, corner)] for corner in CORNERS])
    violations = sum(count(route, key, route_path) for key in ROUTING)
    violations += sum(count(final, key, final_path) for key in ELECTRICAL)
    return {
        "flow.setup_slack_ns": worst["setup"],
        "flow.hold_slack_ns": worst["hold"],
        "flow.violations": violations,
    }


def main(argv):
    if len(argv) != 4:
        print("usage: figures.py LOGS REPORTS RESULTS", file=sys.stderr)
        return 2
    try:
        found = figures(*argv[1:])
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    # signoff adds the bench's name to each printed name
    print(f"setup_slack_ns = {found['flow.setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['flow.hold_slack_ns']:.4f}")
    print(f"violations = {found['flow.violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
