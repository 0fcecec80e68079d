#!/usr/bin/env python3
# ==============================================================================
# quarc.py
# Behavioural model of the converter over a capacitance matrix
# ==============================================================================
"""QUARC behavioural model: the array's charge equations, a conversion at a time."""
import argparse
import csv
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import quarc_meas as qm  # noqa: E402
from quarc_params import FLOATING, PLATES, ParamError, ideal_params, load, pair  # noqa: E402,F401

# --- constants ----------------------------------------------------------------
NCODES = qm.NCODES
BITS = 8
CARRIES = [16 * k for k in range(1, 16)]
SEARCH_STEPS = 48              # halvings of the 2 VREF search range: about 1e-14 V
SEARCH_RANGE = (-0.5, 1.5)     # in VREF
NEWTON_STEPS = 4               # Y's junction charge: a few percent of Y's capacitance at most
RECORD_POINTS = 4096
AMPLITUDE_MARGIN_LSB = 1.0     # the record's amplitude: VREF/2 less this
RECORD_PHASE = 0.25            # rad: no sample of the record falls on mid-scale
K_BOLTZMANN = 1.380649e-23


# --- the charge equations -----------------------------------------------------

def build(p, cm=None):
    """The array's matrices from checked parameters (cm: a perturbed pair matrix)."""
    cm = p["cmatrix_f"] if cm is None else cm
    fixed = sorted(p["fixed_v_sample"])
    idx = {n: i for i, n in enumerate(FLOATING)}
    k = np.zeros((3, 3))
    bp = np.zeros((3, len(PLATES)))
    bf = np.zeros((3, len(fixed)))
    for (a, b), c in cm.items():
        for n, m in ((a, b), (b, a)):
            if n not in idx:
                continue
            i = idx[n]
            k[i, i] += c
            if m in idx:
                k[i, idx[m]] -= c
            elif m in PLATES:
                bp[i, PLATES.index(m)] += c
            else:
                bf[i, fixed.index(m)] += c
    if np.linalg.cond(k) > 1e12:
        raise ParamError("a floating node has no capacitance to a driven or fixed node")
    dfix = np.array([p["fixed_v_convert"][n] - p["fixed_v_sample"][n] for n in fixed])
    ydc = np.array(p["y_dc_f"], float)
    leak = {n: np.array(p["leak_a"][n], float) for n in FLOATING}
    return {"k": k, "kinv": np.linalg.inv(k), "bp": bp,
            "base": k @ np.full(3, p["vcm"]) + bf @ dfix,       # fixed nodes to converting levels
            "vref": p["vref"], "vss": p["fixed_v_convert"]["vssa"], "vcm": p["vcm"],
            "ydc": ydc, "ynl": bool(np.any(ydc[:, 1] != 0)),
            "leak": leak, "leaky": any(np.any(t[:, 1] != 0) for t in leak.values()),
            "t": np.array(p["t_decide_s"]), "offset": p["comparator"]["offset_v"],
            "noise": p["comparator"]["noise_v_rms"], "ktc": p["ktc"],
            "kt": K_BOLTZMANN * (p["temp_c"] + 273.15)}


def pwl_integral(table, v, v0):
    """Integral from v0 to v of the table's piecewise-linear function (constant beyond it)."""
    tv, tc = table[:, 0], table[:, 1]
    slope = np.append(np.diff(tc) / np.diff(tv), 0.0)
    g = np.concatenate(([0.0], np.cumsum(0.5 * (tc[1:] + tc[:-1]) * np.diff(tv))))

    def prim(u):
        u = np.asarray(u, float)
        i = np.clip(np.searchsorted(tv, u, side="right") - 1, 0, len(tv) - 1)
        du = u - tv[i]
        inside = u >= tv[0]
        return np.where(inside, g[i] + tc[i] * du + 0.5 * slope[i] * du * du, tc[0] * (u - tv[0]))

    return prim(v) - prim(v0)


