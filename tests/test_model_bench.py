# ==============================================================================
# test_model_bench.py
# Tests of the model bench's measurement code
# ==============================================================================
"""Tests of benches/model/run.py's measurement code."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))
import run as R  # noqa: E402

PORTS = R.CORE_PORTS
CORE = f"""* cells
.subckt cdac_core {PORTS}
X0 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 x bp7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 x bp7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 y x sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 y vcm rst_y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 y bp3 1e-16
.ends cdac_core
.subckt preamp inp inn outp outn vdda vssa
.ends preamp
"""


def currents(caps, nodes):
    """The AC currents an ngspice run would print (divided by w): driving a, +C(a, b) in b's
    source, and -(all a sees) in a's own."""
    c = {}
    for a in nodes:
        total = 0.0
        for b in nodes:
            if b != a:
                v = caps.get(tuple(sorted((a, b))), 0.0)
                c[(a, b)] = v
                total += v
        c[(a, a)] = -(total + caps.get((a, "ground"), 0.0))
    return c


class CoreWithY(unittest.TestCase):
    def test_known_core(self):
        text, units = R.core_with_y(CORE)
        self.assertIn(f".subckt cdac_core_y {PORTS} y\n", text)
        self.assertIn(".ends cdac_core_y", text)
        self.assertNotIn("preamp", text)
        self.assertEqual([u[:3] for u in units],
                         [("x0", "vssa", "vssa"), ("x1", "x", "bp7"), ("x2", "x", "bp7"), ("x3", "y", "x")])
        self.assertEqual(units[1][3:], (4.0, 4.0))

    def test_bad_netlists_fail(self):
        cases = [CORE.replace(".subckt cdac_core ", ".subckt other "),          # no core
                 CORE.replace(f"cdac_core {PORTS}", "cdac_core x xr y"),       # other ports
                 CORE.replace(" y ", " yy ").replace("X4 y", "X4 yy"),         # no y inside
                 "\n".join(ln for ln in CORE.splitlines() if "cap_mim" not in ln)]  # no unit
        for text in cases:
            with self.assertRaises(R.BenchError):
                R.core_with_y(text)


class PairMatrix(unittest.TestCase):
    def test_known_answer(self):
        f = 1e-15
        caps = {("bp7", "x"): 8 * f, ("x", "y"): 2 * f, ("bp3", "y"): 0.5 * f, ("vssa", "y"): 3 * f,
                ("vssa", "xr"): 17 * f, ("vdda", "vssa"): 40 * f, ("x", "ground"): 0.25 * f}
        pairs = R.pair_matrix(currents(caps, R.NODES))
        self.assertAlmostEqual(pairs["bp7|x"], 8 * f, delta=1e-21)
        self.assertAlmostEqual(pairs["x|y"], 2 * f, delta=1e-21)
        self.assertAlmostEqual(pairs["bp3|y"], 0.5 * f, delta=1e-21)
        self.assertAlmostEqual(pairs["vssa|xr"], 17 * f, delta=1e-21)
        self.assertAlmostEqual(pairs["x|other"], 0.25 * f, delta=1e-21)   # not a listed node
        self.assertAlmostEqual(pairs["y|other"], 0.0, delta=1e-21)
        self.assertNotIn("vdda|vssa", pairs)                              # no floating node
        self.assertEqual(pairs["bp6|x"], 0.0)

    def test_floating_pair_is_averaged_in_both_orders(self):
        f = 1e-15
        for first, second in ((2 * f, 3 * f), (3 * f, 2 * f)):
            c = currents({("x", "y"): 0.0}, R.NODES)
            c[("x", "y")], c[("y", "x")] = first, second
            c[("x", "x")], c[("y", "y")] = -first, -second     # all each sees
            self.assertAlmostEqual(R.pair_matrix(c)["x|y"], 2.5 * f, delta=1e-21)

    def test_driven_to_floating_taken_at_the_floating_node(self):
        f = 1e-15
        c = currents({("bp7", "x"): 8 * f}, R.NODES)
        c[("x", "bp7")] = 9 * f          # measured at the driven plate's source: not taken
        c[("x", "x")] = -9 * f
        self.assertAlmostEqual(R.pair_matrix(c)["bp7|x"], 8 * f, delta=1e-21)

    def test_missing_run_or_current_fails(self):
        c = currents({}, R.NODES)
        del c[("bp7", "bp7")]
        with self.assertRaises(R.BenchError):
            R.pair_matrix(c)
        c = currents({}, R.NODES)
        del c[("bp7", "x")]
        with self.assertRaises(R.BenchError):
            R.pair_matrix(c)


