#!/usr/bin/env python3
# ==============================================================================
# capmatrix.py
# Capacitance matrix of the extracted core, in C0
# ==============================================================================
"""The drawn core's capacitance matrix, from its extracted netlist (design review R11)."""
import json
import math
import re
import sys

# --- nets and units -----------------------------------------------------------
NETS = ["x", "xr", "y", "bp7", "bp6", "bp5", "bp4", "bp3", "bp2", "bp1", "bp0", "bpt", "vssa"]
OTHER = "other"                 # every other net: substrate, vcm, supplies, reset gates
MSB = {"bp7": 8, "bp6": 4, "bp5": 2, "bp4": 1}
LSB = {"bp3": 8, "bp2": 4, "bp1": 2, "bp0": 1, "bpt": 1}
CHI, BRIDGE = 14, 2
# cap_mim_m3_1 in the kit's model: C = ca (w + dw)(l + dw); ca in F/um2, dw in um
KIT_MIM = {"nom": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}
UNIT_W = UNIT_L = 4.0
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}


class MatrixError(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m or m.group(2).lower()[:1] not in SUFFIX:
        raise MatrixError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX[m.group(2).lower()[:1]]


def mim(w, l, cap="nom"):
    ca, dw = KIT_MIM[cap]
    return ca * (w + dw) * (l + dw)


def parse(text, cap="nom"):
    """{(a, b): farads} over sorted net pairs, every net named as in the netlist.
    Junctions and gates are devices, not C elements: never in the matrix."""
    lines, pairs = [], {}
    for raw in text.splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())

    def add(a, b, v):
        if v < 0 or not math.isfinite(v):
            raise MatrixError(f"capacitance {v} between {a} and {b}")
        if a != b:
            key = tuple(sorted((a.lower(), b.lower())))
            pairs[key] = pairs.get(key, 0.0) + v

    for ln in lines:
        t = ln.split()
        head = t[0].lower()
        if head.startswith("c"):
            if len(t) < 4:
                raise MatrixError(f"capacitor without a value: {ln!r}")
            add(t[1], t[2], number(t[3].split("=")[-1]))
        elif head.startswith("x") and "cap_mim_m3_1" in ln:
            kv = dict((k.lower(), v) for k, v in re.findall(r"(\w+)=(\S+)", ln))
            if "w" not in kv or "l" not in kv:
                raise MatrixError(f"MIM without w and l: {ln!r}")
            m = number(kv.get("m", "1")) * number(kv.get("mult", "1"))
            add(t[1], t[2], m * mim(number(kv["w"]), number(kv["l"]), cap))
    if not pairs:
        raise MatrixError("no capacitance in the netlist")
    return pairs


def matrix(pairs):
    """Fold every net outside NETS into OTHER; fail when a net of NETS is missing."""
    seen = {n for k in pairs for n in k}
    missing = [n for n in NETS if n not in seen]
    if missing:
        raise MatrixError("nets missing from the netlist: " + " ".join(missing))
    m = {}
    for (a, b), v in pairs.items():
        a = a if a in NETS else OTHER
        b = b if b in NETS else OTHER
        if a != b:
            key = tuple(sorted((a, b)))
            m[key] = m.get(key, 0.0) + v
    return m


def c(m, a, b):
    return m.get(tuple(sorted((a, b))), 0.0)


def summary(m, cap="nom"):
    c0 = mim(UNIT_W, UNIT_L, cap)                # the model's unit at the cap corner
    cu_x = sum(c(m, "x", p) for p in MSB) / sum(MSB.values())     # mean unit, MSB side
    cu_y = sum(c(m, "y", p) for p in LSB) / sum(LSB.values())     # mean unit, LSB side
    nodes = NETS + [OTHER]
    y_all = sum(c(m, "y", n) for n in nodes if n != "y")
    x_all = sum(c(m, "x", n) for n in nodes if n != "x")
    # p_y: Y to all but X and its own plates, less chi
    p_y = (y_all - c(m, "y", "x") - sum(c(m, "y", p) for p in LSB) - CHI * cu_y) / cu_y
    delta = (c(m, "x", "y") - BRIDGE * cu_y) / cu_y                # X to Y less the bridge
    p_x = (x_all - c(m, "x", "y") - sum(c(m, "x", p) for p in MSB)) / cu_x
    switched = list(MSB) + list(LSB)
    # X's groups off 8 4 2 1 of their mean unit, and X to the LSB side's plates
    x_sw = (sum(abs(c(m, "x", p) - w * cu_x) for p, w in MSB.items())
            + sum(c(m, "x", p) for p in LSB)) / c0
    xr_sw = sum(c(m, "xr", p) for p in switched) / c0
    # C_X small-signal: Y floating behind the bridge, every other node held
    y_rest = y_all - c(m, "x", "y")
    cxy = c(m, "x", "y")
    c_x = x_all - cxy + cxy * y_rest / (cxy + y_rest)
    c_xr = sum(c(m, "xr", n) for n in nodes if n != "xr")
    if c_xr <= 0:
        raise MatrixError("xr carries no capacitance")
    return {"c0_ff": c0 * 1e15, "fringe_x": cu_x / c0 - 1, "fringe_y": cu_y / c0 - 1,
            "unit_ratio": cu_y / cu_x - 1, "p_y": p_y, "delta": delta, "p_x": p_x,
            "x_switched": x_sw, "xr_switched": xr_sw, "cx_cxr_pct": 100 * (c_x / c_xr - 1)}


def table(m):
    nodes = NETS + [OTHER]
    rows = ["pair fF: " + " ".join(f"{n:>7}" for n in nodes)]
    for a in nodes:
        cells = [("" if a == b else f"{c(m, a, b) * 1e15:.3f}") for b in nodes]
        rows.append(f"{a:>8}: " + " ".join(f"{v:>7}" for v in cells))
    return "\n".join(rows)


USAGE = "Usage: capmatrix.py NETLIST [--cap nom|high|low] [--json OUT]"


def main(argv):
    args = argv[1:]
    cap, out = "nom", None
    try:
        if "--cap" in args:
            i = args.index("--cap")
            cap = args[i + 1]
            del args[i:i + 2]
        if "--json" in args:
            i = args.index("--json")
            out = args[i + 1]
            del args[i:i + 2]
        if len(args) != 1 or cap not in KIT_MIM:
            print(USAGE, file=sys.stderr)
            return 2
        with open(args[0]) as f:
            m = matrix(parse(f.read(), cap))
        s = summary(m, cap)
    except (OSError, MatrixError, IndexError) as e:
        print(f"capmatrix: {e}", file=sys.stderr)
        return 1
    print(table(m))
    for k, v in s.items():
        print(f"{k} = {v:.5g}")
    if out:
        with open(out, "w") as f:
            json.dump({"cap": cap, "summary": s,
                       "pairs_ff": {f"{a} {b}": v * 1e15 for (a, b), v in sorted(m.items())}}, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