def solve(a, rhs):
    """Voltages of x, y, xr (columns) for charges rhs (rows: conversions), solving
    sum_m C_nm (V_n - V_m) + q_y(V_y) = rhs_n, q_y (Y's junctions) by Newton steps."""
    v = rhs @ a["kinv"].T
    if not a["ynl"]:
        return v
    ydc = a["ydc"]
    for _ in range(NEWTON_STEPS):
        f = v @ a["k"].T - rhs
        f[:, 1] += pwl_integral(ydc, v[:, 1], a["vcm"])
        jac = np.broadcast_to(a["k"], (len(v), 3, 3)).copy()
        jac[:, 1, 1] += np.interp(v[:, 1], ydc[:, 0], ydc[:, 1])
        v = v - np.linalg.solve(jac, f[:, :, None])[:, :, 0]
    return v


def drive(a, codes):
    """Charge the drivers put on x, y, xr through the bottom plates, for each code."""
    bits = (np.asarray(codes)[:, None] >> np.arange(BITS - 1, -1, -1)) & 1
    lv = a["vss"] + (a["vref"] - a["vss"]) * bits
    lv = np.hstack([lv, np.full((len(lv), 1), a["vss"])])      # bpt to VSSA
    return lv @ a["bp"].T


def sampled(a, vin):
    """Charge terms of the sampling instant for each input: x, y, xr at VCM, every
    bottom plate at VIN; each floating node keeps Q_n = sum_m C_nm (V_n - V_m)."""
    vin = np.atleast_1d(np.asarray(vin, float))
    return a["base"][None, :] - vin[:, None] * a["bp"].sum(axis=1)[None, :]


def leak_current(a, v):
    return np.column_stack([np.interp(v[:, i], a["leak"][n][:, 0], a["leak"][n][:, 1])
                            for i, n in enumerate(FLOATING)])


def convert(a, vin, rng=None):
    """Codes for the inputs vin; rng (numpy Generator) draws kT/C (when ktc is on) and the
    comparator's noise; None converts without noise."""
    q0 = sampled(a, vin)
    n = len(q0)
    cn = np.zeros((n, BITS))
    if rng is not None:
        if a["ktc"]:
            q0 = q0 + rng.standard_normal((n, 3)) * np.sqrt(a["kt"] * np.diag(a["k"]))[None, :]
        cn = rng.standard_normal((n, BITS)) * a["noise"]
    code = np.zeros(n, dtype=int)
    qleak = np.zeros((n, 3))
    tprev = 0.0
    # eight trials, MSB first: keep the bit when x - xr < offset (+ noise)
    for i in range(BITS):
        trial = code | (1 << (BITS - 1 - i))
        q = q0 + drive(a, trial)
        v = solve(a, q + qleak)
        if a["leaky"]:                      # the trial's interval, at its own voltages
            qleak = qleak + leak_current(a, v) * (a["t"][i] - tprev)
            v = solve(a, q + qleak)
        tprev = a["t"][i]
        code = np.where(v[:, 0] - v[:, 2] < a["offset"] + cn[:, i], trial, code)
    return code


# --- figures ------------------------------------------------------------------

def dac_levels(a, vin=None):
    """x - xr for codes 0..255 with the sampled input fixed (VCM unless given)."""
    codes = np.arange(NCODES)
    vin = a["vcm"] if vin is None else vin
    v = solve(a, sampled(a, np.full(NCODES, vin)) + drive(a, codes))
    return v[:, 0] - v[:, 2]


def level_dnl(p, cm=None):
    """{k: DNL} for k = 1..255 from the dac levels, endpoint LSB (as the DNL bench)."""
    lv = dac_levels(build(p, cm))
    windows = [[(c, float(lv[c])) for c in range(NCODES)],
               [(0, float(lv[0])), (NCODES - 1, float(lv[-1]))]]
    return qm.dnl_from_windows(windows)


def transitions(a):
    """{k: V_k} for k = 1..255: the lowest input that converts to k or above (no noise)."""
    ks = np.arange(1, NCODES)
    lo = np.full(ks.size, SEARCH_RANGE[0] * a["vref"])
    hi = np.full(ks.size, SEARCH_RANGE[1] * a["vref"])
    if np.any(convert(a, lo) >= ks) or np.any(convert(a, hi) < ks):
        raise qm.MeasureError("the search range does not bracket every transition")
    for _ in range(SEARCH_STEPS):
        mid = 0.5 * (lo + hi)
        up = convert(a, mid) >= ks
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    return {int(k): float(v) for k, v in zip(ks, 0.5 * (lo + hi))}


