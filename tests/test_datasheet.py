# ==============================================================================
# test_datasheet.py
# Tests of the datasheet generator
# ==============================================================================
"""Tests of tools/datasheet.py on synthetic run folders."""
import csv
import json
import os
import shutil
import struct
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import datasheet as ds  # noqa: E402
import gen_benches as gb  # noqa: E402
import quarc_meas as qm  # noqa: E402

VDD = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}
VREF = 1.2
VCM = 0.6
BITS = [f"b{i}" for i in range(7, -1, -1)]


# --- synthetic inputs ---------------------------------------------------------

def ideal_record(n=4096, cycles=409, ampl=0.599):
    """(vin, codes) of an ideal 8-bit quantiser of a coherent sine about VCM."""
    k = np.arange(n)
    vin = VCM + ampl * np.sin(2 * np.pi * cycles * k / n)
    codes = np.clip(np.floor(vin * 256 / VREF), 0, 255).astype(int)
    return vin, codes


def write_record(path, n=4096, cycles=409, ampl=0.599, header=("n", "vin_v", "code")):
    vin, codes = ideal_record(n, cycles, ampl)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        for i, (v, c) in enumerate(zip(vin, codes)):
            w.writerow([i, f"{v:.6f}", int(c)])


def dnl_table_text(inl_true, gain_full=0.0, vdd=1.8, lsb_v=3.8e-3):
    """A dnl bench table over the bench's own windows for a CDAC at c + inl_true[c] LSB,
    its direct 0 -> 255 step (1 + gain_full) times 255 LSB."""
    rows = []
    t = 0.0

    def row(t, x, rst, code):
        bits = [vdd if (code >> (7 - i)) & 1 else 0.0 for i in range(8)]
        rows.append(" ".join(f"{v:.9g}" for v in [t, x, vdd if rst else 0.0] + bits))

    for w in gb.dnl_windows():
        c0 = w[0]
        row(t + 0.5e-9, VCM, True, c0)
        row(t + 19.5e-9, VCM, True, c0)
        t += 20e-9
        for c in w:
            if w == [0, 255]:
                x = VCM + (lsb_v * 255 * (1 + gain_full) if c == 255 else 0.0)
            else:
                x = VCM + lsb_v * ((c + inl_true[c]) - (c0 + inl_true[c0]))
            row(t + 0.5e-9, x, False, c)
            row(t + 9.5e-9, x, False, c)
            t += 10e-9
    row(t + 0.5e-9, VCM, True, 0)
    row(t + 1.5e-9, VCM, True, 0)
    head = "time v(xq.x) v(rst_top) " + " ".join(f"v({b})" for b in BITS)
    return head + "\n" + "\n".join(rows) + "\n"


def inl_profile():
    inl = np.zeros(256)
    inl[128:192] = 0.25       # DNL +0.25 at 128, -0.25 at 192
    inl[64:96] = -0.1         # DNL -0.1 at 64, +0.1 at 96
    return inl


