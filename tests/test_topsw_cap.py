# ==============================================================================
# test_topsw_cap.py
# Tests of the reset capacitance bench
# ==============================================================================
"""Tests of benches/blocks/topsw_cap.sp with known elements for the resets."""
import math
import os
import re
import subprocess
import tempfile
import unittest

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "blocks", "topsw_cap.sp")
C0_FF = 34.4


def run_deck(dut_lines):
    """The bench deck with the lines between '* DUT' and '* END DUT'
    replaced, run in ngspice; returns (figures, ngspice output)."""
    with open(DECK) as f:
        text = f.read()
    head, rest = text.split("* DUT\n", 1)
    dut, tail = rest.split("* END DUT\n", 1)
    if not re.search(r"\btopsw\s*$", dut, re.M) or not re.search(r"\btopsw_w3\s*$", dut, re.M):
        raise AssertionError("the deck's DUT section no longer holds both resets")
    title, body = head.split("\n", 1)
    deck = (title + "\n.param vdd=1.8 vcm=0.6\n" + body + "\n".join(dut_lines) + "\n" + tail)
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "deck.sp")
        with open(p, "w") as f:
            f.write(deck)
        r = subprocess.run(["ngspice", "-b", p], cwd=d, capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    figs = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", out, re.M):
        figs[m.group(1)] = float(m.group(2))
    return figs, out


def junction(cj0_ff, vrev):
    """Depletion capacitance of the test diodes (vj = 1 V, m = 0.5)."""
    return cj0_ff / math.sqrt(1.0 + vrev)


DIODE = ".model dt d(is=1e-18 cjo={c}f vj=1 m=0.5 tt=0 rs=0)"


class TopswCap(unittest.TestCase):
    def check(self, figs, name, want, rel=0.01):
        self.assertIn(name, figs, "figure %s not printed" % name)
        self.assertAlmostEqual(figs[name], want, delta=abs(want) * rel, msg=name)

    def test_fixed_capacitors(self):
        figs, out = run_deck(["cy ty 0 1f", "cx tx vcmx 3f"])
        for n in ("ctp_y_ff", "ctp_y_min_ff", "ctp_y_max_ff"):
            self.check(figs, n, 1.0)
        for n in ("ctp_x_ff", "ctp_x_max_ff"):
            self.check(figs, n, 3.0)
        self.check(figs, "py_c0", 1.0 / C0_FF)

    def test_fixed_capacitors_swapped(self):
        figs, out = run_deck(["cy ty vcmy 2.5f", "cx tx 0 0.7f"])
        self.check(figs, "ctp_y_ff", 2.5)
        self.check(figs, "ctp_x_ff", 0.7)
        self.check(figs, "py_c0", 2.5 / C0_FF)

    def test_largest_at_the_low_end(self):
        # junctions to ground (cathode on tp): largest where tp is lowest
        figs, out = run_deck([DIODE.format(c=2), "dy 0 ty dt", "dx 0 tx dt"])
        self.check(figs, "ctp_y_ff", junction(2, 0.6))
        self.check(figs, "ctp_y_max_ff", junction(2, -0.04))
        self.check(figs, "ctp_y_min_ff", junction(2, 1.17))
        self.check(figs, "ctp_x_max_ff", junction(2, 0.03))
        self.check(figs, "py_c0", junction(2, -0.04) / C0_FF)

    def test_largest_at_the_high_end(self):
        # junctions to vdda (anode on tp): largest where tp is highest
        figs, out = run_deck([DIODE.format(c=2), "dy ty vdda dt", "dx tx vdda dt"])
        self.check(figs, "ctp_y_max_ff", junction(2, 1.8 - 1.17))
        self.check(figs, "ctp_y_min_ff", junction(2, 1.8 + 0.04))
        self.check(figs, "ctp_x_max_ff", junction(2, 1.8 - 1.17))
        self.check(figs, "ctp_x_ff", junction(2, 1.8 - 0.6))

    def test_missing_reset_prints_no_figure(self):
        figs, out = run_deck(["cx tx 0 3f"])
        for n in ("ctp_y_ff", "ctp_y_min_ff", "ctp_y_max_ff", "py_c0"):
            self.assertNotIn(n, figs)
        self.assertIn("error: a capacitance on Y's tp is not positive", out)
        self.check(figs, "ctp_x_ff", 3.0)

    def test_negative_capacitance_prints_no_figure(self):
        figs, out = run_deck(["cy ty 0 1f", "cx tx 0 -1f"])
        self.assertNotIn("ctp_x_ff", figs)
        self.assertNotIn("ctp_x_max_ff", figs)
        self.check(figs, "ctp_y_ff", 1.0)


if __name__ == "__main__":
    unittest.main()
