#!/usr/bin/env python3
# ==============================================================================
# datasheet.py
# Datasheet plots and figures table from a sign-off run
# ==============================================================================
"""QUARC's datasheet: its plots and its figures table, from a sign-off run."""
import argparse
import csv
import fnmatch
import io
import json
import math
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

TOOLS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(TOOLS, ".."))
sys.path.insert(0, TOOLS)
import quarc_meas as qm  # noqa: E402

FIGURES_BEGIN = "<!-- figures: written by tools/datasheet.py -->"
FIGURES_END = "<!-- end of figures -->"

NCODES = qm.NCODES
FS_HZ = 2e6                      # conversion rate (specification)
CLK_HALF_S = 25e-9               # half cycle of the 20 MHz clock
CONVERSION_INDEX = 8             # ninth convert input, 127.5 LSB: each trial after the MSB kept
PNG_SIZE_IN = (8.0, 5.0)         # 800 x 500 px at PNG_DPI
PNG_DPI = 100
PNG_MAX_BYTES = 80 * 1024
PNG_COLORS = 64

# --- views --------------------------------------------------------------------
# Take each bench's view from this map, not from values.csv: signoff labels every
# row "schematic", even where a deck runs cdac_core's extraction. check_views()
# holds the map against the decks and fails on a bench not listed here.
VIEW_EXTRACTED = "extracted core, other blocks schematic"
VIEW_SCHEMATIC = "schematic"
VIEW_MODEL = "model"
VIEW_RTL = "RTL (Icarus)"
VIEW_FLOW = "RTL/flow"
BENCH_VIEWS = {
    # converter decks: the whole macro (blocks/quarc.sp holds cdac_core)
    "dnl": VIEW_EXTRACTED,
    "carries": VIEW_EXTRACTED,
    "convert": VIEW_EXTRACTED,
    "sine": VIEW_EXTRACTED,
    "offset": VIEW_EXTRACTED,
    "gain": VIEW_EXTRACTED,
    "transitions": VIEW_EXTRACTED,
    "modes": VIEW_EXTRACTED,
    "convert_slow": VIEW_EXTRACTED,
    # block benches that load their block with cdac_core
    "order": VIEW_EXTRACTED,
    "sampler_blk": VIEW_EXTRACTED,
    "drivers_blk": VIEW_EXTRACTED,
    "parked_blk": VIEW_EXTRACTED,
    "comparator_core": VIEW_EXTRACTED,
    # block benches without cdac_core: comparator_float's X and xr are kit
    # MIM units behind the topsw schematic, not the drawn core
    "comparator": VIEW_SCHEMATIC,
    "comparator_float": VIEW_SCHEMATIC,
    "latch_blk": VIEW_SCHEMATIC,
    "preamp_blk": VIEW_SCHEMATIC,
    "preamp_noise": VIEW_SCHEMATIC,
    "topsw_blk": VIEW_SCHEMATIC,
    "register_smoke": VIEW_SCHEMATIC,
    # command benches: what they run
    "logic": VIEW_RTL,      # the register's own bench and reset test in Icarus
    "model": VIEW_MODEL,    # model/quarc.py with block-run parameters
    "flow": VIEW_FLOW,      # the register through the stock OpenROAD flow
}


class SheetError(Exception):
    """An input that cannot make a plot or a line: never a partial result."""


# --- configuration ------------------------------------------------------------

def read_toml(path):
    if not os.path.isfile(path):
        raise SheetError(f"no file {path}")
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise SheetError(f"{path}: not TOML: {e}")


def load_config(config, root):
    """The sign-off configuration and the limits it includes: name, corners, specs
    ('own' for the configuration's rows), benches, layout_cells and limits_file."""
    cfg = read_toml(config)
    inc = cfg.get("include")
    if not inc:
        raise SheetError(f"{config}: no include of the limits file")
    limits = read_toml(os.path.join(root, inc))
    corners = limits.get("corner", [])
    if not corners:
        raise SheetError(f"{inc}: no [[corner]]")
    for c in corners:
        if "name" not in c or "vdd" not in c:
            raise SheetError(f"{inc}: a corner without name or vdd")
    specs = []
    for own, src in ((False, limits), (True, cfg)):
        for s in src.get("spec", []):
            if "name" not in s or "figure" not in s or "." not in s["figure"]:
                raise SheetError(f"a [[spec]] without name or BENCH.FIGURE: {s}")
            if "min" not in s and "max" not in s:
                raise SheetError(f"row {s['name']}: no limit")
            specs.append(dict(s, own=own))
    names = [s["name"] for s in specs]
    if len(set(names)) != len(names):
        raise SheetError("a row name appears twice in the configuration")
    benches = {b["name"]: b for b in cfg.get("bench", []) if "name" in b}
    layout_cells = {c["name"] for c in cfg.get("cell", []) if c.get("layout")}
    name = cfg.get("name") or os.path.splitext(os.path.basename(config))[0]
    return {"name": name, "corners": corners, "specs": specs, "benches": benches,
            "layout_cells": layout_cells, "limits_file": inc}


