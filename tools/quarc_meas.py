#!/usr/bin/env python3
# ==============================================================================
# quarc_meas.py
# Figures of the converter benches from their tables
# ==============================================================================
"""QUARC's measurements: what the converter benches print."""
import math
import os
import sys

import numpy as np

# --- bench constants ----------------------------------------------------------
# gen_benches.py writes the sine and search decks from these
LSB_BITS = 8
NCODES = 1 << LSB_BITS
SINE_POINTS = 64                # sine record: 7 periods in 64 codes, fin near fs/10
SINE_CYCLES = 7
SINE_SKIP = 2                   # posted conversions before the record (start-up)
SEARCH_STEPS = 8                # bisection steps a search: offset one search, gain two
# transitions bench (benches/include/tsearch.sv): one search a target, in this
# order, over k - 2 ... k + 2 - 1/64 LSB of VREF/256, in 1/64 LSB steps
TRANSITION_TARGETS = [1, 255, 15, 16, 17, 127, 128, 129, 239, 240, 241]
TRANSITION_HALF_WINDOW_LSB = 2.0
TRANSITION_STEP_LSB = 1.0 / 64
COMPARED_TRANSITIONS = [16, 17, 128, 129, 240, 241]   # against the DNL bench: k-1 searched too
MODES_CONVERSIONS = 3           # modes bench: after reset, a long park, the shortest park
COMPARE_TOL_LSB = 0.1           # endpoint LSB (design review R13)
MAX_BRACKET_V = 1e-3            # wider last bracket: the transition lay outside its window


class MeasureError(Exception):
    """A measurement that cannot be made: never a figure."""


# --- reading ------------------------------------------------------------------

def read_table(path):
    """A wrdata table with one header line of vector names, as name -> array;
    the first column is time and must rise."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split()
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{i}: {len(parts)} columns, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise MeasureError(f"{path}:{i}: not a number: {ln[:60]}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {}
    for j, n in enumerate(names):
        key = n.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        table[key] = data[:, j]
        # a probed inner node (xq.x) is also known by its last name (x)
        table.setdefault(key.rsplit(".", 1)[-1], data[:, j])
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time does not rise")
    table["time"] = t
    return table


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no column {name} (have {', '.join(sorted(table))})")
    return table[key]


# --- events -------------------------------------------------------------------

def crossings(t, v, level, rising):
    """Times where v crosses level, rising or falling, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    out = []
    for i in idx:
        dv = v[i + 1] - v[i]
        out.append(t[i] + (level - v[i]) / dv * (t[i + 1] - t[i]))
    return np.array(out)


def sample(t, v, at):
    """v at time(s) at, linearly interpolated; an instant outside t fails."""
    at = np.atleast_1d(np.asarray(at, float))
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError("sample time outside the simulated interval")
    return np.interp(at, t, v)


def bits_to_code(bits, vdd):
    """Bits (MSB first) as voltages to an integer code; a bit between 10 %
    and 90 % of vdd is undecided and fails."""
    code = 0
    for b in bits:
        if 0.1 * vdd < b < 0.9 * vdd:
            raise MeasureError(f"undecided bit level {b:.3f} V")
        code = 2 * code + (1 if b > vdd / 2 else 0)
    return code


def conversions(table, vdd, vin_name="vins", settle=10e-9):
    """(sampling instant, VIN at it, code) for each posted conversion."""
    t = column(table, "time")
    eoc = crossings(t, column(table, "eoc"), vdd / 2, rising=True)
    falls = crossings(t, column(table, "rst_top"), vdd / 2, rising=False)
    bits = [column(table, f"dout{i}") for i in range(7, -1, -1)]
    vin = column(table, vin_name)
    out = []
    for te in eoc:
        before = falls[falls < te]
        if before.size == 0:
            raise MeasureError(f"EOC at {te*1e9:.1f} ns with no sampling instant before it")
        ts = before[-1]
        code = bits_to_code([sample(t, b, te + settle)[0] for b in bits], vdd)
        out.append((ts, float(sample(t, vin, ts)[0]), code))
    if not out:
        raise MeasureError("no conversion posted (no EOC edge)")
    return out