def convert_table(vins, vdd=1.8, invert_clk=False, reverse_bits=False, step=1e-9):
    """Back-to-back conversions as rtl/sar.sv runs them, frame k's h2 at 100 + 500 k ns,
    an ideal comparator on X = VCM + (DAC(trial) - VIN)/2."""
    h = lambda k, n: 100e-9 + 500e-9 * k + (n - 2) * 25e-9   # noqa: E731
    n_conv = len(vins)
    tstop = h(n_conv, 2) + 60e-9
    t = np.arange(0, tstop, step)
    lsb = VREF / 256
    clk = ((t - 99.5e-9) % 50e-9 < 25e-9) & (t >= 99.5e-9)
    if invert_clk:
        clk = ~clk
    sig = {k: np.zeros_like(t) for k in ["vins", "eoc", "rst_top", "x", "xr", "cmp", "samp",
                                         "rst_y", "drv_en"] + BITS + [f"dout{i}" for i in range(7, -1, -1)]}
    sig["rst_top"][:] = 1
    sig["rst_y"][:] = 1
    sig["x"][:] = VCM
    sig["xr"][:] = VCM
    codes = []
    for k, vin in enumerate(vins):
        d = 1e-9
        sig["vins"][t >= h(k, 2) - 250e-9] = vin
        on = lambda a, b: (t >= a + d) & (t < b + d)   # noqa: E731
        sig["samp"][on(h(k, 2), h(k, 4))] = 1
        sig["rst_top"][on(h(k, 4), h(k, 21))] = 0
        sig["rst_y"][on(h(k, 3), h(k, 21))] = 0
        sig["drv_en"][on(h(k, 5), h(k, 22))] = 1
        trial = 128
        code = 0
        for j in range(8):                      # trial j set at h(3 + 2j), read at h(7 + 2j)
            a = h(k, 3 + 2 * j) if j else h(k, 3)
            b = h(k, 5 + 2 * j) if j < 7 else h(k, 23)
            for i, name in enumerate(BITS):
                sig[name][on(a, b)] = vdd * ((trial >> (7 - i)) & 1)
            x = VCM + (trial * lsb - vin) / 2
            sig["x"][on(max(a, h(k, 5)), b)] = x
            keep = x < VCM
            sig["cmp"][on(h(k, 6 + 2 * j), h(k, 8 + 2 * j))] = vdd * keep
            bit = 1 << (7 - j)
            if keep:
                code |= bit
            trial = code | (bit >> 1)
        sig["eoc"][on(h(k, 21), h(k, 23))] = vdd
        for i in range(8):
            sig[f"dout{7 - i}"][t >= h(k, 21) + d] = vdd * ((code >> (7 - i)) & 1)
        codes.append(code)
    sig["clk"] = clk * vdd
    for n in ["rst_top", "rst_y", "samp", "drv_en"]:
        sig[n] = sig[n] * vdd
    if reverse_bits:
        sig.update({f"b{i}": sig[f"b{7 - i}"].copy() for i in range(8)})
    sig["time"] = t
    return sig, codes


def table_text(sig, names):
    cols = ["time"] + names
    head = " ".join("time" if n == "time" else f"v({'xq.' + n if n in ('x', 'xr') else n})"
                    for n in cols)
    data = np.column_stack([sig[n] for n in cols])
    return head + "\n" + "\n".join(" ".join(f"{v:.6g}" for v in r) for r in data) + "\n"


LIMITS = """kind = "models"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vref = 1.2, vcm = 0.6}
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -40
params = {vref = 1.2, vcm = 0.6}
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.9
temp = 85
params = {vref = 1.2, vcm = 0.6}
[[spec]]
name = "cdac_dnl"
figure = "dnl.dnl_max_lsb"
max = 0.3
unit = "LSB"
[[spec]]
name = "carry_dnl_mismatch"
figure = "carries.carry_dnl_worst_lsb"
samples = 30
statistic = "3sigma"
min = -0.5
max = 0.5
unit = "LSB"
[[spec]]
name = "sine_tt"
figure = "sine.sndr_db"
min = 46
unit = "dB"
corners = ["tt"]
[[spec]]
name = "sndr_model"
figure = "model.sndr_db"
min = 46
unit = "dB"
[[spec]]
name = "sndr_model_stretch"
figure = "model.sndr_db"
min = 48
unit = "dB"
stretch = true
[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
"""

CONFIG = """include = "signoff/q.limits.toml"
[[cell]]
name = "cdac_core"
layout = "build/core.gds"
[[spec]]
name = "comparator_decisions"
figure = "comparator.comp_errors"
max = 0
[[bench]]
name = "dnl"
deck = "benches/conv.sp"
[[bench]]
name = "carries"
deck = "benches/conv.sp"
[[bench]]
name = "sine"
deck = "benches/conv.sp"
[[bench]]
name = "convert"
deck = "benches/conv.sp"
[[bench]]
name = "comparator"
deck = "benches/blocks/comp.sp"
[[bench]]
name = "logic"
command = "true"
no_corners = "Icarus"
"""