def corner_vdd(conf, corner):
    for c in conf["corners"]:
        if c["name"] == corner:
            return float(c["vdd"])
    raise SheetError(f"corner {corner} is not in the limits")


# --- views: decks against the mapping -----------------------------------------

def deck_lines(path, root, seen=None):
    """A deck's logical lines with those of its .includes (its folder, then the root);
    a missing file fails."""
    seen = set() if seen is None else seen
    path = os.path.normpath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise SheetError(f"no deck or include file {path}")
    lines = []
    with open(path) as f:
        for ln in f.read().splitlines():
            ln = ln.split("$", 1)[0].rstrip()
            if not ln.strip() or ln.lstrip().startswith("*"):
                continue
            if ln.startswith("+") and lines:
                lines[-1] += " " + ln[1:]
            else:
                lines.append(ln)
    out = []
    for ln in lines:
        words = ln.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            inc = words[1].strip("'\"")
            cands = [os.path.join(os.path.dirname(path), inc), os.path.join(root, inc)]
            hit = next((c for c in cands if os.path.isfile(c)), None)
            if hit is None:
                raise SheetError(f"{path}: included file {inc} not found")
            out += deck_lines(hit, root, seen)
        else:
            out.append(ln)
    return out


def deck_holds(path, root, cells):
    """True when the deck (with its includes) instantiates one of cells."""
    for ln in deck_lines(path, root):
        words = ln.split()
        if words[0][0] not in "xX":
            continue
        plain = [w for w in words[1:] if "=" not in w]
        if plain and plain[-1] in cells:
            return True
    return False


def bench_view(bench):
    if bench not in BENCH_VIEWS:
        raise SheetError(f"bench {bench} has no view in tools/datasheet.py (BENCH_VIEWS)")
    return BENCH_VIEWS[bench]


def check_views(conf, root, benches):
    """Hold the mapping against each named bench's deck."""
    for b in sorted(benches):
        view = bench_view(b)
        deck = conf["benches"].get(b, {}).get("deck")
        if deck is None:
            continue          # a command bench, or one not configured yet
        holds = deck_holds(os.path.join(root, deck), root, conf["layout_cells"])
        want = VIEW_EXTRACTED if holds else VIEW_SCHEMATIC
        if view != want:
            raise SheetError(f"bench {b}: its deck {deck} "
                             + ("holds" if holds else "holds no")
                             + f" cell with a layout, but BENCH_VIEWS says '{view}'")


# --- values.csv, report.json, pending -----------------------------------------

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path, conf):
    """values.csv as a list of (row, corner, qualifier, value, unit)."""
    if not os.path.isfile(path):
        raise SheetError(f"no values table {path}")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != VALUES_COLUMNS:
        raise SheetError(f"{path}: header is not {','.join(VALUES_COLUMNS)}")
    known = {s["name"] for s in conf["specs"]}
    corners = [c["name"] for c in conf["corners"]]
    out = []
    for i, r in enumerate(rows[1:], start=2):
        if len(r) != len(VALUES_COLUMNS):
            raise SheetError(f"{path}:{i}: {len(r)} fields, expected {len(VALUES_COLUMNS)}")
        name, where, val, unit, _ = r
        if name not in known:
            raise SheetError(f"{path}:{i}: row {name} is in no configuration")
        m = re.match(r"^([A-Za-z0-9_]+)(.*)$", where.strip())
        if not m or m.group(1) not in corners:
            raise SheetError(f"{path}:{i}: '{where}' names no corner of the limits")
        try:
            v = float(val)
        except ValueError:
            raise SheetError(f"{path}:{i}: value '{val}' is not a number")
        if not math.isfinite(v):
            raise SheetError(f"{path}:{i}: value '{val}' is not finite")
        out.append((name, m.group(1), m.group(2).strip(" ,"), v, unit))
    if not out:
        raise SheetError(f"{path}: no values")
    return out


def read_report(path):
    if not os.path.isfile(path):
        raise SheetError(f"no report {path}")
    try:
        with open(path) as f:
            rep = json.load(f)
    except json.JSONDecodeError as e:
        raise SheetError(f"{path}: not JSON: {e}")
    try:
        verdict = rep["verdict"]
        figures = rep["figures"]
        spec = rep["checks"]["spec"]
        items = {it["name"]: it["status"] for it in spec["items"]}
        notes = list(spec.get("notes", []))
    except (KeyError, TypeError) as e:
        raise SheetError(f"{path}: no {e} (not a signoff report)")
    if verdict not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
        raise SheetError(f"{path}: unknown verdict {verdict}")
    return {"verdict": verdict, "figures": figures, "items": items, "notes": notes,
            "name": rep.get("name")}


