#!/usr/bin/env python3
# ==============================================================================
# bench_times.py
# Time each bench of a sign-off run took
# ==============================================================================
"""Prints the time each bench of a sign-off run took, from its run folders."""
import os
import sys


class TimingError(Exception):
    pass


# first and last file of a run: a deck's, then a command bench's
PAIRS = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def run_seconds(folder):
    """The last file's change less the first's."""
    for first, last in PAIRS:
        a, b = os.path.join(folder, first), os.path.join(folder, last)
        if os.path.isfile(a) and os.path.isfile(b):
            return max(0.0, os.path.getmtime(b) - os.path.getmtime(a))
    raise TimingError(f"{folder}: neither run.sp and run.log nor command.log.cmd and command.log")


def bench_times(spec):
    if not os.path.isdir(spec):
        raise TimingError(f"no folder {spec}")
    out = {}
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        runs = [os.path.join(bdir, r) for r in sorted(os.listdir(bdir))
                if os.path.isdir(os.path.join(bdir, r))]
        if not runs:
            raise TimingError(f"{bdir}: no run folder")
        secs = [run_seconds(r) for r in runs]
        out[bench] = (len(secs), sum(secs), max(secs))
    if not out:
        raise TimingError(f"{spec}: no bench folder")
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        times = bench_times(argv[1])
    except TimingError as e:
        print(f"bench_times: {e}", file=sys.stderr)
        return 1
    # sum: processor time, one thread a run; longest: its share of the wall clock
    for bench, (n, total, longest) in times.items():
        print(f"bench {bench}: {n} runs, {total:.0f} s in all, longest {longest:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
