#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py
# Table of each bench's figures by corner
# ==============================================================================
"""The table of `make crossings` and `make corners`, from tools/crossings_run's logs."""
import math
import os
import re
import sys
import tomllib


class LogError(Exception):
    pass


NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
ROW = re.compile(r"^row ([A-Za-z_][A-Za-z0-9_]*), (missed|not measured)\b")


def row_corners(config):
    """{row: its corners, or None for every corner} over a configuration and the
    files it includes (paths from the project's root, as signoff reads them)."""
    root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    rows, todo, seen = {}, [config], set()
    while todo:
        path = todo.pop()
        full = path if os.path.isabs(path) else os.path.join(root, path)
        if full in seen:
            continue
        seen.add(full)
        try:
            with open(full, "rb") as f:
                data = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise LogError(f"cannot read {path}: {e}")
        inc = data.get("include", [])
        todo += [inc] if isinstance(inc, str) else list(inc)
        for spec in data.get("spec", []):
            if "name" not in spec:
                raise LogError(f"a row without a name in {path}")
            rows[spec["name"]] = spec.get("corners")
    return rows


def parse_log(text, bench, corner, rows=None):
    """Returns (figures, seconds, notes): figures in printed order, a list of
    (name, value); notes name rows that signoff sim judged at a corner outside
    their own (rows: row_corners's map), which are no failure of the run.
    Raises LogError for a failed or garbled run."""
    head = {}
    figline = None
    judged = []
    prefix = f"{bench} {corner}: "
    for line in text.splitlines():
        for key in ("command", "exit", "wall_s"):
            if line.startswith(key + ": ") and key not in head:
                head[key] = line[len(key) + 2:].strip()
        if line.startswith(prefix) and figline is None:
            figline = line[len(prefix):].strip()
        m = ROW.match(line)
        if m:
            judged.append((m.group(1), m.group(2)))
    if "exit" not in head or "wall_s" not in head:
        raise LogError("no exit status or time in the log")
    try:
        rc = int(head["exit"])
        secs = float(head["wall_s"])
    except ValueError:
        raise LogError("garbled exit status or time")
    notes = []
    if rc != 0:
        # a run whose only faults are rows missed outside their own corners
        outside = [r for r, how in judged
                   if how == "missed" and rows is not None and rows.get(r) and corner not in rows[r]]
        if rc != 1 or not judged or len(outside) != len(judged):
            raise LogError(f"exit {rc}" + (f": {figline}" if figline else ""))
        notes = [f"{r} (a row at {', '.join(rows[r])} only) missed here" for r in outside]
    if figline is None:
        raise LogError("no figure line")
    figures = []
    for item in figline.split(", "):
        name, sep, value = item.partition("=")
        name = name.strip()
        if not sep or not NAME.match(name):
            raise LogError(f"not a figure: {item!r}")
        parts = value.split("..")
        if len(parts) > 2:
            raise LogError(f"not a number: {item!r}")
        try:
            nums = tuple(float(x) for x in parts)
        except ValueError:
            raise LogError(f"not a number: {item!r}")
        if any(math.isnan(x) for x in nums) or (len(nums) == 2 and nums[0] > nums[1]):
            raise LogError(f"not a number: {item!r}")
        figures.append((name, nums[0] if len(nums) == 1 else nums))
    return figures, secs, notes


def fmt(v):
    if isinstance(v, tuple):
        return "..".join(fmt(x) for x in v)
    if v == int(v) and abs(v) < 1e6:
        return str(int(v))
    return f"{v:.4g}"


def collect(logdir, corners, benches, rows=None):
    """Returns {(bench, corner): (figures, seconds, notes) or an error string}."""
    out = {}
    for b in benches:
        for c in corners:
            p = os.path.join(logdir, c, b + ".log")
            if not os.path.isfile(p):
                out[(b, c)] = "not run"
                continue
            with open(p) as f:
                text = f.read()
            try:
                out[(b, c)] = parse_log(text, b, c, rows)
            except LogError as e:
                out[(b, c)] = "FAIL (" + str(e) + ")"
    return out