# --- figures ------------------------------------------------------------------

def predicted_code(vin, vref):
    return int(min(NCODES - 1, max(0, math.floor(vin * NCODES / vref))))


def code_errors(convs, vref):
    return [code - predicted_code(vin, vref) for _, vin, code in convs]


def worst_signed(values):
    """The value of largest magnitude, with its sign (the first on a tie)."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    best = values[0]
    for v in values[1:]:
        if abs(v) > abs(best):
            best = v
    return best


def window_levels(table, vdd, node="x", before=1e-9, min_dwell=5e-9):
    """(code, X) pairs of each window after a top-plate reset, X taken `before` each
    dwell's end. A code held under min_dwell is a passing state of unequal bit edges
    (0011 -> 0111 -> 0100), not a code of the run: left out."""
    t = column(table, "time")
    rst = column(table, "rst_top") > vdd / 2
    bits = [column(table, f"b{i}") for i in range(7, -1, -1)]
    x = column(table, node)
    # code at every time point (undecided bits only occur on edges: take the
    # code where every bit is decided)
    lv = np.vstack(bits)
    decided = np.all((lv < 0.1 * vdd) | (lv > 0.9 * vdd), axis=0)
    weights = (1 << np.arange(7, -1, -1))[:, None]
    code = np.sum((lv > vdd / 2) * weights, axis=0)
    windows, cur = [], None
    seg = None                      # [code, first time, last time]

    def close():
        if seg is not None and seg[2] - seg[1] >= min_dwell:
            cur.append((seg[0], seg[2]))

    for i in range(len(t)):
        if rst[i]:
            if cur is not None:
                close()
                windows.append(cur)
            cur, seg = None, None
            continue
        if cur is None:
            cur = []
        if not decided[i]:
            continue
        if seg is None or code[i] != seg[0]:
            close()
            seg = [int(code[i]), t[i], t[i]]
        seg[2] = t[i]
    if cur is not None:
        close()
        windows.append(cur)
    out = []
    for w in windows:
        pairs = []
        for c, te in w:
            pairs.append((c, float(sample(t, x, te - before)[0])))
        if pairs:
            out.append(pairs)
    if not out:
        raise MeasureError("no window after a top-plate reset")
    return out


def dnl_from_windows(windows):
    """{k: DNL} at each measured transition k (code k-1 to k), in endpoint LSB: the
    0 -> 255 step over 255."""
    full = None
    steps = {}
    for w in windows:
        for (c1, x1), (c2, x2) in zip(w, w[1:]):
            if (c1, c2) == (0, NCODES - 1):
                full = x2 - x1
            elif c2 == c1 + 1:
                if c2 in steps:
                    raise MeasureError(f"transition {c2} measured twice")
                steps[c2] = x2 - x1
            else:
                raise MeasureError(f"a step {c1} -> {c2} is neither a unit step nor 0 -> 255")
    if full is None:
        raise MeasureError("no 0 -> 255 step for the endpoint LSB")
    if full <= 0:
        raise MeasureError("the 0 -> 255 step is not positive")
    if not steps:
        raise MeasureError("no unit step")
    lsb = full / (NCODES - 1)
    return {k: s / lsb - 1 for k, s in sorted(steps.items())}


def dnl_by_steps(dnl):
    """{k: DNL} at 1 ... 255 against the mean unit step, from the same DNL against the
    0 -> 255 step, and that step less 255 mean unit steps, in those LSB. Each unit
    step is read within 16 LSB of VCM, where the converter decides; the direct step
    takes X a volt away, where the preamplifier's input capacitance differs (design
    notes, section 13)."""
    if sorted(dnl) != list(range(1, NCODES)):
        raise MeasureError(f"{len(dnl)} transitions measured, 1 ... {NCODES - 1} expected")
    mean = sum(1 + v for v in dnl.values()) / (NCODES - 1)
    if mean <= 0:
        raise MeasureError("the unit steps do not sum to a positive span")
    return {k: (1 + v) / mean - 1 for k, v in dnl.items()}, (NCODES - 1) * (1 / mean - 1)


def dnl_max(dnl):
    """Largest |DNL| over the measured transitions."""
    if not dnl:
        raise MeasureError("no transition measured")
    return max(abs(v) for v in dnl.values())


def carry_dnl(dnl):
    carries = [16 * k for k in range(1, 16)]
    missing = [k for k in carries if k not in dnl]
    if missing:
        raise MeasureError(f"carries not measured: {missing}")
    return worst_signed(dnl[k] for k in carries)


def transition(convs, k, max_bracket=MAX_BRACKET_V):
    """Input voltage of transition k (code k-1 to k) from conversions of a
    search: midway between the highest input converted below k and the lowest
    converted at or above k. A bracket wider than max_bracket fails."""
    below = [vin for _, vin, c in convs if c < k]
    above = [vin for _, vin, c in convs if c >= k]
    if not below or not above:
        raise MeasureError(f"transition {k} not bracketed by the search")
    lo, hi = max(below), min(above)
    if hi < lo:
        # non-monotonic near the transition (noise or a miss): take the
        # closest pair that brackets it
        lo = max(v for v in below if v < hi) if any(v < hi for v in below) else lo
    if hi < lo:
        raise MeasureError(f"transition {k}: no input below it converted below it")
    if hi - lo > max_bracket:
        raise MeasureError(f"transition {k}: bracket {1e3*(hi-lo):.2f} mV wider than "
                           f"{1e3*max_bracket:.2f} mV (outside the search window?)")
    return 0.5 * (lo + hi)


def search_transitions(convs, vref, targets=TRANSITION_TARGETS, steps=SEARCH_STEPS,
                       half_window=TRANSITION_HALF_WINDOW_LSB, step_lsb=TRANSITION_STEP_LSB):
    """{k: T_k} from the transitions bench's conversions, `steps` a target in order;
    an input outside its target's window, or a bracket over 1.5 steps, fails."""
    lsb = vref / NCODES
    if len(convs) != steps * len(targets):
        raise MeasureError(f"{len(convs)} conversions posted, {steps * len(targets)} expected")
    out = {}
    for i, k in enumerate(targets):
        part = convs[i * steps:(i + 1) * steps]
        lo, hi = (k - half_window - 0.5 * step_lsb) * lsb, (k + half_window) * lsb
        for _, vin, _ in part:
            if not lo <= vin <= hi:
                raise MeasureError(f"search for transition {k}: input {vin*1e3:.3f} mV "
                                   f"outside its window")
        out[k] = transition(part, k, max_bracket=1.5 * step_lsb * lsb)
    return out