def linearity(trans):
    """DNL at k = 2..255 and INL at k = 1..255 from the transitions, endpoint LSB."""
    lsb, dnl = qm.converter_dnl(trans, ks=range(2, NCODES))
    inl = {k: (trans[k] - trans[1]) / lsb - (k - 1) for k in range(1, NCODES)}
    return dnl, inl


def carries(dnl):
    """({16k: DNL}, worst signed carry DNL); a carry not in dnl fails."""
    worst = qm.carry_dnl(dnl)
    return {k: dnl[k] for k in CARRIES}, worst


def worst_abs(values):
    """Largest magnitude among the values (fails on none)."""
    values = list(values)
    if not values:
        raise qm.MeasureError("no values to pick a worst from")
    return max(abs(v) for v in values)


def record_cycles(points):
    """Periods in a coherent record of `points` codes: prime to it, near points/10."""
    j0 = points // 10
    for d in range(points):
        for j in (j0 - d, j0 + d):
            if 0 < j < points / 2 and math.gcd(j, points) == 1:
                return j
    raise qm.MeasureError(f"no coherent record of {points} points")


def sine_record(p, seed, points=RECORD_POINTS, a=None):
    """(vin, codes, cycles) of the coherent record, noise, kT/C and leakage on, seeded."""
    a = build(p) if a is None else a
    j = record_cycles(points)
    amp = p["vref"] / 2 - AMPLITUDE_MARGIN_LSB * p["vref"] / NCODES
    n = np.arange(points)
    vin = p["vref"] / 2 + amp * np.sin(2 * np.pi * j * n / points + RECORD_PHASE)
    return vin, convert(a, vin, np.random.default_rng(seed)), j


def sigma_unit(p):
    """One unit's relative mismatch sigma (the kit's MIM rule)."""
    area = (p["unit_w_um"] + p["mim_dw_um"]) * (p["unit_l_um"] + p["mim_dw_um"])
    return p["mim_sigma_pct_um"] / 100.0 / math.sqrt(area)


def mismatched(p, seed):
    """The pair matrix with every unit of every group drawn on its own (default_rng(seed))."""
    rng = np.random.default_rng(seed)
    cm = dict(p["cmatrix_f"])
    s = sigma_unit(p) * p["c0_f"]
    for g in p["groups"]:
        k = pair(g["top"], g["bottom"])
        cm[k] = cm[k] + s * float(rng.standard_normal(g["units"]).sum())
    return cm


def mismatch(p, seeds):
    """[(seed, dnl_max, inl_max, worst carry)] over the seeds, transitions without noise."""
    rows = []
    for s in seeds:
        dnl, inl = linearity(transitions(build(p, mismatched(p, s))))
        rows.append((s, qm.dnl_max(dnl), worst_abs(inl.values()), carries(dnl)[1]))
    return rows


def three_sigma(values):
    """(mean, mean - 3 sigma, mean + 3 sigma), sample sigma; fails on fewer than 2 values."""
    v = np.asarray(list(values), float)
    if v.size < 2:
        raise qm.MeasureError("a 3-sigma bound needs at least 2 samples")
    m, s = float(v.mean()), float(v.std(ddof=1))
    return m, m - 3 * s, m + 3 * s


def summaries(p):
    """The matrix in C0 beyond the groups' units: p_y, p_x (to the fixed nodes and xr),
    delta (X to Y) and N_to_bpM (X and Y to each bottom plate)."""
    cm, c0 = p["cmatrix_f"], p["c0_f"]
    own = {}
    for g in p["groups"]:
        k = pair(g["top"], g["bottom"])
        own[k] = own.get(k, 0) + g["units"]
    fixed = list(p["fixed_v_sample"])

    def beyond(a, bs):
        return sum(cm.get(pair(a, b), 0.0) / c0 - own.get(pair(a, b), 0) for b in bs)

    out = {"p_y_c0": beyond("y", fixed + ["xr"]), "delta_c0": beyond("x", ["y"]),
           "p_x_c0": beyond("x", fixed + ["xr"])}
    for node in ("x", "y"):
        for b in PLATES:
            out[f"{node}_to_{b}_c0"] = beyond(node, [b])
    return out


