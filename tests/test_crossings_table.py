# ==============================================================================
# test_crossings_table.py
# Tests of the crossings table tool
# ==============================================================================
"""Tests of tools/crossings_table.py."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings_table as ct  # noqa: E402


def log(bench, corner, figs, rc=0, secs=12):
    line = f"{bench} {corner}: {figs}" if figs is not None else ""
    return (f"command: signoff sim benches/crossings.toml {bench} --corner {corner} -D crossing={corner}\n"
            f"exit: {rc}\nwall_s: {secs}\n{line}\n"
            f"Not a sign-off. Schematic; runs in build/signoff/crossings-{corner}.sim.{bench}/spec\n")


def write(root, corner, bench, text):
    os.makedirs(os.path.join(root, corner), exist_ok=True)
    with open(os.path.join(root, corner, bench + ".log"), "w") as f:
        f.write(text)


def run_main(args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        rc = ct.main(["crossings_table.py"] + args)
    return rc, out.getvalue(), err.getvalue()


class ParseLog(unittest.TestCase):
    def test_known_figures(self):
        figs, secs = ct.parse_log(log("latch_blk", "tt_cold", "latch_read_ok=15, latch_delay_ns=2.5"),
                                  "latch_blk", "tt_cold")
        self.assertEqual(figs, [("latch_read_ok", 15.0), ("latch_delay_ns", 2.5)])
        self.assertEqual(secs, 12.0)

    def test_range(self):
        figs, _ = ct.parse_log(log("d", "tt", "x20=0.1004..1.1007, e=0.09"), "d", "tt")
        self.assertEqual(figs, [("x20", (0.1004, 1.1007)), ("e", 0.09)])
        self.assertEqual(ct.fmt(figs[0][1]), "0.1004..1.101")
        for bad in ("x=1..", "x=2..1", "x=1..2..3"):
            with self.assertRaises(ct.LogError, msg=bad):
                ct.parse_log(log("d", "tt", bad), "d", "tt")

    def test_failed_exit(self):
        with self.assertRaises(ct.LogError):
            ct.parse_log(log("order", "tt", "ngspice: exit code 1; see x", rc=1), "order", "tt")

    def test_no_figure_line(self):
        with self.assertRaises(ct.LogError):
            ct.parse_log(log("order", "tt", None), "order", "tt")

    def test_garbled_value(self):
        for bad in ("a=abc", "a=nan", "a", "=3", "a=1, b"):
            with self.assertRaises(ct.LogError, msg=bad):
                ct.parse_log(log("order", "tt", bad), "order", "tt")

    def test_other_bench_or_corner_not_taken(self):
        with self.assertRaises(ct.LogError):
            ct.parse_log(log("order", "tt_hot", "a=1"), "order", "tt")

    def test_garbled_header(self):
        with self.assertRaises(ct.LogError):
            ct.parse_log("exit: x\nwall_s: 3\norder tt: a=1\n", "order", "tt")
        with self.assertRaises(ct.LogError):
            ct.parse_log("order tt: a=1\n", "order", "tt")


class Table(unittest.TestCase):
    def test_columns_in_both_orders(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "tt_cold", "b", log("b", "tt_cold", "f=1.5"))
            write(root, "tt_hot", "b", log("b", "tt_hot", "f=-3", secs=40))
            for corners in (["tt_cold", "tt_hot"], ["tt_hot", "tt_cold"]):
                rc, out, _ = run_main([root, "--corners"] + corners + ["--benches", "b"])
                self.assertEqual(rc, 0)
                row = [l for l in out.splitlines() if l.startswith("| b | f |")][0]
                cells = [c.strip() for c in row.strip("|").split("|")][2:]
                want = {"tt_cold": "1.5", "tt_hot": "-3"}
                self.assertEqual(cells, [want[c] for c in corners])
                trow = [l for l in out.splitlines() if l.startswith("| b | |")][0]
                tcells = [c.strip() for c in trow.strip("|").split("|")][2:]
                self.assertEqual(tcells, [{"tt_cold": "12", "tt_hot": "40"}[c] for c in corners])

    def test_failed_and_missing_runs_fail(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "tt", "b", log("b", "tt", "f=1"))
            write(root, "ss_cold", "b", log("b", "ss_cold", "ngspice: exit code 1", rc=1))
            rc, out, err = run_main([root, "--corners", "tt", "ss_cold", "ff_hot", "--benches", "b"])
            self.assertEqual(rc, 1)
            row = [l for l in out.splitlines() if l.startswith("| b | f |")][0]
            self.assertIn("FAIL", row)
            self.assertIn("not run", row)
            self.assertIn("b at ff_hot: not run", err)

    def test_hide(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "tt", "b", log("b", "tt", "x20=0.1..1.1, f=2"))
            rc, out, _ = run_main([root, "--corners", "tt", "--benches", "b", "--hide", "x20"])
            self.assertEqual(rc, 0)
            self.assertNotIn("| x20 |", out)
            self.assertIn("| b | f | 2 |", out)

    def test_bad_usage(self):
        for args in (["x", "--corners", "tt"], ["x", "tt", "--corners", "tt", "--benches", "b"],
                     ["x", "--corners", "tt", "--benches", "b", "--corners", "ss_cold"]):
            rc, _, _ = run_main(args)
            self.assertEqual(rc, 2, msg=args)


if __name__ == "__main__":
    unittest.main()