def read_pending(path):
    """signoff/pending as a list of (key, reason); a line without a reason fails."""
    if not os.path.isfile(path):
        raise SheetError(f"no pending file {path}")
    out = []
    with open(path) as f:
        for i, ln in enumerate(f.read().splitlines(), start=1):
            if not ln.strip() or ln.lstrip().startswith("#"):
                continue
            parts = ln.split(None, 1)
            if len(parts) < 2 or not parts[1].strip():
                raise SheetError(f"{path}:{i}: item {parts[0]} has no reason")
            out.append((parts[0], parts[1].strip()))
    return out


def pending_reason(pending, name, row):
    for key, reason in pending:
        k = key.split(":")
        if len(k) == 3 and k[1] == "spec" and fnmatch.fnmatchcase(name, k[0]) \
                and fnmatch.fnmatchcase(row, k[2]):
            return reason
    return None


def stretch_note(notes, row):
    """signoff's note on a stretch row: ('met'|'not met'|'not measured', text)."""
    prefix = f"stretch row {row}, "
    for n in notes:
        if n.startswith(prefix):
            rest = n[len(prefix):]
            if rest.startswith("not measured"):
                return "not measured", rest.split(":", 1)[-1].strip()
            if rest.startswith("met"):
                return "met", ""
            return "not met", rest
    return None


# --- the figures table --------------------------------------------------------

def fmt(v, signed=False):
    if v == 0:
        return "0"
    s = f"{v:.4g}"
    if "e" in s:
        s = f"{v:.3e}"
    if signed and v > 0:
        s = "+" + s
    return s


def margin(spec, v):
    """Distance of v inside its limit (negative: outside); the smallest is the worst."""
    ms = []
    if "max" in spec:
        ms.append(spec["max"] - v)
    if "min" in spec:
        ms.append(v - spec["min"])
    return min(ms)


