#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py
# Register's slack and violation figures from the flow
# ==============================================================================
"""The register's three flow figures, from the stock flow's reports."""
import json
import math
import os
import re
import sys


class FlowFigureError(Exception):
    pass


# --- reports in logs/sky130hd/sar/VARIANT -------------------------------------
REPORT = "6_report.json"
ROUTE = "5_2_route.json"
SETUP_KEY = "finish__timing__setup__ws"                 # ns, the flow's worst corner
HOLD_KEY = "finish__timing__hold__ws"                   # ns
DRC_KEY = "detailedroute__route__drc_errors"            # violations: these two summed
ANTENNA_KEY = "detailedroute__antenna__violating__nets"
# A corner's own timing and the flow's may differ by a few ps (the flow times
# both corners in one session); a corner left out differs by far more here.
AGREE_NS = 0.02
# a corner's own STA log (flow/corner_sta.tcl), slacks in seconds
CORNER_LINE = re.compile(r"^quarc_corner (\S+) setup_s (\S+) hold_s (\S+)\s*$")


def read_json(path):
    """The JSON object in path; a missing, unreadable or garbled file fails."""
    try:
        with open(path, encoding="utf-8") as f:
            data = json.load(f)
    except FileNotFoundError:
        raise FlowFigureError(f"no report {path}")
    except (OSError, UnicodeDecodeError, ValueError) as e:
        raise FlowFigureError(f"{path}: not readable JSON ({e})")
    if not isinstance(data, dict):
        raise FlowFigureError(f"{path}: not a JSON object")
    return data


def number(data, key, where):
    """data[key] as a finite float; a missing key or a non-number fails."""
    if key not in data:
        raise FlowFigureError(f"{where}: no key {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowFigureError(f"{where}: {key} is not a number ({value!r})")
    return float(value)


def count(data, key, where):
    """data[key] as a count (a whole number, not negative)."""
    value = number(data, key, where)
    if value < 0 or value != int(value):
        raise FlowFigureError(f"{where}: {key} is not a count ({value!r})")
    return int(value)


def corner_slacks(text, name):
    """(setup_ns, hold_ns) from one corner's STA log: exactly one
    quarc_corner line, for the corner named, with two finite numbers."""
    found = [m for m in (CORNER_LINE.match(line) for line in text.splitlines()) if m]
    if len(found) != 1:
        raise FlowFigureError(f"corner {name}: {len(found)} quarc_corner lines, not one")
    m = found[0]
    if m.group(1) != name:
        raise FlowFigureError(f"corner {name}: the log times corner {m.group(1)}")
    try:
        setup, hold = float(m.group(2)), float(m.group(3))
    except ValueError:
        raise FlowFigureError(f"corner {name}: slacks are not numbers ({m.group(0)!r})")
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise FlowFigureError(f"corner {name}: slacks are not finite ({m.group(0)!r})")
    return setup * 1e9, hold * 1e9


def worst(values):
    """The lowest (worst) slack of a non-empty list of (name, slack)."""
    if not values:
        raise FlowFigureError("no value to take the worst of")
    return min(values, key=lambda nv: nv[1])


def agreed(kind, flow_ns, corners):
    """The lower of the flow's slack and the corners' worst; they must agree
    within AGREE_NS. corners: {name: slack_ns}."""
    name, corner_ns = worst(sorted(corners.items()))
    if abs(flow_ns - corner_ns) > AGREE_NS:
        raise FlowFigureError(
            f"{kind}: the flow's worst slack {flow_ns:.4f} ns and corner {name}'s "
            f"{corner_ns:.4f} ns (the worst of {', '.join(sorted(corners))}) disagree")
    return min(flow_ns, corner_ns)


def flow_figures(log_dir, corners):
    """The three figures from LOG_DIR's reports, checked against the corners'
    own slacks, corners = {name: (setup_ns, hold_ns)} (at least one)."""
    if not corners:
        raise FlowFigureError("no corner's own timing given")
    report_path = os.path.join(log_dir, REPORT)
    route_path = os.path.join(log_dir, ROUTE)
    report = read_json(report_path)
    route = read_json(route_path)
    setup = number(report, SETUP_KEY, report_path)
    hold = number(report, HOLD_KEY, report_path)
    drc = count(route, DRC_KEY, route_path)
    antenna = count(route, ANTENNA_KEY, route_path)
    return {
        "setup_slack_ns": agreed("setup", setup, {n: s for n, (s, _) in corners.items()}),
        "hold_slack_ns": agreed("hold", hold, {n: h for n, (_, h) in corners.items()}),
        "violations": drc + antenna,
    }


def read_corner(arg):
    """NAME=STA_LOG -> (NAME, (setup_ns, hold_ns))."""
    name, sep, path = arg.partition("=")
    if not sep or not name or not path:
        raise FlowFigureError(f"--corner {arg!r}: not NAME=STA_LOG")
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise FlowFigureError(f"corner {name}: {path} not readable ({e})")
    return name, corner_slacks(text, name)


def main(argv):
    args = argv[1:]
    log_dir, corner_args = None, []
    while args:
        a = args.pop(0)
        if a == "--corner" and args:
            corner_args.append(args.pop(0))
        elif log_dir is None and not a.startswith("-"):
            log_dir = a
        else:
            log_dir = None
            break
    if log_dir is None or not corner_args:
        print("usage: flow_figures.py LOG_DIR --corner NAME=STA_LOG [--corner ...]", file=sys.stderr)
        return 2
    try:
        corners = dict(read_corner(a) for a in corner_args)
        if len(corners) != len(corner_args):
            raise FlowFigureError("a corner is named twice")
        figures = flow_figures(log_dir, corners)
    except FlowFigureError as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 1
    for name in sorted(corners):
        s, h = corners[name]
        print(f"flow_figures: corner {name}: setup slack {s:.4f} ns, hold slack {h:.4f} ns",
              file=sys.stderr)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
