# ==============================================================================
# test_model.py
# Tests of the behavioural model's known answers
# ==============================================================================
"""Tests of model/quarc.py: known answers from the charge equations."""
import contextlib
import io
import json
import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import quarc as Q  # noqa: E402
from quarc_params import ParamError, check, ideal_params, load  # noqa: E402

C0 = 34.4e-15
LSB = 1.2 / 256
KT = 1.380649e-23 * 300.15
PHI1 = 0.5 * (1 + math.erf(1 / math.sqrt(2)))          # P(N(0,1) < 1) = 0.8413


def params(**kw):
    extra = {k: kw.pop(k) for k in ("comparator", "ktc", "leak_a", "y_dc_f") if k in kw}
    p = ideal_params(**kw)
    p.update(extra)
    return check(p)


def tdnl(p):
    return Q.linearity(Q.transitions(Q.build(p)))[0]


def carries_of(p):
    return Q.carries(tdnl(p))[0]


# --- known carries ------------------------------------------------------------
# ideal array, C0 units: an LSB-side unit weighs r = Cb/(30 + Cb + pY) of an MSB
# unit, a carry step 1 - 15 r, the endpoint LSB (239 r + 15 (1 - 15 r))/254
# (design notes, section 12.21)
class KnownCarries(unittest.TestCase):
    def assert_every_carry(self, p, want, tol):
        for k, v in carries_of(p).items():
            self.assertAlmostEqual(v, want, delta=tol, msg=f"carry {k}")
        for k, v in Q.carries(Q.level_dnl(p))[0].items():
            self.assertAlmostEqual(v, want, delta=tol, msg=f"level carry {k}")

    def test_ideal_array_has_no_dnl(self):
        p = params()
        dnl, inl = Q.linearity(Q.transitions(Q.build(p)))
        self.assertEqual(len(dnl), 254)
        self.assertLess(Q.qm.dnl_max(dnl), 1e-6)
        self.assertLess(Q.worst_abs(inl.values()), 1e-6)
        self.assertLess(Q.qm.dnl_max(Q.level_dnl(p)), 1e-6)

    def test_py_one_unit(self):                          # r = 2/33: +0.45698
        self.assert_every_carry(params(pY=1.0), 0.457, 0.001)

    def test_bridge_coupling(self):                      # r = 2.01/32.01: -0.07053
        self.assert_every_carry(params(delta=0.01), -0.0705, 0.0005)

    def test_x_to_bp3(self):                             # b3 8/16 + 0.01, each carry 1/16 - 0.01
        p = params(x_to={"bp3": 0.01})
        self.assert_every_carry(p, -0.160, 0.001)
        self.assertAlmostEqual(tdnl(p)[8], 0.16, delta=0.002)    # b3 0 -> 1 inside the group

    def test_x_to_bp4_gives_both_signs(self):            # b4 weighs 1.01
        c = carries_of(params(x_to={"bp4": 0.01}))
        for k, v in c.items():
            want = 0.159 if (k // 16) % 2 else -0.1605
            self.assertAlmostEqual(v, want, delta=0.001, msg=f"carry {k}")

    def test_chi_of_13_units(self):                      # r = 2/31: -0.48479
        self.assert_every_carry(params(chi=13), -0.485, 0.001)

    def test_px_alone_gives_no_dnl(self):
        self.assertLess(Q.qm.dnl_max(tdnl(params(pX=3.0))), 1e-6)

    def test_y_junction_constant_equals_py(self):
        p = params(y_dc_f=[[0.0, C0], [1.2, C0]])
        self.assert_every_carry(p, 0.457, 0.001)

    def test_y_junction_newton_solves_large_charge(self):
        big = params(y_dc_f=[[0.0, 10 * C0], [1.2, 10 * C0]])
        want = carries_of(params(pY=10.0))
        for k, v in carries_of(big).items():
            self.assertAlmostEqual(v, want[k], delta=1e-6, msg=f"carry {k}")

    def test_y_junction_charge_balance_holds(self):
        a = Q.build(params(y_dc_f=[[0.0, 0.0], [0.6, 2 * C0], [1.2, 5 * C0]]))
        q = Q.sampled(a, np.linspace(0, 1.2, 50)) + Q.drive(a, np.arange(0, 250, 5))
        v = Q.solve(a, q)
        r = v @ a["k"].T - q
        r[:, 1] += Q.pwl_integral(a["ydc"], v[:, 1], 0.6)
        self.assertLess(np.abs(r).max(), 1e-12 * C0)
        self.assertGreater(np.ptp(v[:, 1]), 0.5)                 # Y swings across the table

    def test_levels_and_transitions_agree(self):
        p = params(pY=1.0, delta=0.004, x_to={"bp3": 0.005}, y_to={"bp6": 0.01})
        lv, tr = Q.level_dnl(p), tdnl(p)
        worst = max(abs(lv[k] - tr[k]) for k in tr)
        self.assertLess(worst, 0.003)
        self.assertGreater(Q.qm.dnl_max(tr), 0.2)            # a case with large answers


class Offsets(unittest.TestCase):
    def test_offset_moves_transitions(self):
        for px in (0.0, 3.0):
            t0 = Q.transitions(Q.build(params(pX=px)))
            for v in (5e-3, -5e-3):
                t1 = Q.transitions(Q.build(params(
                    pX=px, comparator={"offset_v": v, "noise_v_rms": 0.0})))
                # X's charge: (16.875 + pX) x = S_M + S_L/16 - 16 VIN
                want = -v * (16.875 + px) / 16
                for k in (1, 128, 255):
                    self.assertAlmostEqual(t1[k] - t0[k], want, delta=1e-9)

    def test_search_that_cannot_bracket_fails(self):
        p = params(comparator={"offset_v": 10.0, "noise_v_rms": 0.0})
        with self.assertRaises(Q.qm.MeasureError):
            Q.transitions(Q.build(p))

    def test_leakage_integrated_to_each_decision(self):
        t0 = Q.transitions(Q.build(params()))
        for node, sign in (("x", 1), ("xr", -1)):
            leak = {"x": [[0.6, 0.0]], "y": [[0.6, 0.0]], "xr": [[0.6, 0.0]]}
            leak[node] = [[0.0, 1e-9], [1.8, 1e-9]]
            t1 = Q.transitions(Q.build(params(leak_a=leak)))
            # charge I t over 16 C0 at the deciding trial: 400 ns for code 1, 50 ns for 128
            # (xr: through X's 16.875 C0 against xr's 17)
            f = 1.0 if node == "x" else 16.875 / 17
            self.assertAlmostEqual((t1[1] - t0[1]) * 1e3, sign * f * 0.72674, delta=2e-4)
            self.assertAlmostEqual((t1[128] - t0[128]) * 1e3, sign * f * 0.090843, delta=2e-5)


class Noise(unittest.TestCase):
    N = 40000

    def fraction_above_128(self, p, d_lsb):
        a = Q.build(p)
        t128 = Q.transitions(Q.build(params(c0=p["c0_f"])))[128]
        codes = Q.convert(a, np.full(self.N, t128 + d_lsb * LSB), np.random.default_rng(7))
        return float(np.mean(codes >= 128))

    def test_comparator_noise_input_referred(self):
        sig = LSB * 16 / 16.875                  # 1 LSB at the input
        p = params(comparator={"offset_v": 0.0, "noise_v_rms": sig})
        self.assertAlmostEqual(self.fraction_above_128(p, 1.0), PHI1, delta=0.007)
        self.assertAlmostEqual(self.fraction_above_128(p, -1.0), 1 - PHI1, delta=0.007)

    def test_ktc_input_referred(self):
        # input variance kT/C0 (17.125/256 + (16.875/16)^2/17) = 0.132329 kT/C0: 1 LSB here
        c0 = 0.132329 * KT / LSB ** 2
        p = params(c0=c0, ktc=True)
        self.assertAlmostEqual(self.fraction_above_128(p, 1.0), PHI1, delta=0.007)
        self.assertAlmostEqual(self.fraction_above_128(p, -1.0), 1 - PHI1, delta=0.007)

    def test_record_is_seeded(self):
        p = params(comparator={"offset_v": 0.0, "noise_v_rms": 1e-3}, ktc=True)
        _, c1, _ = Q.sine_record(p, 3)
        _, c2, _ = Q.sine_record(p, 3)
        _, c3, _ = Q.sine_record(p, 4)
        self.assertTrue(np.array_equal(c1, c2))
        self.assertFalse(np.array_equal(c1, c3))


class Sndr(unittest.TestCase):
    def test_ideal_equals_ideal_quantiser(self):
        vin, codes, j = Q.sine_record(params(), 1)
        self.assertEqual((len(codes), j), (4096, 409))
        ideal = np.clip(np.floor(vin * 256 / 1.2), 0, 255)
        s_model, s_ideal = Q.qm.sndr_db(codes, j), Q.qm.sndr_db(ideal, j)
        self.assertAlmostEqual(s_model, s_ideal, delta=0.1)
        self.assertAlmostEqual(s_ideal, 49.8, delta=0.3)
        self.assertEqual((codes.min(), codes.max()), (1, 254))   # just inside full scale

    def test_record_cycles_prime_to_length(self):
        for n in (4096, 5000, 8192):
            j = Q.record_cycles(n)
            self.assertEqual(math.gcd(j, n), 1)
            self.assertLess(abs(j - n / 10), 3)


class Mismatch(unittest.TestCase):
    def test_sigma_unit_is_the_kits(self):
        self.assertAlmostEqual(Q.sigma_unit(params()), 0.0047 / 4.15, delta=1e-9)

    def test_each_unit_drawn_on_its_own(self):
        p = params()
        s = Q.sigma_unit(p) * C0
        d = [Q.mismatched(p, seed)[("bp7", "x")] - 8 * C0 for seed in range(300)]
        self.assertAlmostEqual(np.std(d) / s, math.sqrt(8), delta=0.35)
        self.assertEqual(Q.mismatched(p, 5), Q.mismatched(p, 5))

    def test_dnl_at_128_spreads_as_62_sigma_unit(self):
        p = params()
        d = [Q.linearity(Q.transitions(Q.build(p, Q.mismatched(p, s))))[0][128]
             for s in range(60)]
        self.assertAlmostEqual(np.std(d), 62 * Q.sigma_unit(p), delta=0.2 * 62 * Q.sigma_unit(p))

    def test_mismatch_rows(self):
        rows = Q.mismatch(params(), range(1, 4))
        self.assertEqual([r[0] for r in rows], [1, 2, 3])
        for _, dmax, imax, carry in rows:
            self.assertTrue(0 < dmax < 0.5 and 0 < imax < 0.5 and abs(carry) <= dmax)


class Pickers(unittest.TestCase):
    def test_worst_carry_both_orders(self):
        base = {k: 0.0 for k in range(2, 256)}
        for a, b in ((0.3, -0.4), (-0.4, 0.3)):
            self.assertEqual(Q.carries({**base, 16: a, 32: b})[1], -0.4)
        self.assertEqual(Q.carries({**base, 16: -0.3, 32: 0.4})[1], 0.4)
        with self.assertRaises(Q.qm.MeasureError):
            Q.carries({k: 0.0 for k in range(2, 100)})

    def test_worst_abs_and_three_sigma(self):
        self.assertEqual(Q.worst_abs([0.1, -0.3]), 0.3)
        self.assertEqual(Q.worst_abs([-0.3, 0.1]), 0.3)
        self.assertEqual(Q.three_sigma([1.0, 2.0, 3.0]), (2.0, -1.0, 5.0))
        self.assertEqual(Q.three_sigma([3.0, 1.0, 2.0]), (2.0, -1.0, 5.0))
        for bad in ([], [1.0]):
            with self.assertRaises(Q.qm.MeasureError):
                Q.three_sigma(bad)
        with self.assertRaises(Q.qm.MeasureError):
            Q.worst_abs([])


class Pieces(unittest.TestCase):
    def test_pwl_integral(self):
        t = np.array([[0.0, 1.0], [1.0, 3.0]])
        for v, v0, want in ((0.5, 0.0, 0.75), (2.0, 0.0, 5.0), (-1.0, 0.0, -1.0), (1.0, 0.5, 1.25)):
            self.assertAlmostEqual(float(Q.pwl_integral(t, v, v0)), want, places=12)

    def test_summaries_read_back(self):
        p = ideal_params(pY=0.3, delta=0.02, pX=2.0, x_to={"bp3": 0.01}, y_to={"bp5": 0.04})
        p["cmatrix_f"].update({"y|xr": 0.05 * C0, "x|xr": 0.1 * C0})
        s = Q.summaries(check(p))
        want = {"p_y_c0": 0.35, "delta_c0": 0.02, "p_x_c0": 2.1, "x_to_bp3_c0": 0.01,
                "y_to_bp5_c0": 0.04, "x_to_bp4_c0": 0.0, "y_to_bp3_c0": 0.0}
        for k, v in want.items():
            self.assertAlmostEqual(s[k], v, delta=1e-9, msg=k)


class CarrySplit(unittest.TestCase):
    """Each source alone lands in its own class, with the carry it gives alone."""

    def test_each_source_in_its_class(self):
        cases = ((dict(pY=1.0), "p_y", 0.457), (dict(delta=0.01), "delta", -0.0705),
                 (dict(x_to={"bp3": 0.01}), "x_to_lsb", -0.1605),
                 (dict(y_to={"bp5": 0.01}), "y_to_msb", None))
        for kw, name, want in cases:
            split, k, worst = Q.carry_split(params(**kw))
            for cls, v in split.items():
                if cls != name:
                    self.assertAlmostEqual(v, 0.0, delta=1e-9, msg=f"{kw}: {cls}")
            self.assertAlmostEqual(split[name], worst, delta=1e-9, msg=str(kw))
            if want is not None:
                self.assertAlmostEqual(worst, want, delta=0.001, msg=str(kw))

    def test_sources_of_both_signs_add_up(self):
        split, k, worst = Q.carry_split(params(pY=0.4, delta=0.01))
        self.assertGreater(split["p_y"], 0.15)
        self.assertLess(split["delta"], -0.05)
        self.assertAlmostEqual(sum(split.values()), worst, delta=0.005)

    def test_larger_x_units_read_as_x_groups(self):
        p = ideal_params()
        for b, n in (("bp7", 8), ("bp6", 4), ("bp5", 2), ("bp4", 1)):
            p["cmatrix_f"][f"x|{b}"] = n * C0 * 1.005      # X's units 0.5 % over Y's
        split, k, worst = Q.carry_split(check(p))
        self.assertGreater(worst, 0.05)                    # the MSB steps larger: carries long (about 16 x 0.5 %)
        self.assertAlmostEqual(split["x_groups"], worst, delta=1e-9)


def write(obj_or_text):
    f = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
    f.write(obj_or_text if isinstance(obj_or_text, str) else json.dumps(obj_or_text))
    f.close()
    return f.name


def cli(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            rc = Q.main(["quarc.py", *args])
        except SystemExit as e:
            rc = e.code
    return rc, out.getvalue(), err.getvalue()


class BadInput(unittest.TestCase):
    def bad(self, p, text):
        with self.assertRaises(ParamError) as cm:
            load(write(p))
        self.assertIn(text, str(cm.exception))
        rc, out, err = cli(write(p))
        self.assertEqual((rc, out), (1, ""))
        self.assertIn(text, err)

    def test_each_fails(self):
        good = ideal_params()
        self.bad({k: v for k, v in good.items() if k != "c0_f"}, "missing key(s) c0_f")
        self.bad(dict(good, extra=1), "unknown key(s) extra")
        self.bad(json.dumps(good)[:-20], "not JSON")
        self.bad(dict(good, vref=float("nan")), "vref: not finite")
        self.bad(dict(good, vref="1.2"), "vref: not a number")
        self.bad(dict(good, ktc=1), "ktc")
        cm = {k: v for k, v in good["cmatrix_f"].items() if k != "y|vssa"}
        self.bad(dict(good, cmatrix_f=cm), "(chi): pair y|vssa missing")
        cm = {k: v for k, v in good["cmatrix_f"].items() if k != "y|bp3"}
        self.bad(dict(good, cmatrix_f=cm), "node bp3 missing")
        self.bad(dict(good, cmatrix_f=dict(good["cmatrix_f"], **{"x|nokit": 1e-15})), "node nokit")
        self.bad(dict(good, t_decide_s=[5e-8] * 7), "t_decide_s")
        self.bad(dict(good, comparator={"offset_v": 0.0}), "missing key(s) noise_v_rms")
        self.bad(dict(good, leak_a={"x": [[0.6, 0.0]], "y": [[0.6, 0.0]]}), "missing key(s) xr")
        self.bad(dict(good, y_dc_f=[[0.7, 0.0], [0.6, 0.0]]), "voltages do not rise")

    def test_missing_file_and_short_record_fail(self):
        rc, out, err = cli(os.path.join(tempfile.gettempdir(), "no_such_params.json"))
        self.assertEqual((rc, out), (1, ""))
        rc, out, err = cli(write(ideal_params()), "--points", "1000")
        self.assertEqual((rc, out), (1, ""))
        self.assertIn("at least 4096", err)


class Cli(unittest.TestCase):
    def test_figures_and_files(self):
        out_dir = tempfile.mkdtemp()
        rc, out, err = cli(write(ideal_params(pY=1.0)), "--seeds", "3", "--out", out_dir)
        self.assertEqual(rc, 0, err)
        fig = dict((k, float(v)) for k, v in (ln.split(" = ") for ln in out.splitlines()))
        self.assertAlmostEqual(fig["carry_dnl_model_lsb"], 0.457, delta=0.001)
        for k in range(16, 256, 16):
            self.assertAlmostEqual(fig[f"carry{k:03d}_lsb"], 0.457, delta=0.001)
        self.assertAlmostEqual(fig["p_y_c0"], 1.0, delta=1e-9)
        self.assertGreater(fig["sndr_db"], 45)
        self.assertLess(fig["carry_dnl_mismatch_lo_lsb"], fig["carry_dnl_mismatch_hi_lsb"])
        with open(os.path.join(out_dir, "model_record.csv")) as f:
            self.assertEqual(len(f.read().splitlines()), 4097)
        with open(os.path.join(out_dir, "model_linearity.csv")) as f:
            rows = f.read().splitlines()
        self.assertEqual((rows[0], len(rows)), ("k,dnl_lsb,inl_lsb", 255))


if __name__ == "__main__":
    unittest.main()