def worst(spec, pairs):
    """(corner, value) of least margin; the first in the limits' corner order on a tie."""
    if not pairs:
        raise SheetError(f"row {spec['name']}: no value to pick a worst from")
    best = pairs[0]
    for p in pairs[1:]:
        if margin(spec, p[1]) < margin(spec, best[1]):
            best = p
    return best


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        text = f"within +-{fmt(hi)}" if lo == -hi else f"{fmt(lo)} ... {fmt(hi)}"
    elif hi is not None:
        text = f"<= {fmt(hi)}"
    else:
        text = f">= {fmt(lo)}"
    if spec.get("statistic") == "3sigma":
        text = f"mean +- 3 sigma of {spec.get('samples', '?')} samples {text}"
    if spec.get("stretch"):
        text += " (stretch: gates nothing)"
    return text


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table_lines(conf, values, report, pending, config_label):
    """The figures table: one line a row and corner group, in the
    configuration's row order (the specification's rows, then the project's)."""
    corner_order = [c["name"] for c in conf["corners"]]
    lines = ["| row | limit | value(s) | corner(s) | worst | unit | view | run, bench | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in conf["specs"]:
        name = spec["name"]
        bench = spec["figure"].split(".", 1)[0]
        view = bench_view(bench)
        unit = spec.get("unit", "")
        run = f"signoff run {config_label}, bench {bench}"
        label = name + (" (stretch)" if spec.get("stretch") else "") \
            + (" (project's own row)" if spec["own"] else "")
        mine = [v for v in values if v[0] == name]
        for v in mine:
            if v[4] != unit:
                raise SheetError(f"row {name}: values.csv gives unit '{v[4]}', the limits '{unit}'")
        if not mine:
            if spec.get("stretch"):
                note = stretch_note(report["notes"], name)
                if note is None:
                    raise SheetError(f"stretch row {name}: no value and no note in the report")
                reason = note[1]
            else:
                reason = pending_reason(pending, conf["name"], name)
                if reason is None:
                    raise SheetError(f"row {name}: no value and no pending reason")
            lines.append(f"| {cell(label)} | {cell(limit_text(spec))} | not measured | - | - | "
                         f"{cell(unit or '-')} | {cell(view)} | {cell(run)} | "
                         f"not measured: {cell(reason)} |")
            continue
        # status from the report: its own items, or its note on a stretch row
        if spec.get("stretch"):
            note = stretch_note(report["notes"], name)
            if note is None:
                raise SheetError(f"stretch row {name}: no note in the report")
            status = note[0] + " (stretch)"
        else:
            st = report["items"].get(name)
            if st not in ("pass", "fail"):
                raise SheetError(f"row {name}: the report gives it no pass or fail")
            status = "met" if st == "pass" else "not met"
            if st == "fail":
                reason = pending_reason(pending, conf["name"], name)
                if reason:
                    status += ": " + reason
        # the row's worst against the report's figure
        w_all = worst(spec, [(c, x) for _, c, _, x, _ in mine])
        fig = report["figures"].get(f"spec.{name}")
        if fig is None or not math.isclose(fig, w_all[1], rel_tol=1e-6, abs_tol=1e-12):
            raise SheetError(f"row {name}: worst value {w_all[1]} is not the report's figure {fig}")
        quals = []
        for _, _, q, _, _ in mine:
            if q not in quals:
                quals.append(q)
        signed = "min" in spec and "max" in spec
        for q in quals:
            grp = [(c, x) for _, c, qq, x, _ in mine if qq == q]
            cs = [c for c in corner_order if any(g[0] == c for g in grp)]
            vals = []
            for c in cs:
                xs = sorted(x for cc, x in grp if cc == c)
                vals.append(fmt(xs[0], signed) if len(xs) == 1
                            else f"{fmt(xs[0], signed)} ... {fmt(xs[-1], signed)}")
            ordered = [g for c in cs for g in grp if g[0] == c]
            wc, wv = worst(spec, ordered)
            if bench in conf["benches"] and conf["benches"][bench].get("no_corners"):
                corner_text = "no corner (command)"
                worst_text = fmt(wv, signed)
            else:
                corner_text = " / ".join(cs) + (f", {q}" if q else "")
                worst_text = f"{fmt(wv, signed)} at {wc}"
            lines.append(f"| {cell(label)} | {cell(limit_text(spec))} | {cell(' / '.join(vals))} | "
                         f"{cell(corner_text)} | {cell(worst_text)} | {cell(unit or '-')} | "
                         f"{cell(view)} | {cell(run)} | {cell(status)} |")
    return lines


def pending_words(pending):
    """The pending file in plain words, one item a line."""
    out = []
    for key, reason in pending:
        k = key.split(":")
        if len(k) == 1:
            what = f"{key} (the project's own item)"
        elif len(k) == 3 and k[1] == "spec":
            what = f"row {k[2]}"
        else:
            what = f"{' '.join(k[1:])} ({k[0]})"
        out.append(f"- {what}: {reason}")
    return out


def figures_section(conf, values, report, pending, run_label, config_label):
    verdict = report["verdict"]
    lines = [FIGURES_BEGIN, "",
             f"From {run_label}. Each figure is the sign-off's own (its values table); "
             "\"view\" says what was simulated: since cdac_core is drawn, every deck that "
             "holds it simulates its extraction (capacitance only) with the other blocks "
             "from their schematics, whatever signoff's netlist label says. Values are "
             "given at each corner of the group in the order of the corner(s) column; "
             "\"worst\" is the one nearest its limit.", ""]
    lines += table_lines(conf, values, report, pending, config_label)
    lines += ["", f"Verdict of that run: SIGNOFF {verdict}."
              + (" SIGNOFF OPEN is not a sign-off: what fails stands on the list below."
                 if verdict == "OPEN" else ""), ""]
    lines += ["Not met, or not built yet (the project's pending list, each item with its reason):", ""]
    lines += pending_words(pending) or ["- nothing"]
    lines += ["", FIGURES_END]
    return lines


def rewrite_sheet(text, section):
    """Replace the part between the markers (both kept); the markers must
    each stand once, alone on a line, in order."""
    lines = text.splitlines()
    b = [i for i, ln in enumerate(lines) if ln.strip() == FIGURES_BEGIN]
    e = [i for i, ln in enumerate(lines) if ln.strip() == FIGURES_END]
    if len(b) != 1 or len(e) != 1 or e[0] < b[0]:
        raise SheetError(f"the sheet needs one '{FIGURES_BEGIN}' line and one "
                         f"'{FIGURES_END}' line after it")
    return "\n".join(lines[:b[0]] + section + lines[e[0] + 1:]) + "\n"


# --- DNL and INL --------------------------------------------------------------

def dnl_inl(table, vdd):
    """DNL (quarc_meas, against the mean unit step) at 1..255, INL(c) = S_c at 0..255
    with S_c the running sum of DNL (it closes at 0), and the direct 0 -> 255 step
    less 255 of those LSB."""
    try:
        dnl, large = qm.dnl_by_steps(qm.dnl_from_windows(qm.window_levels(table, vdd)))
    except qm.MeasureError as e:
        raise SheetError(str(e))
    d = np.array([dnl[k] for k in range(1, NCODES)])
    inl = np.concatenate(([0.0], np.cumsum(d)))
    return d, inl, large


def caption(fig, text):
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(text, 150)), fontsize=6.5,
             va="bottom", ha="left", color="0.25")


def new_figure(rows, hspace=0.12, top=0.91):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=PNG_SIZE_IN, dpi=PNG_DPI, sharex=True,
                             gridspec_kw={"hspace": hspace})
    fig.subplots_adjust(left=0.09, right=0.98, top=top, bottom=0.2)
    return fig, axes


