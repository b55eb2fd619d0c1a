"""SAR flow figures."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_KEY = "detailedroute__route__drc_errors"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
LATENCY = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+latency\s*$")
WARNING = re.compile(r"^(?:Warning|Error|\[WARNING|\[ERROR)")
MISSING_INPUT_DELAY = re.compile(r"^Warning: There (?:is|are) \d+ input ports? missing set_input_delay\.$")
DERATED = "== derated clock latency"
NOMINAL = "== nominal clock latency"

# OpenSTA reports 1e30 for a check that has no path
NO_PATH_NS = 1e6

# RST_N is bounded by set_max_delay alone, so it is the one input without an input delay
ASYNCHRONOUS_INPUTS = ["rst_n"]


def route_violations(path):
    """Detailed-route violations from the flow's metrics of its route stage."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"route metrics unreadable: {path}: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ValueError(f"route metrics {path} hold no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"route metrics {path} give {ROUTE_KEY} = {value!r}")
    return value


def unexpected_warnings(text):
    """Warnings and errors of the timing session, each with the names listed under it, apart from RST_N's."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not WARNING.match(line):
            continue
        names = []
        for following in lines[index + 1:]:
            if not re.match(r"^  \S", following):
                break
            names.append(following.strip())
        if MISSING_INPUT_DELAY.match(line) and names == ASYNCHRONOUS_INPUTS:
            continue
        found.append(" ".join([line.strip()] + names))
    return found


def slack(text, side):
    """The one worst slack (ns) of a side, max or min."""
    values = []
    for line in text.splitlines():
        match = WORST.match(line)
        if match and match[1] == side:
            try:
                values.append(float(match[2]))
            except ValueError as error:
                raise ValueError(f"unparsed slack line {line!r}") from error
    if len(values) != 1:
        raise ValueError(f"expected one 'worst slack {side}' line, found {len(values)}")
    value = values[0]
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise ValueError(f"worst slack {side} is {value}, so no path was timed")
    return value


def latencies(text, heading):
    """The (min, max) clock latency of each edge under a heading."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == heading]
    if len(starts) != 1:
        raise ValueError(f"expected one '{heading}' section, found {len(starts)}")
    found = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("== "):
            break
        match = LATENCY.match(line)
        if match:
            found.append((float(match[1]), float(match[2])))
    if not found:
        raise ValueError(f"no latency line under '{heading}'")
    return found


def derate_pct(text):
    """The smaller of the early and late derates (%) that the clock tree shows."""
    derated = latencies(text, DERATED)
    nominal = latencies(text, NOMINAL)
    if len(derated) != len(nominal):
        raise ValueError(f"{len(derated)} derated latencies against {len(nominal)} nominal ones")
    worst = math.inf
    for (early, late), (nominal_min, nominal_max) in zip(derated, nominal):
        if nominal_min <= 0 or nominal_max <= 0:
            raise ValueError("a nominal clock latency is not positive, so no derate can be read")
        worst = min(worst, 100 * (late / nominal_max - 1), 100 * (1 - early / nominal_min))
    # Round to 0.1 % because the falling edge's latency ratio was seen up to 0.005 % off the derate that was set.
    return round(worst, 1)


def corner_figures(path):
    """Setup slack, hold slack and derate of one corner's timing log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"timing log unreadable: {path}: {error}") from error
    try:
        warnings = unexpected_warnings(text)
        if warnings:
            raise ValueError("the timer warned: " + "; ".join(warnings))
        return {"setup": slack(text, "max"), "hold": slack(text, "min"), "derate": derate_pct(text)}
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def worst(corners):
    """The worst of each figure over the corners, given as (name, figures) pairs."""
    if not corners:
        raise ValueError("no corner was timed")
    return {key: min(figures[key] for _, figures in corners) for key in ("setup", "hold", "derate")}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SAR flow figures")
    parser.add_argument("--route", required=True, help="metrics JSON of the route stage")
    parser.add_argument("--corner", action="append", default=[], help="NAME=timing log, once for each corner")
    options = parser.parse_args(arguments)

    try:
        violations = route_violations(options.route)
        corners = []
        for entry in options.corner:
            name, separator, log = entry.partition("=")
            if not separator or not name or not log:
                raise ValueError(f"--corner wants NAME=LOG, not {entry!r}")
            figures = corner_figures(log)
            print(f"{name} corner: setup {figures['setup']:.4f} ns, hold {figures['hold']:.4f} ns, "
                  f"derate {figures['derate']:.1f} %")
            corners.append((name, figures))
        result = worst(corners)
    except ValueError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {result['setup']:.4f}")
    print(f"hold_slack_ns = {result['hold']:.4f}")
    print(f"derate_pct = {result['derate']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