PENDING = """# open items
q:spec:sndr_model    the model is not built yet
model                the model and its bench: not built yet
"""

VALUES = [
    ("cdac_dnl", "tt", 0.03, "LSB"), ("cdac_dnl", "ss_cold", 0.02, "LSB"),
    ("cdac_dnl", "ff_hot", 0.01, "LSB"),
    ("carry_dnl_mismatch", "tt, 3sigma of 30 samples", -0.14, "LSB"),
    ("carry_dnl_mismatch", "tt, 3sigma of 30 samples", 0.24, "LSB"),
    ("sine_tt", "tt", 49.8, "dB"),
    ("logic_bench", "tt", 0.0, ""),
    ("comparator_decisions", "tt", 0.0, ""), ("comparator_decisions", "ss_cold", 0.0, ""),
    ("comparator_decisions", "ff_hot", 0.0, ""),
]


def report_for(values, verdict="OPEN"):
    figs, items = {}, []
    conf_specs = {"cdac_dnl": {"max": 0.3}, "carry_dnl_mismatch": {"min": -0.5, "max": 0.5},
                  "sine_tt": {"min": 46}, "logic_bench": {"max": 0},
                  "comparator_decisions": {"max": 0}}
    for name, spec in conf_specs.items():
        vals = [(w, v) for n, w, v, _ in values if n == name]
        if vals:
            figs[f"spec.{name}"] = ds.worst(dict(spec, name=name), vals)[1]
            items.append({"name": name, "status": "pass", "text": ""})
    items += [{"name": "sndr_model", "status": "fail", "text": "no bench"}]
    return {"verdict": verdict, "name": "q", "figures": figs,
            "checks": {"spec": {"status": "open", "items": items,
                                "notes": ["stretch row sndr_model_stretch, not measured: "
                                          "there is no [[bench]] named model yet"]}}}


SHEET = "# Sheet\n\nbefore\n\n" + ds.FIGURES_BEGIN + "\nold\n" + ds.FIGURES_END + "\n\nafter\n"