def converter_dnl(trans, ks=COMPARED_TRANSITIONS):
    """DNL at transition k from the converter's own transitions, in endpoint
    LSB: (T_k - T_(k-1)) / LSB_c - 1, with LSB_c = (T_255 - T_1) / 254 (the
    endpoint LSB of the converter's transfer). Returns (LSB_c, {k: DNL})."""
    for need in [1, NCODES - 1] + [k for k in ks] + [k - 1 for k in ks]:
        if need not in trans:
            raise MeasureError(f"transition {need} not measured")
    lsb_c = (trans[NCODES - 1] - trans[1]) / (NCODES - 2)
    if lsb_c <= 0:
        raise MeasureError("transition 255 not above transition 1")
    return lsb_c, {k: (trans[k] - trans[k - 1]) / lsb_c - 1 for k in ks}


def compare_dnl(conv_dnl, bench_dnl, tol=COMPARE_TOL_LSB):
    """Rows (k, converter, DNL bench, difference), the signed worst difference, and
    whether every difference lies within tol."""
    rows = []
    for k in sorted(conv_dnl):
        if k not in bench_dnl:
            raise MeasureError(f"the DNL bench did not measure transition {k}")
        rows.append((k, conv_dnl[k], bench_dnl[k], conv_dnl[k] - bench_dnl[k]))
    if not rows:
        raise MeasureError("no transition to compare")
    worst = worst_signed(r[3] for r in rows)
    return rows, worst, abs(worst) <= tol