def png_bytes(fig):
    """The figure as a PNG of at most PNG_COLORS colours (a palette PNG is a
    third of the size of a full-colour one, and these plots use few)."""
    import matplotlib.pyplot as plt
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=PNG_DPI)
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=PNG_COLORS)
    out = io.BytesIO()
    img.save(out, format="PNG", optimize=True)
    return out.getvalue()


def plot_dnl_inl(per_corner, label):
    """per_corner: list of (corner, dnl, inl, large step)."""
    fig, (a1, a2) = new_figure(2)
    k = np.arange(1, NCODES)
    c = np.arange(NCODES)
    for corner, d, inl, _ in per_corner:
        a1.plot(k, d, lw=0.8, label=f"{corner}: max |DNL| {np.max(np.abs(d)):.4f} LSB")
        a2.plot(c, inl, lw=0.8, label=f"{corner}: max |INL| {np.max(np.abs(inl)):.4f} LSB")
    a1.set_ylabel("DNL (LSB)")
    a2.set_ylabel("INL (LSB)")
    a2.set_xlabel("code (DNL at k: the step from code k-1 to k)")
    for a in (a1, a2):
        a.grid(True, lw=0.3)
        a.axhline(0, color="k", lw=0.5)
        a.legend(fontsize=7, loc="upper right", ncol=3)
        a.set_xlim(0, NCODES - 1)
        a.set_xticks(range(0, NCODES, 32))
    a1.set_title("CDAC DNL and INL (dnl bench: drivers and the drawn core)", fontsize=10)
    corners = ", ".join(p[0] for p in per_corner)
    larges = ", ".join(f"{p[3]:+.2f}" for p in per_corner)
    caption(fig, f"Made by tools/datasheet.py from {label}: bench dnl (spec/dnl/CORNER/dnl.dat), "
                 f"corners {corners}; view: {VIEW_EXTRACTED}. DNL in endpoint LSB as "
                 f"tools/quarc_meas.py computes the cdac_dnl figure (the LSB: the mean of the 255 "
                 f"unit steps, each read within 16 LSB of VCM). INL: the running sum of DNL. "
                 f"The direct 0 -> 255 step, which takes X a volt from VCM, reads {larges} LSB "
                 f"over 255 ({corners}).")
    return png_bytes(fig)


# --- one conversion -----------------------------------------------------------

CONVERT_COLUMNS = ["vins", "eoc", "rst_top", "x", "xr", "clk", "cmp", "samp", "rst_y",
                   "drv_en"] + [f"b{i}" for i in range(7, -1, -1)] + \
                  [f"dout{i}" for i in range(7, -1, -1)]


def conversion_data(table, vdd, index=CONVERSION_INDEX):
    """One posted conversion and its half cycles h0 .. h21 (h4: the CLK rise just
    before the sampling instant). Its trial bits 7..1 at h20 must equal the posted
    DOUT's, read from other columns."""
    for n in CONVERT_COLUMNS:
        qm.column(table, n)
    convs = qm.conversions(table, vdd)
    if not 0 <= index < len(convs):
        raise SheetError(f"conversion {index} asked for, {len(convs)} posted")
    ts, vin, code = convs[index]
    t = qm.column(table, "time")
    clk = qm.column(table, "clk")
    rise = qm.crossings(t, clk, vdd / 2, rising=True)
    fall = qm.crossings(t, clk, vdd / 2, rising=False)
    before = rise[rise <= ts]
    if before.size == 0 or not 0 <= ts - before[-1] < CLK_HALF_S / 2:
        raise SheetError("the sampling instant follows no CLK rising edge within a quarter "
                         "cycle (h4): CLK or RST_TOP garbled")
    h4 = before[-1]
    edges = np.sort(np.concatenate((rise, fall)))
    i4 = int(np.argmin(np.abs(edges - h4)))
    if i4 < 4 or i4 + 17 >= edges.size:
        raise SheetError("the conversion's half cycles h0 .. h21 are not all in the table")
    hs = edges[i4 - 4:i4 + 18]
    if np.any(np.abs(np.diff(hs) - CLK_HALF_S) > 0.1 * CLK_HALF_S):
        raise SheetError("CLK's half cycles are not 25 ns")
    bits = np.vstack([qm.column(table, f"b{i}") for i in range(7, -1, -1)])
    trial = np.sum((bits > vdd / 2) * (1 << np.arange(7, -1, -1))[:, None], axis=0)
    t20 = hs[20] - 2e-9           # the B0 trial, before the latch's last decision
    last_trial = int(trial[np.searchsorted(t, t20)])
    if last_trial >> 1 != code >> 1:
        raise SheetError(f"the trial code before h20 ({last_trial:08b}) and the posted "
                         f"DOUT ({code:08b}) differ above bit 0")
    return {"ts": ts, "vin": vin, "code": code, "edges": hs, "t": t, "trial": trial,
            "table": table}


