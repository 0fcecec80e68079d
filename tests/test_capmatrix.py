# ==============================================================================
# test_capmatrix.py
# Tests of the core's capacitance matrix tool
# ==============================================================================
"""Tests of tools/capmatrix.py: known matrices and netlists that must fail."""
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import capmatrix as cm  # noqa: E402

C0 = cm.mim(4, 4)
TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "capmatrix.py")


def ideal(extra=(), drop=()):
    """An ideal core: every unit at the model's value, nothing else; extra C lines added."""
    lines = [".subckt cdac_core x xr y bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vssa"]
    units = [("x", p, n) for p, n in cm.MSB.items()] + [("y", p, n) for p, n in cm.LSB.items()]
    units += [("y", "vssa", 14), ("y", "x", 2), ("xr", "vssa", 17)]
    k = 0
    for top, bot, n in units:
        for _ in range(n):
            if top in drop or bot in drop:
                continue
            lines.append(f"X{k} {top} {bot} sky130_fd_pr__cap_mim_m3_1 l=4 w=4")
            k += 1
    for i, (a, b, v) in enumerate(extra):
        lines.append(f"Cw{i} {a} {b} {v!r}")
    lines.append(".ends cdac_core")
    return "\n".join(lines) + "\n"


def summary(text, cap="nom"):
    return cm.summary(cm.matrix(cm.parse(text, cap)), cap)


class KnownAnswers(unittest.TestCase):
    def test_ideal_core_has_no_parasitic(self):
        s = summary(ideal())
        for k in ("fringe_x", "fringe_y", "unit_ratio", "p_y", "delta", "p_x", "x_switched", "xr_switched"):
            self.assertAlmostEqual(s[k], 0.0, places=9, msg=k)
        # C_X = 15 + 2 * 30 / 32 = 16.875 units against xr's 17
        self.assertAlmostEqual(s["cx_cxr_pct"], 100 * (16.875 / 17 - 1), places=6)

    def test_unit_of_the_kit_model(self):
        self.assertAlmostEqual(C0, 2e-15 * 4.15 ** 2, delta=1e-20)
        self.assertAlmostEqual(cm.mim(4, 4, "high"), 2.23e-15 * 4.245 ** 2, delta=1e-20)
        self.assertAlmostEqual(cm.mim(4, 4, "low"), 1.78e-15 * 4.055 ** 2, delta=1e-20)

    def test_p_y_from_substrate(self):
        s = summary(ideal([("y", "untied_substrate", 0.3 * C0)]))
        self.assertAlmostEqual(s["p_y"], 0.3, places=6)
        self.assertAlmostEqual(s["delta"], 0.0, places=9)

    def test_p_y_in_c0_of_the_corner(self):
        s = summary(ideal([("y", "sub", 0.3 * C0)]), "high")
        self.assertAlmostEqual(s["p_y"], 0.3 * C0 / cm.mim(4, 4, "high"), places=6)

    def test_delta_in_either_node_order(self):
        for a, b in (("x", "y"), ("y", "x")):
            s = summary(ideal([(a, b, 0.01 * C0)]))
            self.assertAlmostEqual(s["delta"], 0.01, places=7)
            self.assertAlmostEqual(s["p_y"], 0.0, places=7)
            self.assertAlmostEqual(s["p_x"], 0.0, places=7)

    def test_x_to_an_lsb_plate_counts_whole(self):
        for a, b in (("x", "bp3"), ("bp3", "x")):
            s = summary(ideal([(a, b, 0.002 * C0)]))
            self.assertAlmostEqual(s["x_switched"], 0.002, places=7)

    def test_x_to_an_msb_plate_counts_beyond_proportion(self):
        # 0.004 C0 more on bp7: bp7 departs by 0.004 (1 - 8/15), the others by 0.004 w / 15
        s = summary(ideal([("x", "bp7", 0.004 * C0)]))
        self.assertAlmostEqual(s["x_switched"], 0.004 * (7 / 15 + 7 / 15), places=7)
        s = summary(ideal([("x", "bp4", 0.004 * C0)]))
        # on bp4 (1 unit): bp4 departs by 0.004 (1 - 1/15), the others by 0.004 w / 15 (14 in all)
        self.assertAlmostEqual(s["x_switched"], 0.004 * 14 / 15 * 2, places=7)

    def test_uniform_fringe_scales_without_coupling(self):
        extra = [("x", p, 0.05 * C0 * n) for p, n in cm.MSB.items()]
        s = summary(ideal(extra))
        self.assertAlmostEqual(s["fringe_x"], 0.05, places=7)
        self.assertAlmostEqual(s["x_switched"], 0.0, places=7)
        self.assertAlmostEqual(s["unit_ratio"], 1 / 1.05 - 1, places=7)

    def test_xr_to_switched_plates(self):
        s = summary(ideal([("xr", "bp6", 0.001 * C0), ("bp0", "xr", 0.002 * C0)]))
        self.assertAlmostEqual(s["xr_switched"], 0.003, places=7)

    def test_other_nets_are_folded(self):
        m = cm.matrix(cm.parse(ideal([("y", "vcm", 1e-15), ("y", "rst_y", 2e-15)])))
        self.assertAlmostEqual(cm.c(m, "y", "other"), 3e-15, delta=1e-21)

    def test_suffixes_and_continuation(self):
        text = ideal().replace(".ends", "Cw9 y\n+ sub 1.5f\n.ends")
        m = cm.matrix(cm.parse(text))
        self.assertAlmostEqual(cm.c(m, "y", "other"), 1.5e-15, delta=1e-21)


class Failures(unittest.TestCase):
    def test_missing_net_fails(self):
        with self.assertRaises(cm.MatrixError):
            cm.matrix(cm.parse(ideal(drop=("xr",))))

    def test_garbled_value_fails(self):
        with self.assertRaises(cm.MatrixError):
            cm.parse(ideal().replace(".ends", "Cw9 x y 1.2.3f\n.ends"))

    def test_capacitor_without_value_fails(self):
        with self.assertRaises(cm.MatrixError):
            cm.parse(ideal().replace(".ends", "Cw9 x y\n.ends"))

    def test_negative_value_fails(self):
        with self.assertRaises(cm.MatrixError):
            cm.parse(ideal().replace(".ends", "Cw9 x y -1e-15\n.ends"))

    def test_mim_without_size_fails(self):
        with self.assertRaises(cm.MatrixError):
            cm.parse(ideal().replace(".ends", "X99 x y sky130_fd_pr__cap_mim_m3_1 l=4\n.ends"))

    def test_empty_netlist_fails(self):
        with self.assertRaises(cm.MatrixError):
            cm.parse("* nothing\n")

    def test_command_fails_on_missing_file_and_prints_on_good_one(self):
        r = subprocess.run([sys.executable, TOOL, "/nonexistent/core.spice"], capture_output=True, text=True)
        self.assertEqual(r.returncode, 1)
        self.assertEqual(r.stdout, "")
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as f:
            f.write(ideal([("y", "sub", 0.3 * C0)]))
        r = subprocess.run([sys.executable, TOOL, f.name], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("p_y = 0.3\n", r.stdout)


if __name__ == "__main__":
    unittest.main()