def average_power(table, t0, t1, names=("p_vdda", "p_vref", "p_vcm")):
    """Sum over the sources of |mean delivered power| between t0 and t1."""
    if not t1 > t0:
        raise MeasureError("power: no whole conversion to average over")
    t = column(table, "time")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("power: interval outside the simulated time")
    grid_in = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[grid_in], [t1]))
    total = 0.0
    for n in names:
        p = column(table, n)
        pp = np.concatenate(([np.interp(t0, t, p)], p[grid_in], [np.interp(t1, t, p)]))
        total += abs(float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt))) / (t1 - t0))
    return total


def mean_value(table, name, t0, t1):
    """Time average of a column between t0 and t1 (trapezoids on the time grid)."""
    if not t1 > t0:
        raise MeasureError(f"{name}: empty interval to average over")
    t = column(table, "time")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"{name}: interval outside the simulated time")
    v = column(table, name)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt))) / (t1 - t0)


PARK_SETTLE = 2e-6              # parked current: from this long after EN falls
PARK_MARGIN = 100e-9            # ... to this long before EN rises again


def parked_current(table, vdd, names=("i_vdda", "i_vref")):
    """Mean supply current over whole clock cycles of the longest park, from
    PARK_SETTLE after EN falls: sum of each supply's |mean|, and each's mean."""
    t = column(table, "time")
    en = column(table, "en")
    falls = crossings(t, en, vdd / 2, rising=False)
    rises = crossings(t, en, vdd / 2, rising=True)
    best = None
    for tf in falls:
        later = rises[rises > tf]
        tr = later[0] if later.size else t[-1]
        if best is None or tr - tf > best[1] - best[0]:
            best = (tf, tr)
    if best is None:
        raise MeasureError("EN never falls: no park")
    clk_up = crossings(t, column(table, "clk"), vdd / 2, rising=True)
    edges = clk_up[(clk_up >= best[0] + PARK_SETTLE) & (clk_up <= best[1] - PARK_MARGIN)]
    if edges.size < 2:
        raise MeasureError(f"the longest park ({(best[1] - best[0])*1e6:.2f} us) holds no whole "
                           f"clock cycle from {PARK_SETTLE*1e6:g} us after EN falls")
    each = {n: mean_value(table, n, edges[0], edges[-1]) for n in names}
    return sum(abs(v) for v in each.values()), each


def parked_figures(table, vdd):
    """The parked current's figures, in nA: the total and each supply's mean."""
    total, each = parked_current(table, vdd)
    return {"parked_na": total * 1e9, "parked_vdda_na": each["i_vdda"] * 1e9,
            "parked_vref_na": each["i_vref"] * 1e9}


def value_range(table, name, t0, t1):
    t = column(table, "time")
    v = column(table, name)
    sel = (t >= t0) & (t <= t1)
    if not np.any(sel):
        raise MeasureError(f"{name}: no points between {t0} and {t1}")
    return float(v[sel].min()), float(v[sel].max())


def sndr_db(codes, cycles):
    """SNDR of a coherent record: `cycles` whole periods in len(codes) codes."""
    x = np.asarray(codes, float)
    n = x.size
    if n < 16:
        raise MeasureError("record shorter than 16 codes")
    if not (0 < cycles < n / 2) or math.gcd(int(cycles), n) != 1:
        raise MeasureError("not a coherent record (cycles and length share a factor)")
    spec = np.abs(np.fft.rfft(x - x.mean())) ** 2
    sig = spec[cycles]
    noise = spec[1:].sum() - sig
    if sig <= 0:
        raise MeasureError("no signal")
    if noise <= 0:
        return float("inf")
    return 10 * math.log10(sig / noise)