def plot_conversion(conv, vdd, vref, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=PNG_SIZE_IN, dpi=PNG_DPI, sharex=True,
                                     gridspec_kw={"height_ratios": [3, 2, 3], "hspace": 0.1})
    fig.subplots_adjust(left=0.1, right=0.98, top=0.88, bottom=0.2)
    hs = conv["edges"]
    t0, t1 = hs[0] - 5e-9, hs[21] + 15e-9
    t = conv["t"]
    sel = (t >= t0) & (t <= t1)
    tn = (t[sel] - hs[0]) * 1e9
    tab = conv["table"]
    # xr first, dashed: X lies on it wherever the two are near VCM
    a1.plot(tn, qm.column(tab, "xr")[sel], lw=0.9, ls="--", color="C1",
            label="xr (preamplifier's reference)")
    a1.plot(tn, qm.column(tab, "x")[sel], lw=0.9, color="C0", label="X (MSB top plate)")
    a1.set_ylabel("V")
    a1.legend(fontsize=7, loc="upper right")
    a2.step(tn, conv["trial"][sel], where="post", lw=0.9, color="C2")
    a2.set_ylabel("trial code")
    a2.set_ylim(-8, NCODES + 8)
    a2.set_yticks([0, 64, 128, 192, 255])
    traces = [("clk", "CLK"), ("cmp", "CMP"), ("rst_top", "RST_TOP"), ("rst_y", "RST_Y"),
              ("samp", "SAMP"), ("drv_en", "DRV_EN"), ("eoc", "EOC")]
    for j, (col, name) in enumerate(traces):
        off = (len(traces) - 1 - j) * 1.2
        a3.plot(tn, qm.column(tab, col)[sel] / vdd + off, lw=0.8)
        a3.text(-0.008, off + 0.4, name, fontsize=6.5, ha="right", va="center",
                transform=a3.get_yaxis_transform())
    a3.set_yticks([])
    a3.set_xlabel("time from h0 (ns); h4 = sampling instant, EOC at h21")
    a3.set_xlim((t0 - hs[0]) * 1e9, (t1 - hs[0]) * 1e9)
    for a in (a1, a2, a3):
        for i, h in enumerate(hs):
            a.axvline((h - hs[0]) * 1e9, color="0.6", lw=0.4, ls=":")
    for i, h in enumerate(hs):
        a1.text((h - hs[0]) * 1e9, 1.02, f"h{i}", transform=a1.get_xaxis_transform(),
                fontsize=6, ha="center", va="bottom")
    vin_lsb = conv["vin"] / (vref / NCODES)
    fig.suptitle(f"One conversion at tt: VIN = {conv['vin']*1e3:.2f} mV ({vin_lsb:.1f} LSB) "
                 f"-> code {conv['code']}", fontsize=10)
    caption(fig, f"Made by tools/datasheet.py from {label}: bench convert (spec/convert/tt/"
                 f"convert.dat), corner tt, conversion {CONVERSION_INDEX + 1} of 16; view: "
                 f"{VIEW_EXTRACTED}, the register (rtl/sar.sv) in d_cosim. Trial code: b7..b0 "
                 f"after the register's output buffers; CMP = 1 keeps the trial bit (X < VCM). "
                 f"Logic traces scaled to VDD.")
    return png_bytes(fig)


# --- spectrum -----------------------------------------------------------------

RECORD_COLUMNS = ["n", "vin_v", "code"]


def read_record(path):
    """A record: columns n (0, 1, ...), vin_v, code (integers 0..255)."""
    if not os.path.isfile(path):
        raise SheetError(f"no record {path}")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows:
        raise SheetError(f"{path}: empty")
    head = [h.strip() for h in rows[0]]
    missing = [c for c in RECORD_COLUMNS if c not in head]
    if missing:
        raise SheetError(f"{path}: no column {', '.join(missing)} (have {', '.join(head)})")
    idx = [head.index(c) for c in RECORD_COLUMNS]
    data = []
    for i, r in enumerate(rows[1:], start=2):
        if len(r) != len(head):
            raise SheetError(f"{path}:{i}: {len(r)} fields, header has {len(head)}")
        try:
            data.append([float(r[j]) for j in idx])
        except ValueError:
            raise SheetError(f"{path}:{i}: not a number")
    a = np.array(data)
    if a.shape[0] < 64:
        raise SheetError(f"{path}: {a.shape[0]} points, at least 64 needed")
    if not np.all(np.isfinite(a)):
        raise SheetError(f"{path}: a value is not finite")
    if not np.array_equal(a[:, 0], np.arange(a.shape[0])):
        raise SheetError(f"{path}: n is not 0, 1, 2, ...")
    codes = a[:, 2]
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > NCODES - 1:
        raise SheetError(f"{path}: a code is not an integer in 0 ... {NCODES - 1}")
    return a[:, 1], codes.astype(int)