def carry_split(p):
    """The worst carry's DNL split into its sources (design review R7, design notes,
    section 10): what goes when each class alone is made ideal, every group at its units
    of bp3's unit. Returns ({class: LSB}, carry k, its DNL)."""
    cm = p["cmatrix_f"]
    own = {pair(g["top"], g["bottom"]): g["units"] for g in p["groups"]}
    b3 = pair("y", "bp3")
    if b3 not in own:
        raise ParamError("carry_split: no group on y|bp3 to take the unit from")
    u = cm[b3] / own[b3]
    fixed = set(p["fixed_v_sample"]) | {"xr"}

    def ideal(key):
        return own.get(key, 0) * u

    classes = {"p_y": [k for k in cm if "y" in k and (set(k) - {"y"}) <= fixed],
               "delta": [pair("x", "y")],
               "x_to_lsb": [pair("x", b) for b in ("bp3", "bp2", "bp1", "bp0", "bpt")],
               "y_to_msb": [pair("y", b) for b in ("bp7", "bp6", "bp5", "bp4")],
               "y_groups": [k for k in own if "y" in k and k != b3 and set(k) & set(PLATES)],
               "x_groups": [k for k in own if "x" in k and set(k) & set(PLATES)]}
    full = level_dnl(p)
    k, worst = max(((c, full[c]) for c in CARRIES), key=lambda t: abs(t[1]))
    out = {}
    for name, keys in classes.items():
        alt = dict(cm)
        for key in keys:
            if key in alt or own.get(key):
                alt[key] = ideal(key)
        out[name] = worst - level_dnl(p, alt)[k]
    return out, k, worst


# --- the command --------------------------------------------------------------

def write_csv(path, header, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        w.writerows(rows)


def run(p, seed=1, points=RECORD_POINTS, seeds=0, out=None):
    """The CLI's figures as an ordered dict name -> number (files into out when given)."""
    if points < RECORD_POINTS:
        raise qm.MeasureError(f"the record needs at least {RECORD_POINTS} points")
    a = build(p)
    vin, codes, j = sine_record(p, seed, points, a)
    dnl, inl = linearity(transitions(a))
    each, worst = carries(dnl)
    fig = {"sndr_db": qm.sndr_db(codes, j), "carry_dnl_model_lsb": worst,
           "dnl_max_lsb": qm.dnl_max(dnl), "inl_max_lsb": worst_abs(inl.values()),
           "carry_dnl_levels_lsb": carries(level_dnl(p))[1]}
    fig.update({f"carry{k:03d}_lsb": v for k, v in each.items()})
    if seeds:
        rows = mismatch(p, range(1, seeds + 1))
        mean, lo, hi = three_sigma(r[3] for r in rows)
        fig.update({"carry_dnl_mismatch_mean_lsb": mean, "carry_dnl_mismatch_lo_lsb": lo,
                    "carry_dnl_mismatch_hi_lsb": hi,
                    "dnl_max_mismatch_lsb": max(r[1] for r in rows),
                    "inl_max_mismatch_lsb": max(r[2] for r in rows)})
    fig.update(summaries(p))
    if out:
        os.makedirs(out, exist_ok=True)
        write_csv(os.path.join(out, "model_record.csv"), ["n", "vin_v", "code"],
                  [(i, f"{v:.9g}", int(c)) for i, (v, c) in enumerate(zip(vin, codes))])
        write_csv(os.path.join(out, "model_linearity.csv"), ["k", "dnl_lsb", "inl_lsb"],
                  [(k, f"{dnl[k]:.6g}", f"{inl[k]:.6g}") for k in sorted(dnl)])
    return fig


def main(argv):
    ap = argparse.ArgumentParser(prog="quarc.py", description="QUARC behavioural model")
    ap.add_argument("params")
    ap.add_argument("--seed", type=int, default=1, help="seed of the record's noise draws")
    ap.add_argument("--points", type=int, default=RECORD_POINTS)
    ap.add_argument("--seeds", type=int, default=0, help="mismatch seeds 1..S (S >= 2)")
    ap.add_argument("--out", help="folder for model_record.csv and model_linearity.csv")
    args = ap.parse_args(argv[1:])
    try:
        fig = run(load(args.params), args.seed, args.points, args.seeds, args.out)
    except (ParamError, qm.MeasureError, OSError) as e:
        print(f"quarc model: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
