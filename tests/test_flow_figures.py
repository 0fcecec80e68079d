# ==============================================================================
# test_flow_figures.py
# Tests of the flow figures tool
# ==============================================================================
"""Tests of tools/flow_figures.py."""
import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import flow_figures as ff  # noqa: E402

CASE = os.path.join(HERE, "cases", "flow")
SLOW_LOG = os.path.join(CASE, "sta_slow.log")
FAST_LOG = os.path.join(CASE, "sta_fast.log")


def case_corners():
    return dict(ff.read_corner(a) for a in (f"slow={SLOW_LOG}", f"fast={FAST_LOG}"))


class CaseCopy:
    """A copy of the case folder in a temporary folder, to spoil."""

    def __enter__(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = os.path.join(self.tmp.name, "flow")
        shutil.copytree(CASE, self.dir)
        return self

    def __exit__(self, *exc):
        self.tmp.cleanup()

    def path(self, name):
        return os.path.join(self.dir, name)

    def edit(self, name, change):
        with open(self.path(name)) as f:
            data = json.load(f)
        change(data)
        with open(self.path(name), "w") as f:
            json.dump(data, f)


def run_main(args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = ff.main(["flow_figures.py"] + args)
    return rc, out.getvalue(), err.getvalue()


class KnownAnswer(unittest.TestCase):
    def test_case_figures(self):
        got = ff.flow_figures(CASE, case_corners())
        # the flow's figures (lower than the corners' own by under 2 ps);
        # violations are DRC errors (3) plus antenna nets (2), not pins (4)
        self.assertAlmostEqual(got["setup_slack_ns"], 0.706807, places=6)
        self.assertAlmostEqual(got["hold_slack_ns"], 0.271834, places=6)
        self.assertEqual(got["violations"], 5)

    def test_corner_lines_in_ns(self):
        c = case_corners()
        self.assertAlmostEqual(c["slow"][0], 0.7068074, places=6)
        self.assertAlmostEqual(c["slow"][1], 0.6905349, places=6)
        self.assertAlmostEqual(c["fast"][0], 2.2083721, places=6)
        self.assertAlmostEqual(c["fast"][1], 0.27294, places=6)

    def test_main_prints_three_figure_lines(self):
        rc, out, err = run_main([CASE, "--corner", f"slow={SLOW_LOG}", "--corner", f"fast={FAST_LOG}"])
        self.assertEqual(rc, 0, err)
        self.assertEqual(out.splitlines(), [
            "setup_slack_ns = 0.7068", "hold_slack_ns = 0.2718", "violations = 5"])


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(ff.worst([("slow", 0.7), ("fast", 2.2)]), ("slow", 0.7))
        self.assertEqual(ff.worst([("fast", 2.2), ("slow", 0.7)]), ("slow", 0.7))
        self.assertEqual(ff.worst([("a", -0.3), ("b", 0.1)]), ("a", -0.3))
        self.assertEqual(ff.worst([("b", 0.1), ("a", -0.3)]), ("a", -0.3))
        with self.assertRaises(ff.FlowFigureError):
            ff.worst([])

    def test_setup_slow_hold_fast_either_order(self):
        # the corners' own slacks a little under the flow's: the figures are
        # slow's setup and fast's hold, whichever corner comes first
        slow, fast = ("slow", (0.7060, 0.6905)), ("fast", (2.2084, 0.2710))
        for order in ((slow, fast), (fast, slow)):
            got = ff.flow_figures(CASE, dict(order))
            self.assertAlmostEqual(got["setup_slack_ns"], 0.7060, places=6)
            self.assertAlmostEqual(got["hold_slack_ns"], 0.2710, places=6)

    def test_lower_of_flow_and_corner(self):
        self.assertAlmostEqual(ff.agreed("setup", 0.70, {"slow": 0.71, "fast": 2.2}), 0.70)
        self.assertAlmostEqual(ff.agreed("setup", 0.71, {"slow": 0.70, "fast": 2.2}), 0.70)
        self.assertAlmostEqual(ff.agreed("hold", -0.05, {"fast": -0.04}), -0.05)
        self.assertAlmostEqual(ff.agreed("hold", -0.04, {"fast": -0.05}), -0.05)

    def test_corner_left_out_fails(self):
        # fast alone: its setup slack (2.2 ns) is not the flow's 0.707
        with self.assertRaises(ff.FlowFigureError):
            ff.flow_figures(CASE, {"fast": case_corners()["fast"]})
        # slow alone: its hold slack (0.69 ns) is not the flow's 0.272
        with self.assertRaises(ff.FlowFigureError):
            ff.flow_figures(CASE, {"slow": case_corners()["slow"]})
        with self.assertRaises(ff.FlowFigureError):
            ff.flow_figures(CASE, {})

    def test_sign_swapped_fails(self):
        with self.assertRaises(ff.FlowFigureError):
            ff.agreed("setup", 0.7068, {"slow": -0.7068})


class Failures(unittest.TestCase):
    def assertFails(self, log_dir, corners=None):
        with self.assertRaises(ff.FlowFigureError):
            ff.flow_figures(log_dir, corners if corners is not None else case_corners())

    def test_missing_keys(self):
        for name, key in (("6_report.json", ff.SETUP_KEY), ("6_report.json", ff.HOLD_KEY),
                          ("5_2_route.json", ff.DRC_KEY), ("5_2_route.json", ff.ANTENNA_KEY)):
            with self.subTest(key=key), CaseCopy() as c:
                c.edit(name, lambda d: d.pop(key))
                self.assertFails(c.dir)

    def test_missing_files(self):
        for name in ("6_report.json", "5_2_route.json"):
            with self.subTest(name=name), CaseCopy() as c:
                os.remove(c.path(name))
                self.assertFails(c.dir)
        self.assertFails(os.path.join(CASE, "no_such_variant"))

    def test_garbled_files(self):
        for name in ("6_report.json", "5_2_route.json"):
            for text in ('{"finish__timing__setup__ws": 0.7', "", "[1, 2]", "\x00\xff"):
                with self.subTest(name=name, text=text), CaseCopy() as c:
                    with open(c.path(name), "w") as f:
                        f.write(text)
                    self.assertFails(c.dir)

    def test_values_not_numbers(self):
        for key, value in ((ff.SETUP_KEY, "0.7"), (ff.SETUP_KEY, None), (ff.HOLD_KEY, True),
                           (ff.HOLD_KEY, float("nan"))):
            with self.subTest(key=key, value=value), CaseCopy() as c:
                c.edit("6_report.json", lambda d: d.__setitem__(key, value))
                self.assertFails(c.dir)
        for key, value in ((ff.DRC_KEY, -1), (ff.DRC_KEY, 1.5), (ff.ANTENNA_KEY, "0")):
            with self.subTest(key=key, value=value), CaseCopy() as c:
                c.edit("5_2_route.json", lambda d: d.__setitem__(key, value))
                self.assertFails(c.dir)

    def test_slack_in_seconds_fails(self):
        # a report in seconds (7.07e-10) disagrees with the corners' ns
        with CaseCopy() as c:
            c.edit("6_report.json", lambda d: d.__setitem__(ff.SETUP_KEY, 7.06807e-10))
            self.assertFails(c.dir)

    def test_corner_logs(self):
        line = "quarc_corner slow setup_s 7.0e-10 hold_s 6.9e-10"
        self.assertAlmostEqual(ff.corner_slacks(line, "slow")[0], 0.7)
        for text, name in (("", "slow"),                     # no line
                           (line + "\n" + line, "slow"),      # two lines
                           (line, "fast"),                    # another corner
                           (line.replace("7.0e-10", "x"), "slow"),
                           (line.replace("7.0e-10", "inf"), "slow"),
                           (line.replace("7.0e-10", "nan"), "slow")):
            with self.subTest(text=text, name=name):
                with self.assertRaises(ff.FlowFigureError):
                    ff.corner_slacks(text, name)

    def test_main_fails_without_figures(self):
        with CaseCopy() as c:
            c.edit("5_2_route.json", lambda d: d.pop(ff.ANTENNA_KEY))
            rc, out, err = run_main([c.dir, "--corner", f"slow={SLOW_LOG}", "--corner", f"fast={FAST_LOG}"])
        self.assertEqual(rc, 1)
        self.assertEqual(out, "")
        self.assertIn(ff.ANTENNA_KEY, err)
        for args in ([CASE, "--corner", f"slow={CASE}/no_such.log"],   # missing corner log
                     [CASE, "--corner", "slow"],                        # not NAME=LOG
                     [CASE, "--corner", f"slow={SLOW_LOG}", "--corner", f"slow={SLOW_LOG}"]):
            with self.subTest(args=args):
                rc, out, _ = run_main(args)
                self.assertEqual(rc, 1)
                self.assertEqual(out, "")
        for args in ([], [CASE], ["--corner", f"slow={SLOW_LOG}"]):
            with self.subTest(args=args):
                rc, out, _ = run_main(args)
                self.assertEqual(rc, 2)
                self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