def spectrum(codes):
    """(bins' power in dBFS, signal bin, SNDR in dB). Full scale: a sine of
    NCODES/2 codes' amplitude. The signal bin is the largest but DC; SNDR by
    quarc_meas, which fails on a record that is not coherent."""
    x = np.asarray(codes, float)
    n = x.size
    amp = 2 * np.abs(np.fft.rfft(x - x.mean())) / n
    m = int(np.argmax(amp[1:])) + 1
    try:
        sndr = qm.sndr_db(x, m)
    except qm.MeasureError as e:
        raise SheetError(f"record: {e}")
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(np.maximum(amp, 1e-30) / (NCODES / 2))
    return db, m, sndr


def plot_spectrum(codes, label, what):
    db, m, sndr = spectrum(codes)
    n = len(codes)
    fig, ax = new_figure(1, top=0.87)
    f = np.arange(db.size) / n * FS_HZ / 1e3
    # bins as points (an exact zero would draw a line to the floor), the
    # signal's bin as a line from the floor
    floor = -130
    ax.plot(f[1:], np.maximum(db[1:], floor), ".", ms=1.5, color="C0")
    ax.vlines(f[m], floor, db[m], lw=1.0, color="C3")
    ax.set_xlim(0, FS_HZ / 2e3)
    ax.set_ylim(floor, 5)
    ax.set_xlabel("frequency (kHz), fs = 2 MS/s")
    ax.set_ylabel("dBFS")
    ax.grid(True, lw=0.3)
    enob = (sndr - 1.76) / 6.02
    ax.set_title(f"Output spectrum: {what}\n{n} points, {m} cycles "
                 f"(fin = {m / n * FS_HZ / 1e3:.2f} kHz); SNDR {sndr:.2f} dB, "
                 f"ENOB {enob:.2f}", fontsize=9.5)
    caption(fig, f"Made by tools/datasheet.py from {label}: no window (coherent record); "
                 f"0 dBFS is a sine of {NCODES // 2} codes' amplitude; SNDR as "
                 f"tools/quarc_meas.py computes it: the signal bin over every other bin but DC.")
    return png_bytes(fig)


# --- the command --------------------------------------------------------------

def build(args):
    """Read and check every input; return ({path: bytes}, sheet text) or
    raise SheetError listing every problem."""
    errors = []
    outputs = {}
    root = args.root
    run = args.run_dir
    conf = load_config(args.config, root)
    run_label = args.run_label or f"the run of signoff run {args.config_label} in {run}"
    vref = None
    for c in conf["corners"]:
        if c["name"] == "tt":
            vref = float(c.get("params", {}).get("vref", "nan"))
    if vref is None or not math.isfinite(vref):
        raise SheetError("the limits give no tt corner with a vref parameter")

    values = report = None
    try:
        values = read_values(os.path.join(run, "spec", "values.csv"), conf)
    except SheetError as e:
        errors.append(str(e))
    try:
        report = read_report(os.path.join(run, "report.json"))
    except SheetError as e:
        errors.append(str(e))

    # dnl_inl.png: every locked corner
    try:
        per = []
        for c in conf["corners"]:
            name = c["name"]
            vdd = float(c["vdd"])
            p = os.path.join(run, "spec", "dnl", name, "dnl.dat")
            try:
                d, inl, large = dnl_inl(qm.read_table(p), vdd)
            except qm.MeasureError as e:
                raise SheetError(f"{p}: {e}")
            if values is not None:
                got = [v[3] for v in values if v[0] == "cdac_dnl" and v[1] == name]
                if len(got) != 1:
                    raise SheetError(f"values.csv: cdac_dnl at {name}: {len(got)} values, one expected")
                if not math.isclose(got[0], float(np.max(np.abs(d))), rel_tol=1e-5):
                    raise SheetError(f"{p}: max |DNL| {np.max(np.abs(d)):.6g} is not the run's "
                                     f"cdac_dnl at {name}, {got[0]:.6g} (another run?)")
            per.append((name, d, inl, large))
        outputs["dnl_inl.png"] = plot_dnl_inl(per, run_label)
    except SheetError as e:
        errors.append(f"dnl_inl.png: {e}")

    # conversion.png
    try:
        crun = args.convert_run or run
        clabel = args.convert_label if args.convert_run else run_label
        p = os.path.join(crun, "spec", "convert", "tt", "convert.dat")
        vdd = corner_vdd(conf, "tt")
        try:
            conv = conversion_data(qm.read_table(p), vdd)
        except qm.MeasureError as e:
            raise SheetError(f"{p}: {e}")
        outputs["conversion.png"] = plot_conversion(conv, vdd, vref, clabel)
    except SheetError as e:
        errors.append(f"conversion.png: {e}")

    # spectrum.png
    try:
        if args.model_record:
            p, mlabel, what = args.model_record, args.model_label, "A TEST RECORD, NOT THE MODEL'S"
        else:
            p = os.path.join(run, "spec", "model", "tt", "model_record.csv")
            mlabel = f"{run_label}: the model's record (bench model, corner tt; view: model)"
            what = "the model at tt"
        _, codes = read_record(p)
        outputs["spectrum.png"] = plot_spectrum(codes, mlabel, what)
    except SheetError as e:
        errors.append(f"spectrum.png: {e}")

    # the figures section
    sheet = None
    try:
        if values is None or report is None:
            raise SheetError("no values or no report (above)")
        pending = read_pending(args.pending)
        # the rows' benches and the plots' (dnl, convert)
        benches = {s["figure"].split(".", 1)[0] for s in conf["specs"]} | {"dnl", "convert"}
        check_views(conf, root, benches)
        section = figures_section(conf, values, report, pending, run_label, args.config_label)
        if not os.path.isfile(args.sheet):
            raise SheetError(f"no sheet {args.sheet}")
        with open(args.sheet) as f:
            sheet = rewrite_sheet(f.read(), section)
    except SheetError as e:
        errors.append(f"{args.sheet}: {e}")

    if errors:
        raise SheetError("\n".join(errors))
    return outputs, sheet