class FreshPlots(unittest.TestCase):
    def test_each_analysis_its_own_plot(self):
        R.fresh_plots("plot c x ac1\nplot c y ac2\nplot cy-0.04 y ac3\n", 3)
        for log in ("plot c x ac1\nplot c y ac1\nplot c xr ac2\n",      # a failed run: ac1 stays
                    "plot c x ac1\nplot c y ac2\n",                      # one missing
                    ""):
            with self.assertRaises(R.BenchError):
                R.fresh_plots(log, 3)

    def test_remainder_beyond_pairs_must_not_be_negative(self):
        c = currents({("bp7", "x"): 8e-15}, R.NODES)
        c[("x", "x")] = -7e-15          # x sees less in all than its one pair: garbled currents
        with self.assertRaises(R.BenchError):
            R.pair_matrix(c)


class Echoes(unittest.TestCase):
    def test_parse_and_units(self):
        log = ("c x bp7 = 2.88e-13\nc x x = -6.5e-13\nnoise\n"
               "@c.xq.xcore.x1.c1[capacitance] = 3.4445e-14\n"
               "@c.xq.xcore.x2.c1[capacitance] = 3.45e-14\n")
        self.assertEqual(R.echoes(log, "c"), {("x", "bp7"): 2.88e-13, ("x", "x"): -6.5e-13})
        self.assertEqual(R.unit_values(log, "xq.xcore", ["x1", "x2"]), {"x1": 3.4445e-14, "x2": 3.45e-14})
        with self.assertRaises(R.BenchError):
            R.unit_values(log, "xq.xcore", ["x1", "x3"])
        with self.assertRaises(R.BenchError):
            R.unit_values(log, "xc", ["x1"])            # another instance path

    def test_groups_count_units_and_skip_dummies(self):
        _, units = R.core_with_y(CORE)
        g = R.groups(units)
        self.assertEqual(g, [{"name": "x|bp7", "top": "x", "bottom": "bp7", "units": 2},
                             {"name": "y|x", "top": "y", "bottom": "x", "units": 1}])


class Agreement(unittest.TestCase):
    def setUp(self):
        self.t = {k: 0.03 for k in range(16, 256, 16)}
        self.t.update({k: -0.001 for k in range(8, 256, 16)})

    def test_worst_difference_both_signs_and_orders(self):
        for k, d in ((16, 0.05), (240, -0.07), (8, 0.02)):
            m = dict(self.t)
            m[k] += d
            m[128] += 0.01
            worst, rows = R.agreement(m, self.t)
            self.assertAlmostEqual(worst, max(abs(d), 0.01), delta=1e-12)
            self.assertEqual(len(rows), 31)
        m = dict(self.t)
        m[16] += 0.04
        m[240] -= 0.06
        self.assertAlmostEqual(R.agreement(m, self.t)[0], 0.06, delta=1e-12)
        m = dict(self.t)
        m[16] -= 0.06
        m[240] += 0.04
        self.assertAlmostEqual(R.agreement(m, self.t)[0], 0.06, delta=1e-12)

    def test_missing_transitions_fail(self):
        t = dict(self.t)
        del t[128]                       # a carry the transistors did not measure
        with self.assertRaises(R.BenchError):
            R.agreement(dict(self.t), t)
        m = dict(self.t)
        del m[24]                        # a transition the model lacks
        with self.assertRaises(R.BenchError):
            R.agreement(m, self.t)


if __name__ == "__main__":
    unittest.main()


class Rooted(unittest.TestCase):
    def test_beside_the_deck_first_then_the_root(self):
        with tempfile.TemporaryDirectory() as top:
            deck_dir = os.path.join(top, "benches", "blocks")
            os.makedirs(os.path.join(deck_dir, "blocks"))
            os.makedirs(os.path.join(top, "blocks"))
            for rel in ("blocks/comparator.sp", "blocks/quarc.sp", "benches/blocks/blocks/quarc.sp"):
                open(os.path.join(top, rel), "w").close()
            old, R.ROOT = R.ROOT, top
            try:
                body = (".include ../../blocks/comparator.sp\nxq a b quarc\n"
                        ".include blocks/quarc.sp\n.include /abs/kept.sp\n")
                out = R.rooted(body, deck_dir).splitlines()
                self.assertEqual(out[0], ".include " + os.path.join(top, "blocks", "comparator.sp"))
                self.assertEqual(out[1], "xq a b quarc")
                # a file of that name beside the deck wins over the root's
                self.assertEqual(out[2], ".include " + os.path.join(deck_dir, "blocks", "quarc.sp"))
                self.assertEqual(out[3], ".include /abs/kept.sp")
                # the root's own when the deck's folder has none
                self.assertEqual(R.rooted(".include blocks/comparator.sp\n", deck_dir),
                                 ".include " + os.path.join(top, "blocks", "comparator.sp") + "\n")
                with self.assertRaises(R.BenchError):
                    R.rooted(".include blocks/missing.sp\n", deck_dir)
            finally:
                R.ROOT = old