# --- the benches --------------------------------------------------------------

def env_float(name):
    val = os.environ.get(name)
    if val is None:
        raise MeasureError(f"{name} not set")
    try:
        return float(val)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {val}")


def figures(bench, table, vdd, vref):
    if bench in ("convert", "convert_slow"):
        convs = conversions(table, vdd)
        if len(convs) != 16:
            raise MeasureError(f"{len(convs)} conversions posted, 16 expected")
        err = code_errors(convs, vref)
        t = column(table, "time")
        eoc = crossings(t, column(table, "eoc"), vdd / 2, rising=True)
        ymin, ymax = value_range(table, "y", convs[0][0], eoc[-1])
        power = average_power(table, eoc[0], eoc[-1])
        period = (eoc[-1] - eoc[0]) / (len(eoc) - 1)
        return {"code_error_max_lsb": float(max(abs(e) for e in err)),
                "power_uw": power * 1e6,
                "energy_pj": power * period * 1e12,
                "y_min_v": ymin, "y_max_v": ymax}
    if bench == "parked":
        return parked_figures(table, vdd)
    if bench == "modes":
        convs = conversions(table, vdd)
        if len(convs) != MODES_CONVERSIONS:
            raise MeasureError(f"{len(convs)} conversions posted, {MODES_CONVERSIONS} expected")
        err = code_errors(convs, vref)
        out = {"single_code_error_max_lsb": float(max(abs(e) for e in err))}
        for k, e in enumerate(err):
            out[f"single_code_error_{k}_lsb"] = float(e)
        out.update(parked_figures(table, vdd))
        return out
    if bench == "sine":
        cycles, npts = SINE_CYCLES, SINE_POINTS
        convs = conversions(table, vdd)
        if len(convs) != SINE_SKIP + npts:
            raise MeasureError(f"{len(convs)} conversions posted, {SINE_SKIP + npts} expected")
        codes = [c for _, _, c in convs[SINE_SKIP:]]
        return {"sndr_db": sndr_db(codes, cycles)}
    if bench == "offset":
        convs = conversions(table, vdd)
        if len(convs) != SEARCH_STEPS:
            raise MeasureError(f"{len(convs)} conversions posted, {SEARCH_STEPS} expected")
        t1 = transition(convs, 1)
        return {"offset_mv": (t1 - vref / NCODES) * 1e3}
    if bench == "gain":
        convs = conversions(table, vdd)
        if len(convs) != 2 * SEARCH_STEPS:
            raise MeasureError(f"{len(convs)} conversions posted, {2 * SEARCH_STEPS} expected")
        # the two searches, told apart by their inputs' half of the range
        t1 = transition([c for c in convs if c[1] < vref / 2], 1)
        t255 = transition([c for c in convs if c[1] >= vref / 2], NCODES - 1)
        slope = (t255 - t1) / ((NCODES - 2) * vref / NCODES)
        return {"gain_error_pct": (1 / slope - 1) * 100}
    if bench == "transitions":
        trans = search_transitions(conversions(table, vdd), vref)
        lsb_c, dnl = converter_dnl(trans)
        out = {"lsb_ep_mv": lsb_c * 1e3}
        for k in TRANSITION_TARGETS:
            # the transition's distance from its ideal place, in LSB of VREF/256
            out[f"t{k}_err_lsb"] = trans[k] / (vref / NCODES) - k
        for k, v in dnl.items():
            out[f"dnl{k}_lsb"] = v
        return out
    if bench in ("dnl", "carries"):
        dnl = dnl_from_windows(window_levels(table, vdd))
        if bench == "carries":
            return {"carry_dnl_worst_lsb": carry_dnl(dnl)}
        dnl, large = dnl_by_steps(dnl)
        return {"carry_dnl_worst_lsb": carry_dnl(dnl), "dnl_max_lsb": dnl_max(dnl),
                "dnl_large_step_lsb": large}
    raise MeasureError(f"unknown bench {bench}")