def parse_args(argv):
    ap = argparse.ArgumentParser(
        description="QUARC's datasheet: its plots and its figures table, from a sign-off run. "
                    "Every input is read and checked first: on any problem it prints them all, "
                    "exits 1 and writes nothing.",
        epilog="Plots: dnl_inl.png, DNL and INL at every locked corner (RUN_DIR/spec/dnl/CORNER/"
               "dnl.dat); conversion.png, one conversion at tt (RUN_DIR/spec/convert/tt/"
               "convert.dat); spectrum.png, the model's spectrum (RUN_DIR/spec/model/tt/"
               "model_record.csv). The figures part of the sheet, between its two markers, "
               "comes from RUN_DIR/spec/values.csv and RUN_DIR/report.json.")
    ap.add_argument("run_dir", help="a sign-off run's folder (build/signoff/quarc)")
    ap.add_argument("--plots", default=os.path.join(ROOT, "docs", "plots"),
                    help="folder for the three plots (default: docs/plots)")
    ap.add_argument("--sheet", default=os.path.join(ROOT, "docs", "datasheet.md"),
                    help="the sheet whose figures part is rewritten (default: docs/datasheet.md)")
    ap.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"),
                    help="the pending list, the sheet's not-met list (default: signoff/pending)")
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "quarc.toml"),
                    help="the sign-off configuration (default: signoff/quarc.toml)")
    ap.add_argument("--config-label",
                    help="the configuration as the sheet names it (default: its path from --root)")
    ap.add_argument("--root", default=ROOT, help="the project's root (decks, limits)")
    ap.add_argument("--run-label", help="the run as captions name it (default: its folder)")
    ap.add_argument("--convert-run", help="take convert.dat from this folder's spec/convert/tt/ "
                    "(a `signoff sim ... --out DIR` folder; needs --convert-label)")
    ap.add_argument("--convert-label", help="the caption's words for --convert-run, "
                    "printed in place of the run's")
    ap.add_argument("--model-record", help="take the spectrum's record (columns n, vin_v, code) "
                    "from this file (needs --model-label)")
    ap.add_argument("--model-label", help="the caption's words for --model-record")
    args = ap.parse_args(argv)
    if args.config_label is None:
        args.config_label = os.path.relpath(args.config, args.root)
    if args.convert_run and not args.convert_label:
        ap.error("--convert-run needs --convert-label")
    if args.model_record and not args.model_label:
        ap.error("--model-record needs --model-label (what the record is)")
    return args


def main(argv):
    args = parse_args(argv)
    try:
        import matplotlib  # noqa: F401
        import PIL  # noqa: F401
    except ImportError as e:
        print(f"datasheet: {e.name} is not installed (pip install matplotlib); nothing written",
              file=sys.stderr)
        return 1
    try:
        outputs, sheet = build(args)
    except SheetError as e:
        for ln in str(e).splitlines():
            print(f"datasheet: {ln}", file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        return 1
    os.makedirs(args.plots, exist_ok=True)
    for name, data in outputs.items():
        path = os.path.join(args.plots, name)
        with open(path, "wb") as f:
            f.write(data)
        note = "" if len(data) <= PNG_MAX_BYTES else f" (over {PNG_MAX_BYTES // 1024} kB)"
        print(f"wrote {path} ({len(data) / 1024:.0f} kB){note}")
    with open(args.sheet, "w") as f:
        f.write(sheet)
    print(f"wrote {args.sheet} (figures section)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
