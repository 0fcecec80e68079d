# ==============================================================================
# quarc_params.py
# Behavioural model's parameter file and its checks
# ==============================================================================
"""The model's parameters (one JSON file a corner), their checks, and the ideal array's."""
import json
import math

# --- the file's keys ----------------------------------------------------------
# each required, no other accepted (design notes, section 12.20)
FLOATING = ["x", "y", "xr"]
PLATES = ["bp7", "bp6", "bp5", "bp4", "bp3", "bp2", "bp1", "bp0", "bpt"]
NUMBERS = ["vref", "vcm", "vdd", "temp_c", "c0_f", "unit_w_um", "unit_l_um", "mim_dw_um",
           "mim_sigma_pct_um"]
POSITIVE = ["vref", "vdd", "c0_f", "unit_w_um", "unit_l_um"]
KEYS = set(NUMBERS) | {"corner", "cmatrix_f", "groups", "fixed_v_sample", "fixed_v_convert",
                       "y_dc_f", "leak_a", "t_decide_s", "comparator", "ktc"}
GROUP_KEYS = {"name", "top", "bottom", "units"}
COMPARATOR_KEYS = {"offset_v", "noise_v_rms"}
TRIALS = 8


class ParamError(Exception):
    """A parameter file the model cannot use: never a figure."""


def _num(v, where):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ParamError(f"{where}: not a number ({v!r})")
    if not math.isfinite(v):
        raise ParamError(f"{where}: not finite ({v!r})")
    return float(v)


def _dict(v, where):
    if not isinstance(v, dict):
        raise ParamError(f"{where}: not an object")
    return v


def _keys(d, want, where):
    missing, unknown = sorted(want - set(d)), sorted(set(d) - want)
    if missing:
        raise ParamError(f"{where}: missing key(s) {', '.join(missing)}")
    if unknown:
        raise ParamError(f"{where}: unknown key(s) {', '.join(unknown)}")


def _table(v, where):
    """[[V, value], ...] with at least one point and V strictly rising."""
    if not isinstance(v, list) or not v:
        raise ParamError(f"{where}: not a non-empty list of [V, value] pairs")
    rows = []
    for i, r in enumerate(v):
        if not isinstance(r, list) or len(r) != 2:
            raise ParamError(f"{where}[{i}]: not a [V, value] pair")
        rows.append((_num(r[0], f"{where}[{i}]"), _num(r[1], f"{where}[{i}]")))
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise ParamError(f"{where}: voltages do not rise")
    return rows


def pair(a, b):
    return tuple(sorted((a, b)))


def check(p):
    """Checks a parameter dict; returns it with cmatrix_f as {(a, b): F} over sorted pairs."""
    _keys(_dict(p, "parameters"), KEYS, "parameters")
    q = dict(p)
    if not isinstance(p["corner"], str) or not p["corner"]:
        raise ParamError("corner: not a name")
    for k in NUMBERS:
        q[k] = _num(p[k], k)
    for k in POSITIVE:
        if q[k] <= 0:
            raise ParamError(f"{k}: not positive")
    if q["mim_dw_um"] < 0 or q["mim_sigma_pct_um"] < 0:
        raise ParamError("mim_dw_um and mim_sigma_pct_um must not be negative")
    fs, fc = _dict(p["fixed_v_sample"], "fixed_v_sample"), _dict(p["fixed_v_convert"], "fixed_v_convert")
    if set(fs) != set(fc):
        raise ParamError("fixed_v_sample and fixed_v_convert name different nodes")
    if "vssa" not in fs:
        raise ParamError("fixed_v_sample: vssa missing (the drivers' low level)")
    for n in fs:
        if n in FLOATING or n in PLATES:
            raise ParamError(f"fixed_v_sample: {n} is not a fixed node")
    q["fixed_v_sample"] = {n: _num(v, f"fixed_v_sample.{n}") for n, v in fs.items()}
    q["fixed_v_convert"] = {n: _num(v, f"fixed_v_convert.{n}") for n, v in fc.items()}
    known = set(FLOATING) | set(PLATES) | set(fs)
    cm = {}
    for key, v in _dict(p["cmatrix_f"], "cmatrix_f").items():
        ab = key.split("|")
        if len(ab) != 2 or ab[0] == ab[1] or not all(ab):
            raise ParamError(f"cmatrix_f: {key!r} is not a pair a|b of two nodes")
        for n in ab:
            if n not in known:
                raise ParamError(f"cmatrix_f: node {n} is neither floating, a bottom plate "
                                 f"nor a fixed node with voltages")
        c = _num(v, f"cmatrix_f.{key}")
        if c < 0:
            raise ParamError(f"cmatrix_f.{key}: negative capacitance")
        if pair(*ab) in cm:
            raise ParamError(f"cmatrix_f: pair {key} given twice")
        cm[pair(*ab)] = c
    seen = {n for k in cm for n in k}
    for n in FLOATING + PLATES:
        if n not in seen:
            raise ParamError(f"cmatrix_f: node {n} missing from the matrix")
    q["cmatrix_f"] = cm
    if not isinstance(p["groups"], list) or not p["groups"]:
        raise ParamError("groups: not a non-empty list")
    groups = []
    for i, g in enumerate(p["groups"]):
        _keys(_dict(g, f"groups[{i}]"), GROUP_KEYS, f"groups[{i}]")
        u = g["units"]
        if isinstance(u, bool) or not isinstance(u, int) or u < 1:
            raise ParamError(f"groups[{i}].units: not a positive whole number")
        if not all(isinstance(g[k], str) for k in ("name", "top", "bottom")):
            raise ParamError(f"groups[{i}]: name, top and bottom must be text")
        if pair(g["top"], g["bottom"]) not in cm:
            raise ParamError(f"groups[{i}] ({g['name']}): pair {g['top']}|{g['bottom']} "
                             f"missing from the matrix")
        groups.append(dict(g))
    q["groups"] = groups
    q["y_dc_f"] = _table(p["y_dc_f"], "y_dc_f")
    leak = _dict(p["leak_a"], "leak_a")
    _keys(leak, set(FLOATING), "leak_a")
    q["leak_a"] = {n: _table(leak[n], f"leak_a.{n}") for n in FLOATING}
    t = p["t_decide_s"]
    if not isinstance(t, list) or len(t) != TRIALS:
        raise ParamError(f"t_decide_s: not a list of {TRIALS} times")
    q["t_decide_s"] = [_num(v, f"t_decide_s[{i}]") for i, v in enumerate(t)]
    if q["t_decide_s"][0] <= 0 or any(b <= a for a, b in zip(q["t_decide_s"], q["t_decide_s"][1:])):
        raise ParamError("t_decide_s: times must be positive and rising")
    comp = _dict(p["comparator"], "comparator")
    _keys(comp, COMPARATOR_KEYS, "comparator")
    q["comparator"] = {k: _num(comp[k], f"comparator.{k}") for k in COMPARATOR_KEYS}
    if q["comparator"]["noise_v_rms"] < 0:
        raise ParamError("comparator.noise_v_rms: negative")
    if not isinstance(p["ktc"], bool):
        raise ParamError("ktc: not true or false")
    return q