def compare_main(argv):
    """The converter's DNL at COMPARED_TRANSITIONS against the DNL bench's at the same
    corner; exit status 1 on a table that cannot be measured or a difference over tol."""
    if len(argv) != 4:
        print("usage: quarc_meas.py compare DNL_TABLE TRANSITIONS_TABLE", file=sys.stderr)
        return 2
    try:
        vdd = env_float("SIGNOFF_VDD")
        vref = env_float("SIGNOFF_VREF")
        bench, _ = dnl_by_steps(dnl_from_windows(window_levels(read_table(argv[2]), vdd)))
        trans = search_transitions(conversions(read_table(argv[3]), vdd), vref)
        lsb_c, conv = converter_dnl(trans)
        rows, worst, ok = compare_dnl(conv, bench)
    except MeasureError as e:
        print(f"quarc_meas compare: {e}", file=sys.stderr)
        return 1
    print(f"endpoint LSB of the converter: {lsb_c*1e3:.5f} mV")
    print(f"{'k':>4} {'converter':>10} {'dnl bench':>10} {'difference':>11}   (DNL at k, LSB)")
    for k, c, b, d in rows:
        print(f"{k:>4} {c:>+10.4f} {b:>+10.4f} {d:>+11.4f}")
    print(f"largest difference = {worst:+.4f} LSB: "
          + ("within" if ok else "OUTSIDE") + f" {COMPARE_TOL_LSB} LSB")
    return 0 if ok else 1


# --- comparator memory (comparator_float's run log) --------------------------
# comparator_float's matched point: after no decision, after +64 and -64 LSB;
# comparator_core: after codes 192 and 64 (+-64 LSB)
MEMORY_FLIPS = {"float": ("float_flip_first_0", "float_flip_pos_0", "float_flip_neg_0"),
                "core": ("core_flip_after192", "core_flip_after64")}


def memory_figure(log_text, bench="float"):
    """Spread of a bench's flip points: after no decision and after saturating ones."""
    names = MEMORY_FLIPS[bench]
    found = {}
    for ln in log_text.splitlines():
        parts = ln.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        for which in names:
            if name == which:
                if which in found:
                    raise MeasureError(f"{name} printed twice")
                try:
                    found[which] = float(parts[1])
                except ValueError:
                    raise MeasureError(f"{name} is not a number: {parts[1].strip()}")
                if not math.isfinite(found[which]):
                    raise MeasureError(f"{name} is not finite")
    missing = [w for w in names if w not in found]
    if missing:
        raise MeasureError("no " + ", ".join(missing))
    vals = [found[w] for w in names]
    return {f"{bench}_memory_lsb": max(vals) - min(vals)}


def print_figures(figs):
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


def memory_main(bench):
    if bench not in MEMORY_FLIPS:
        print(f"quarc_meas memory: no bench {bench}", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    if not os.path.isfile(path):
        print(f"quarc_meas memory: no run log {path}", file=sys.stderr)
        return 1
    try:
        with open(path) as f:
            figs = memory_figure(f.read(), bench)
    except MeasureError as e:
        print(f"quarc_meas memory: {e}", file=sys.stderr)
        return 1
    print_figures(figs)
    return 0


def main(argv):
    if len(argv) >= 2 and argv[1] == "compare":
        return compare_main(argv)
    if len(argv) in (2, 3) and argv[1] == "memory":
        return memory_main(argv[2] if len(argv) == 3 else "float")
    if len(argv) < 2:
        print("usage: quarc_meas.py BENCH [TABLE]", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        path = argv[2] if len(argv) > 2 else os.path.join(folder, f"{bench}.dat")
        vdd = env_float("SIGNOFF_VDD")
        vref = env_float("SIGNOFF_VREF")
        table = read_table(path)
        figs = figures(bench, table, vdd, vref)
    except MeasureError as e:
        print(f"quarc_meas {bench}: {e}", file=sys.stderr)
        return 1
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