class Project:
    """A small project and run folder in a temporary directory."""

    def __init__(self, values=VALUES, with_dnl=True, with_convert=True, with_model=True):
        self.dir = tempfile.mkdtemp(prefix="sheet_")
        d = self.dir
        for sub in ["signoff", "benches/blocks", "blocks", "run/spec", "plots", "docs"]:
            os.makedirs(os.path.join(d, sub), exist_ok=True)
        self.put("signoff/q.limits.toml", LIMITS)
        self.put("signoff/q.toml", CONFIG)
        self.put("signoff/pending", PENDING)
        self.put("benches/conv.sp", "conv\n.include blocks/quarc.sp\nxq a b quarc\n.end\n")
        self.put("blocks/quarc.sp", ".subckt quarc a b\nxcore a b\n+ cdac_core\n.ends\n")
        self.put("benches/blocks/comp.sp", "comp\nxpre a b c d preamp $ not cdac_core\n.end\n")
        self.put("docs/sheet.md", SHEET)
        self.dnl = {}
        if with_dnl:
            for c, g in (("tt", 0.0), ("ss_cold", 0.005), ("ff_hot", 0.01)):
                p = self.put(f"run/spec/dnl/{c}/dnl.dat", dnl_table_text(inl_profile(), g, VDD[c]))
                d_, _, _ = ds.dnl_inl(qm.read_table(p), VDD[c])
                self.dnl[c] = float(np.max(np.abs(d_)))
            values = [(n, w, self.dnl[w] if n == "cdac_dnl" else v, u) for n, w, v, u in values]
        self.values = values
        self.write_values(values)
        self.put("run/report.json", json.dumps(report_for(values)))
        if with_convert:
            sig, _ = convert_table([127.5 * VREF / 256] * 10)
            self.put("run/spec/convert/tt/convert.dat", table_text(sig, ds.CONVERT_COLUMNS))
        if with_model:
            os.makedirs(os.path.join(d, "run/spec/model/tt"), exist_ok=True)
            write_record(os.path.join(d, "run/spec/model/tt/model_record.csv"))

    def put(self, rel, text):
        p = os.path.join(self.dir, rel)
        os.makedirs(os.path.dirname(p), exist_ok=True)
        with open(p, "w") as f:
            f.write(text)
        return p

    def write_values(self, values):
        with open(os.path.join(self.dir, "run/spec/values.csv"), "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(ds.VALUES_COLUMNS)
            for n, wh, v, u in values:
                w.writerow([n, wh, repr(v), u, "schematic"])

    def argv(self, *extra):
        d = self.dir
        return [os.path.join(d, "run"), "--plots", os.path.join(d, "plots"),
                "--sheet", os.path.join(d, "docs/sheet.md"),
                "--pending", os.path.join(d, "signoff/pending"),
                "--config", os.path.join(d, "signoff/q.toml"), "--config-label", "signoff/q.toml",
                "--root", d, "--run-label", "a test run"] + list(extra)

    def conf(self):
        return ds.load_config(os.path.join(self.dir, "signoff/q.toml"), self.dir)

    def lines(self, values=None):
        conf = self.conf()
        if values is not None:
            self.write_values(values)
        vals = ds.read_values(os.path.join(self.dir, "run/spec/values.csv"), conf)
        rep = ds.read_report(os.path.join(self.dir, "run/report.json"))
        pend = ds.read_pending(os.path.join(self.dir, "signoff/pending"))
        return ds.table_lines(conf, vals, rep, pend, "signoff/q.toml")

    def close(self):
        shutil.rmtree(self.dir, ignore_errors=True)


def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", head[16:24])


def quiet_main(argv):
    import contextlib
    import io
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = ds.main(argv)
    return rc, out.getvalue(), err.getvalue()


# --- DNL and INL --------------------------------------------------------------

class DnlInl(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp(prefix="sheet_dnl_")

    def tearDown(self):
        shutil.rmtree(self.tmp, ignore_errors=True)

    def table(self, gain_full=0.0):
        p = os.path.join(self.tmp, "dnl.dat")
        with open(p, "w") as f:
            f.write(dnl_table_text(inl_profile(), gain_full))
        return qm.read_table(p)

    def test_known_dnl_and_inl(self):
        d, inl, large = ds.dnl_inl(self.table(), 1.8)
        self.assertEqual(d.size, 255)
        self.assertAlmostEqual(d[128 - 1], 0.25, places=6)     # d[k-1]: transition k
        self.assertAlmostEqual(d[192 - 1], -0.25, places=6)
        self.assertAlmostEqual(d[64 - 1], -0.10, places=6)
        self.assertAlmostEqual(d[96 - 1], 0.10, places=6)
        self.assertAlmostEqual(float(np.max(np.abs(np.delete(d, [63, 95, 127, 191])))), 0, places=6)
        np.testing.assert_allclose(inl, inl_profile(), atol=1e-6)
        self.assertAlmostEqual(large, 0, places=6)

    def test_direct_step_larger_moves_no_dnl(self):
        # the direct 0 -> 255 step 1 % larger than the unit steps' sum: the DNL
        # against the mean unit step stays the profile's, and the direct step
        # reads 2.55 LSB over 255
        d, inl, large = ds.dnl_inl(self.table(0.01), 1.8)
        self.assertAlmostEqual(d[128 - 1], 0.25, places=6)
        self.assertAlmostEqual(d[10], 0, places=6)
        self.assertAlmostEqual(large, 2.55, places=5)
        np.testing.assert_allclose(inl, inl_profile(), atol=1e-6)
        self.assertEqual(inl[0], 0)
        self.assertAlmostEqual(inl[255], 0, places=9)

    def test_direct_step_smaller_reads_negative(self):
        d, inl, large = ds.dnl_inl(self.table(-0.01), 1.8)
        self.assertAlmostEqual(d[192 - 1], -0.25, places=6)
        self.assertAlmostEqual(large, -2.55, places=5)

    def test_missing_transitions_fail(self):
        t = self.table()
        keep = t["time"] < 300e-9          # the 0 -> 255 window and the first unit one only
        short = {k: v[keep] for k, v in t.items()}
        with self.assertRaises(ds.SheetError):
            ds.dnl_inl(short, 1.8)

    def test_plot_is_a_small_png(self):
        d, inl, c = ds.dnl_inl(self.table(), 1.8)
        data = ds.plot_dnl_inl([("tt", d, inl, c), ("ff_hot", -d, -inl, c)], "a test run")
        p = os.path.join(self.tmp, "a.png")
        with open(p, "wb") as f:
            f.write(data)
        self.assertEqual(png_size(p), (800, 500))
        self.assertLess(len(data), ds.PNG_MAX_BYTES)


# --- one conversion -----------------------------------------------------------

class Conversion(unittest.TestCase):
    VINS = [200.3 * VREF / 256, 100.4 * VREF / 256, 37.7 * VREF / 256]

    def test_half_cycles_and_code(self):
        sig, codes = convert_table(self.VINS)
        self.assertEqual(codes, [200, 100, 37])
        conv = ds.conversion_data(sig, 1.8, index=1)
        self.assertEqual(conv["code"], 100)
        # frame 1: h2 at 600 ns, so h0 at 550 ns, h4 (sampling) at 650 ns, h21 at 1075 ns
        self.assertAlmostEqual(conv["edges"][0] * 1e9, 550, delta=0.6)
        self.assertAlmostEqual(conv["edges"][4] * 1e9, 650, delta=0.6)
        self.assertAlmostEqual(conv["edges"][21] * 1e9, 1075, delta=0.6)
        self.assertAlmostEqual(conv["ts"] * 1e9, 651, delta=0.6)
        self.assertEqual(len(conv["edges"]), 22)

    def test_inverted_clock_fails(self):
        sig, _ = convert_table(self.VINS, invert_clk=True)
        with self.assertRaises(ds.SheetError):
            ds.conversion_data(sig, 1.8, index=1)

    def test_trial_bits_in_reverse_order_fail(self):
        sig, _ = convert_table(self.VINS, reverse_bits=True)
        with self.assertRaises(ds.SheetError):
            ds.conversion_data(sig, 1.8, index=1)

    def test_missing_column_fails(self):
        sig, _ = convert_table(self.VINS)
        del sig["xr"]
        with self.assertRaises(qm.MeasureError):
            ds.conversion_data(sig, 1.8, index=1)

    def test_index_beyond_the_run_fails(self):
        sig, _ = convert_table(self.VINS)
        with self.assertRaises(ds.SheetError):
            ds.conversion_data(sig, 1.8, index=3)


# --- spectrum -----------------------------------------------------------------

class Spectrum(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp(prefix="sheet_rec_")

    def tearDown(self):
        shutil.rmtree(self.tmp, ignore_errors=True)

    def rec(self, **kw):
        p = os.path.join(self.tmp, "r.csv")
        write_record(p, **kw)
        return p

    def test_ideal_quantiser_sndr(self):
        _, codes = ds.read_record(self.rec())
        db, m, sndr = ds.spectrum(codes)
        self.assertEqual(m, 409)
        # 6.02 * 8 + 1.76 = 49.9 dB for a full-scale sine
        self.assertGreater(sndr, 49.3)
        self.assertLess(sndr, 50.5)
        self.assertAlmostEqual(db[409], 20 * np.log10(0.599 / 0.6), delta=0.1)

    def test_half_amplitude_loses_6_db(self):
        _, full = ds.read_record(self.rec())
        _, half = ds.read_record(self.rec(ampl=0.2995))
        self.assertAlmostEqual(ds.spectrum(full)[2] - ds.spectrum(half)[2], 6.0, delta=0.7)

    def test_missing_column_fails(self):
        with self.assertRaises(ds.SheetError):
            ds.read_record(self.rec(header=("n", "vin_v", "dout")))

    def test_garbled_code_fails(self):
        p = self.rec()
        with open(p) as f:
            lines = f.read().splitlines()
        lines[10] = "9,0.6,12.5"
        with open(p, "w") as f:
            f.write("\n".join(lines) + "\n")
        with self.assertRaises(ds.SheetError):
            ds.read_record(p)

    def test_not_coherent_fails(self):
        _, codes = ds.read_record(self.rec(cycles=410))
        with self.assertRaises(ds.SheetError):
            ds.spectrum(codes)

    def test_missing_file_fails(self):
        with self.assertRaises(ds.SheetError):
            ds.read_record(os.path.join(self.tmp, "none.csv"))


# --- the figures table --------------------------------------------------------

class Table(unittest.TestCase):
    def setUp(self):
        self.p = Project(with_dnl=False, with_convert=False, with_model=False)

    def tearDown(self):
        self.p.close()

    def line(self, lines, row):
        hits = [ln for ln in lines if ln.startswith(f"| {row} |") or ln.startswith(f"| {row} (")]
        self.assertEqual(len(hits), 1, lines)
        return hits[0]

    def test_known_lines(self):
        lines = self.p.lines()
        self.assertEqual(self.line(lines, "cdac_dnl"),
                         "| cdac_dnl | <= 0.3 | 0.03 / 0.02 / 0.01 | tt / ss_cold / ff_hot | 0.03 at tt | "
                         "LSB | extracted core, other blocks schematic | signoff run signoff/q.toml, "
                         "bench dnl | met |")
        self.assertEqual(self.line(lines, "carry_dnl_mismatch"),
                         "| carry_dnl_mismatch | mean +- 3 sigma of 30 samples within +-0.5 | "
                         "-0.14 ... +0.24 | tt, 3sigma of 30 samples | +0.24 at tt | LSB | "
                         "extracted core, other blocks schematic | signoff run signoff/q.toml, "
                         "bench carries | met |")
        self.assertEqual(self.line(lines, "sndr_model"),
                         "| sndr_model | >= 46 | not measured | - | - | dB | model | signoff run "
                         "signoff/q.toml, bench model | not measured: the model is not built yet |")
        self.assertIn("not measured: there is no [[bench]] named model yet",
                      self.line(lines, "sndr_model_stretch"))
        self.assertIn("| no corner (command) | 0 | - | RTL (Icarus) |", self.line(lines, "logic_bench"))
        self.assertEqual(self.line(lines, "comparator_decisions"),
                         "| comparator_decisions (project's own row) | <= 0 | 0 / 0 / 0 | "
                         "tt / ss_cold / ff_hot | 0 at tt | - | schematic | signoff run "
                         "signoff/q.toml, bench comparator | met |")
        # the configuration's order: the specification's rows, then the project's
        names = [ln.split("|")[1].strip().split()[0] for ln in lines[2:]]
        self.assertEqual(names, ["cdac_dnl", "carry_dnl_mismatch", "sine_tt", "sndr_model",
                                 "sndr_model_stretch", "logic_bench", "comparator_decisions"])

    def test_worst_in_both_orders(self):
        a = self.p.lines()
        b = self.p.lines(list(reversed(VALUES)))
        self.assertEqual(a, b)
        # the worst moved to ff_hot, in either order of the file
        moved = [("cdac_dnl", "tt", 0.01, "LSB"), ("cdac_dnl", "ss_cold", 0.02, "LSB"),
                 ("cdac_dnl", "ff_hot", 0.03, "LSB")] + VALUES[3:]
        for vals in (moved, list(reversed(moved))):
            with open(os.path.join(self.p.dir, "run/report.json"), "w") as f:
                json.dump(report_for(vals), f)
            ln = self.line(self.p.lines(vals), "cdac_dnl")
            self.assertIn("| 0.01 / 0.02 / 0.03 | tt / ss_cold / ff_hot | 0.03 at ff_hot |", ln)

    def test_two_sided_worst_in_both_orders(self):
        for lo_first in (True, False):
            pair = [("carry_dnl_mismatch", "tt, 3sigma of 30 samples", -0.3, "LSB"),
                    ("carry_dnl_mismatch", "tt, 3sigma of 30 samples", 0.2, "LSB")]
            vals = VALUES[:3] + (pair if lo_first else pair[::-1]) + VALUES[5:]
            with open(os.path.join(self.p.dir, "run/report.json"), "w") as f:
                json.dump(report_for(vals), f)
            ln = self.line(self.p.lines(vals), "carry_dnl_mismatch")
            self.assertIn("| -0.3 ... +0.2 | tt, 3sigma of 30 samples | -0.3 at tt |", ln)

    def test_min_limit_worst_is_the_lowest(self):
        spec = {"name": "s", "min": 46}
        self.assertEqual(ds.worst(spec, [("tt", 49.0), ("ff_hot", 47.0)]), ("ff_hot", 47.0))
        self.assertEqual(ds.worst(spec, [("ff_hot", 47.0), ("tt", 49.0)]), ("ff_hot", 47.0))

    def test_report_figure_that_differs_fails(self):
        rep = report_for(VALUES)
        rep["figures"]["spec.cdac_dnl"] = 0.02
        with open(os.path.join(self.p.dir, "run/report.json"), "w") as f:
            json.dump(rep, f)
        with self.assertRaises(ds.SheetError):
            self.p.lines()

    def test_garbled_value_fails(self):
        with open(os.path.join(self.p.dir, "run/spec/values.csv"), "a") as f:
            f.write("sine_tt,tt,about 50,dB,schematic\n")
        with self.assertRaises(ds.SheetError):
            self.p.lines()

    def test_unknown_corner_or_row_fails(self):
        for bad in ([("cdac_dnl", "nokit_corner", 0.01, "LSB")], [("no_such_row", "tt", 1.0, "")]):
            with self.assertRaises(ds.SheetError):
                self.p.lines(VALUES + bad)

    def test_row_without_value_or_reason_fails(self):
        self.p.put("signoff/pending", "model  the model\n")
        with self.assertRaises(ds.SheetError):
            self.p.lines()

    def test_pending_item_without_reason_fails(self):
        self.p.put("signoff/pending", "q:spec:sndr_model\n")
        with self.assertRaises(ds.SheetError):
            self.p.lines()

    def test_view_that_disagrees_with_the_deck_fails(self):
        # the comparator's deck now holds the drawn core: the mapping says schematic
        self.p.put("benches/blocks/comp.sp", "comp\nxcore a b cdac_core\n.end\n")
        conf = self.p.conf()
        with self.assertRaises(ds.SheetError):
            ds.check_views(conf, self.p.dir, {"comparator"})
        ds.check_views(conf, self.p.dir, {"dnl", "logic"})

    def test_the_projects_decks_agree_with_the_mapping(self):
        root = os.path.join(HERE, "..")
        conf = ds.load_config(os.path.join(root, "signoff", "quarc.toml"), root)
        benches = set(conf["benches"]) | {s["figure"].split(".")[0] for s in conf["specs"]}
        ds.check_views(conf, root, benches)
        self.assertEqual(ds.bench_view("dnl"), ds.VIEW_EXTRACTED)
        self.assertEqual(ds.bench_view("comparator"), ds.VIEW_SCHEMATIC)

    def test_pending_in_plain_words(self):
        words = ds.pending_words(ds.read_pending(os.path.join(self.p.dir, "signoff/pending")))
        self.assertEqual(words, ["- row sndr_model: the model is not built yet",
                                 "- model (the project's own item): the model and its bench: not built yet"])


# --- the command --------------------------------------------------------------

class Command(unittest.TestCase):
    def tearDown(self):
        self.p.close()

    def test_writes_plots_and_rewrites_only_the_figures(self):
        self.p = Project()
        rc, out, err = quiet_main(self.p.argv())
        self.assertEqual(rc, 0, err)
        for name in ("dnl_inl.png", "conversion.png", "spectrum.png"):
            p = os.path.join(self.p.dir, "plots", name)
            self.assertEqual(png_size(p), (800, 500))
            self.assertLess(os.path.getsize(p), ds.PNG_MAX_BYTES)
        with open(os.path.join(self.p.dir, "docs/sheet.md")) as f:
            text = f.read()
        self.assertTrue(text.startswith("# Sheet\n\nbefore\n\n" + ds.FIGURES_BEGIN + "\n"))
        self.assertTrue(text.endswith(ds.FIGURES_END + "\n\nafter\n"))
        self.assertNotIn("\nold\n", text)
        self.assertIn("Verdict of that run: SIGNOFF OPEN.", text)
        self.assertIn("- row sndr_model: the model is not built yet", text)

    def assert_fails_writing_nothing(self, argv):
        rc, out, err = quiet_main(argv)
        self.assertEqual(rc, 1)
        self.assertIn("nothing written", err)
        self.assertEqual(os.listdir(os.path.join(self.p.dir, "plots")), [])
        with open(os.path.join(self.p.dir, "docs/sheet.md")) as f:
            self.assertEqual(f.read(), SHEET)
        return err

    def test_missing_column_writes_nothing(self):
        self.p = Project()
        sig, _ = convert_table([127.5 * VREF / 256] * 10)
        self.p.put("run/spec/convert/tt/convert.dat",
                   table_text(sig, [c for c in ds.CONVERT_COLUMNS if c != "cmp"]))
        err = self.assert_fails_writing_nothing(self.p.argv())
        self.assertIn("no column cmp", err)

    def test_missing_files_write_nothing(self):
        self.p = Project(with_model=False)
        err = self.assert_fails_writing_nothing(self.p.argv())
        self.assertIn("model_record.csv", err)
        os.remove(os.path.join(self.p.dir, "run/spec/dnl/ss_cold/dnl.dat"))
        err = self.assert_fails_writing_nothing(self.p.argv())
        self.assertIn("ss_cold/dnl.dat", err)

    def test_dnl_of_another_run_writes_nothing(self):
        self.p = Project()
        vals = [(n, w, v * 1.5 if n == "cdac_dnl" else v, u) for n, w, v, u in self.p.values]
        self.p.write_values(vals)
        with open(os.path.join(self.p.dir, "run/report.json"), "w") as f:
            json.dump(report_for(vals), f)
        err = self.assert_fails_writing_nothing(self.p.argv())
        self.assertIn("another run", err)

    def test_sheet_without_markers_fails(self):
        self.p = Project()
        self.p.put("docs/sheet.md", "# Sheet\n")
        rc, _, err = quiet_main(self.p.argv())
        self.assertEqual(rc, 1)
        self.assertIn("end of figures", err)
        self.assertEqual(os.listdir(os.path.join(self.p.dir, "plots")), [])

    def test_record_elsewhere_needs_its_label(self):
        self.p = Project(with_model=False)
        rec = os.path.join(self.p.dir, "rec.csv")
        write_record(rec)
        with self.assertRaises(SystemExit):
            import contextlib
            import io
            with contextlib.redirect_stderr(io.StringIO()):
                ds.parse_args(self.p.argv("--model-record", rec))
        rc, out, err = quiet_main(self.p.argv("--model-record", rec, "--model-label", "a test record"))
        self.assertEqual(rc, 0, err)


# --record PATH: the spectrum's test record (ideal quantiser, 409 cycles in 4096 points)
if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--record":
        write_record(sys.argv[2])
        print(f"wrote {sys.argv[2]}: ideal 8-bit quantiser, 409 cycles in 4096 points")
    else:
        unittest.main()
