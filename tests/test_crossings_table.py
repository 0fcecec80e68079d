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
        figs, secs, notes = ct.parse_log(log("latch_blk", "tt_cold", "latch_read_ok=15, latch_delay_ns=2.5"),
                                         "latch_blk", "tt_cold")
        self.assertEqual(notes, [])
        self.assertEqual(figs, [("latch_read_ok", 15.0), ("latch_delay_ns", 2.5)])
        self.assertEqual(secs, 12.0)

    def test_range(self):
        figs, _, _ = ct.parse_log(log("d", "tt", "x20=0.1004..1.1007, e=0.09"), "d", "tt")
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


def judged(bench, corner, figs, rows_lines, rc=1):
    return log(bench, corner, figs, rc=rc) + "".join(l + "\n" for l in rows_lines)


class RowsOutsideTheirCorners(unittest.TestCase):
    ROWS = {"converter_power": ["tt"], "dc_inputs": None, "power": ["tt"]}

    def test_tt_only_row_missed_at_a_crossing_is_noted(self):
        text = judged("convert", "ff_passives_high", "code_error_max_lsb=0, power_uw=50.937",
                      ["row dc_inputs, met on the schematic: 0 LSB (at most 1) at ff_passives_high",
                       "row converter_power, missed on the schematic: 50.9366 uW (at most 44) at ff_passives_high"])
        figs, _, notes = ct.parse_log(text, "convert", "ff_passives_high", self.ROWS)
        self.assertEqual(figs, [("code_error_max_lsb", 0.0), ("power_uw", 50.937)])
        self.assertEqual(notes, ["converter_power (a row at tt only) missed here"])
        # without the rows' corners it is a failed run, as before
        with self.assertRaises(ct.LogError):
            ct.parse_log(text, "convert", "ff_passives_high")

    def test_row_of_every_corner_or_of_this_corner_missed_fails(self):
        for lines in (["row dc_inputs, missed on the schematic: 2 LSB (at most 1) at tt_hot"],
                      ["row converter_power, missed on the schematic: 50 uW (at most 44) at tt"],
                      ["row converter_power, missed on the schematic: 50 uW (at most 44) at tt_hot",
                       "row dc_inputs, missed on the schematic: 2 LSB (at most 1) at tt_hot"],
                      ["row dc_inputs, missed on the schematic: 2 LSB (at most 1) at tt_hot",
                       "row converter_power, missed on the schematic: 50 uW (at most 44) at tt_hot"]):
            corner = lines[0].rsplit(" ", 1)[1]
            with self.assertRaises(ct.LogError, msg=lines):
                ct.parse_log(judged("convert", corner, "power_uw=50", lines), "convert", corner, self.ROWS)

    def test_not_measured_unknown_row_or_crash_fails(self):
        for lines, rc in ((["row converter_power, not measured: 1 of 1 runs gave no value"], 1),
                          (["row nosuch, missed on the schematic: 1 (at most 0) at tt_hot"], 1),
                          (["row converter_power, missed on the schematic: 50 uW (at most 44) at tt_hot"], 2),
                          ([], 1)):
            with self.assertRaises(ct.LogError, msg=lines):
                ct.parse_log(judged("convert", "tt_hot", "power_uw=50", lines, rc=rc), "convert", "tt_hot",
                             self.ROWS)

    def test_row_corners_follow_includes(self):
        with tempfile.TemporaryDirectory() as d:
            a, b = os.path.join(d, "a.toml"), os.path.join(d, "b.toml")
            with open(a, "w") as f:
                f.write(f'include = "{b}"\n[[spec]]\nname = "p"\nfigure = "c.p"\ncorners = ["tt"]\n')
            with open(b, "w") as f:
                f.write('[[spec]]\nname = "q"\nfigure = "c.q"\n')
            self.assertEqual(ct.row_corners(a), {"p": ["tt"], "q": None})
            with open(b, "w") as f:
                f.write('[[spec]\nname = "q"\n')
            with self.assertRaises(ct.LogError):
                ct.row_corners(a)
            with self.assertRaises(ct.LogError):
                ct.row_corners(os.path.join(d, "missing.toml"))
            with open(b, "w") as f:
                f.write('[[spec]]\nfigure = "c.q"\n')
            with self.assertRaises(ct.LogError):
                ct.row_corners(a)

    def test_table_lists_the_notes(self):
        with tempfile.TemporaryDirectory() as d:
            cfg = os.path.join(d, "c.toml")
            with open(cfg, "w") as f:
                f.write('[[spec]]\nname = "converter_power"\nfigure = "convert.power_uw"\ncorners = ["tt"]\n')
            write(d, "tt_hot", "convert", judged("convert", "tt_hot", "power_uw=50",
                  ["row converter_power, missed on the schematic: 50 uW (at most 44) at tt_hot"]))
            rc, out, _ = run_main([d, "--corners", "tt_hot", "--benches", "convert", "--config", cfg])
            self.assertEqual(rc, 0)
            self.assertIn("- convert at tt_hot: converter_power (a row at tt only) missed here", out)
            rc, _, _ = run_main([d, "--corners", "tt_hot", "--benches", "convert"])
            self.assertEqual(rc, 1)