def table(results, corners, benches, hide=()):
    lines = ["| bench | figure | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for b in benches:
        names = []
        for c in corners:
            r = results[(b, c)]
            if isinstance(r, tuple):
                for n, _ in r[0]:
                    if n not in names and n not in hide:
                        names.append(n)
        for n in names:
            cells = []
            for c in corners:
                r = results[(b, c)]
                if isinstance(r, str):
                    cells.append(r)
                else:
                    vals = [v for k, v in r[0] if k == n]
                    cells.append(" / ".join(fmt(v) for v in vals) if vals else "-")
            lines.append(f"| {b} | {n} | " + " | ".join(cells) + " |")
        if not names:
            lines.append(f"| {b} | (run) | " + " | ".join(results[(b, c)] for c in corners) + " |")
    lines.append("")
    lines.append("| bench | wall-clock s | " + " | ".join(corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    for b in benches:
        cells = []
        for c in corners:
            r = results[(b, c)]
            cells.append(fmt(r[1]) if isinstance(r, tuple) else "-")
        lines.append(f"| {b} | | " + " | ".join(cells) + " |")
    notes = [f"- {b} at {c}: {n}" for b in benches for c in corners
             if isinstance(results[(b, c)], tuple) for n in results[(b, c)][2]]
    if notes:
        lines += ["", "Rows that signoff sim judged outside their own corners (no failure):"] + notes
    return "\n".join(lines)


# --- the command --------------------------------------------------------------
# printed on bad usage
USAGE = """Prints the table of `make crossings` (and `make corners`): each bench's
figures by corner, from the logs that tools/crossings_run writes.

Usage: crossings_table.py LOGDIR --corners C1 ... --benches B1 ... [--hide N1 ...]
                          [--config CONFIG]

LOGDIR/CORNER/BENCH.log holds the command, its exit status, its wall-clock
seconds and what `signoff sim` printed, whose figure line reads
"BENCH CORNER: name=number, name=number" (a name printed more than once,
as by a .meas in a loop, shows as "least..greatest"). A row a figure, a column a corner;
a failed run (non-zero exit, no figure line, a value that is not a number)
shows as FAIL in its column, a missing log as "not run". --hide leaves out
figures of those names (a deck's intermediate .meas values, which signoff
prints too); a run is still judged on all it printed. Then each run's
time. signoff sim judges every row at the corner it runs, whatever the
row's own corners: with --config (the configuration that the runs used,
its includes followed), a run whose only faults are rows missed outside
their own corners is no failure, and those rows are listed under the table.
Exit status 1 when any run failed or is missing, 2 on bad usage.
"""


def main(argv):
    args = argv[1:]
    if len(args) < 5 or "--corners" not in args or "--benches" not in args:
        print(USAGE, file=sys.stderr)
        return 2
    logdir = args[0]
    lists = {}
    key = None
    for a in args[1:]:
        if a in ("--corners", "--benches", "--hide", "--config"):
            key = a
            if key in lists:
                print(f"crossings_table: {a} given twice", file=sys.stderr)
                return 2
            lists[key] = []
        elif key is None:
            print(f"crossings_table: unexpected {a}", file=sys.stderr)
            return 2
        else:
            lists[key].append(a)
    corners, benches = lists.get("--corners", []), lists.get("--benches", [])
    hide = set(lists.get("--hide", []))
    if not corners or not benches:
        print("crossings_table: no corner or no bench given", file=sys.stderr)
        return 2
    config = lists.get("--config")
    if config is not None and len(config) != 1:
        print("crossings_table: --config takes one file", file=sys.stderr)
        return 2
    try:
        rows = row_corners(config[0]) if config else None
    except LogError as e:
        print(f"crossings_table: {e}", file=sys.stderr)
        return 2
    results = collect(logdir, corners, benches, rows)
    print("Each run: signoff sim benches/crossings.toml BENCH --corner CORNER -D crossing=CORNER")
    print()
    print(table(results, corners, benches, hide))
    bad = sorted(k for k, r in results.items() if isinstance(r, str))
    for b, c in bad:
        print(f"crossings: {b} at {c}: {results[(b, c)]}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