def load(path):
    """Reads and checks a parameter file; every failure is a ParamError."""
    try:
        with open(path) as f:
            p = json.load(f)
    except OSError as e:
        raise ParamError(f"{path}: {e.strerror}")
    except json.JSONDecodeError as e:
        raise ParamError(f"{path}: not JSON ({e})")
    return check(p)


def ideal_params(c0=34.4e-15, pY=0.0, delta=0.0, pX=0.0, x_to=None, y_to=None, chi=14):
    """The ideal array's parameters (couplings in C0): pY from Y to VSSA, delta on the bridge,
    pX from X to VSSA, x_to / y_to {plate: C0} beyond each plate's own units, chi units."""
    units = {"b7": ("x", "bp7", 8), "b6": ("x", "bp6", 4), "b5": ("x", "bp5", 2),
             "b4": ("x", "bp4", 1), "bridge": ("x", "y", 2), "b3": ("y", "bp3", 8),
             "b2": ("y", "bp2", 4), "b1": ("y", "bp1", 2), "b0": ("y", "bp0", 1),
             "term": ("y", "bpt", 1), "chi": ("y", "vssa", chi), "xr": ("xr", "vssa", 17)}
    c = {}

    def add(a, b, n):
        k = f"{a}|{b}"
        c[k] = c.get(k, 0.0) + n * c0

    for top, bottom, n in units.values():
        add(top, bottom, n)
    add("x", "y", delta)
    add("y", "vssa", pY)
    add("x", "vssa", pX)
    for node, extra in (("x", x_to or {}), ("y", y_to or {})):
        for plate, n in extra.items():
            if plate not in PLATES:
                raise ParamError(f"ideal_params: {plate} is not a bottom plate")
            add(node, plate, n)
    fixed = {"vssa": 0.0, "vcm": 0.6, "vdda": 1.8, "rst_top": 1.8, "rst_y": 1.8}
    return {"corner": "ideal", "vref": 1.2, "vcm": 0.6, "vdd": 1.8, "temp_c": 27.0, "c0_f": c0,
            "unit_w_um": 4.0, "unit_l_um": 4.0, "mim_dw_um": 0.15, "mim_sigma_pct_um": 0.47,
            "cmatrix_f": c,
            "groups": [{"name": k, "top": t, "bottom": b, "units": n}
                       for k, (t, b, n) in units.items()],
            "fixed_v_sample": fixed,
            "fixed_v_convert": dict(fixed, rst_top=0.0, rst_y=0.0),
            "y_dc_f": [[0.6, 0.0]],
            "leak_a": {"x": [[0.6, 0.0]], "y": [[0.6, 0.0]], "xr": [[0.6, 0.0]]},
            "t_decide_s": [50e-9 * (i + 1) for i in range(TRIALS)],
            "comparator": {"offset_v": 0.0, "noise_v_rms": 0.0},
            "ktc": False}
