#!/usr/bin/env python3
# ==============================================================================
# run.py
# Model bench: block runs, model parameters, agreement
# ==============================================================================
"""model: QUARC's behavioural model at one corner, its parameters from block runs there."""
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, ROOT)

import quarc_meas as qmeas          # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "model"))
import quarc as qm                 # noqa: E402

# --- nodes and run settings (design notes, section 10) ------------------------
FLOAT = ["x", "xr", "y"]
DRIVEN = ["bp7", "bp6", "bp5", "bp4", "bp3", "bp2", "bp1", "bp0", "bpt"]
FIXED = ["vcm", "rst_top", "rst_y", "vdda", "vssa"]
NODES = FLOAT + DRIVEN + FIXED
CORE_PORTS = "x xr bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top rst_y vdda vssa"
F_AC = 1e6
Y_ENDS = (-0.04, 1.17)          # Y's range (architecture, section 2)
X_ENDS = (0.03, 1.17)           # X's range
T_DECIDE = [50e-9 * (k + 1) for k in range(8)]   # h4 to the decisions at h6 .. h20
RECORD = 4096
OTHER_TOL_F = 1e-17             # roundoff allowed in what a floating node sees beyond its pairs
MIM_DW_UM = 0.15                # the kit's MIM plate edge growth (sw_cap_mim_dw)
MIM_SIGMA_PCT_UM = 0.47         # the kit's MIM mismatch, % um (sw_mm_cmim)
MODEL_SEEDS = 30                # the model's own mismatch draws: full linearity, seeds 1..30
SNDR_SEED = 1                   # the model's own noise draws: fixed


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set: run as signoff's command bench")
    return v


def core_with_y(netlist):
    """The extracted cdac_core subcircuit as cdac_core_y, with y added to its ports, and
    its MIM units as (instance, top node, bottom node, w, l)."""
    m = re.search(r"^\.subckt cdac_core (.*?)$(.*?)^\.ends cdac_core\b", netlist, re.M | re.S)
    if not m:
        raise BenchError("no .subckt cdac_core in the netlist")
    if m.group(1).split() != CORE_PORTS.split():
        raise BenchError(f"cdac_core's ports are {m.group(1)!r}, not {CORE_PORTS!r}")
    body = m.group(2)
    if not re.search(r"^\S+(\s+\S+)*\s+y\s", body, re.M):
        raise BenchError("no net y inside the extracted cdac_core")
    units = []
    for ln in body.splitlines():
        t = ln.split()
        if len(t) >= 4 and t[0][0] in "xX" and t[3] == "sky130_fd_pr__cap_mim_m3_1":
            kv = dict(re.findall(r"(\w+)=([-+.\deE]+)", ln))
            units.append((t[0].lower(), t[1], t[2], float(kv["w"]), float(kv["l"])))
    if not units:
        raise BenchError("no MIM unit in the extracted cdac_core")
    text = f".subckt cdac_core_y {CORE_PORTS} y{body}.ends cdac_core_y\n"
    return text, units


def ngspice(name, lines, folder):
    """Write folder/name.sp with the corner's header and cells, run it, return its log."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"{name}: written by benches/model/run.py\n"
                f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n")
        f.write("\n".join(lines) + "\n.end\n")
    r = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise BenchError(f"ngspice {name}.sp failed (see {name}.log)")
    return log


def rooted(body, deck_dir):
    """A deck's project .includes made absolute, as signoff resolves them: the deck's
    folder first, then the project's root; a file found in neither fails."""
    def repl(m):
        rel = m.group(2)
        if os.path.isabs(rel):
            return m.group(0)
        for base in (deck_dir, ROOT):
            path = os.path.normpath(os.path.join(base, rel))
            if os.path.isfile(path):
                return m.group(1) + path
        raise BenchError(f"include {rel} found neither beside the deck nor at the root")
    return re.sub(r"^(\.include\s+)(\S+)", repl, body, flags=re.M | re.I)


def fixture(vdd, vcm):
    """The core with y brought out, preamplifier and latch as in the macro, all nodes held."""
    dc = {n: vcm for n in FLOAT}
    dc.update({n: 0.0 for n in DRIVEN})
    dc.update({"vcm": vcm, "rst_top": 0.0, "rst_y": 0.0, "vdda": vdd, "vssa": 0.0})
    lines = [".include core_y.spice"]
    lines += [f"vs_{n} {n} 0 dc {dc[n]:.6g} ac 0" for n in NODES]
    lines += [f"xc {CORE_PORTS} y cdac_core_y",
              f".include {ROOT}/blocks/comparator.sp",
              "xcmp xr x clk vdda vdda vssa cmp vdda vdda vssa comparator $ X on the preamplifier's inn, xr on inp",
              "vclk clk 0 0 $ clock low: the latch in reset, as between strobes",
              "ccmp cmp 0 5f $ the register's input, as in the block benches"]
    return lines


def cmatrix_deck(vdd, vcm, units):
    lines = fixture(vdd, vcm) + [".control", "set num_threads=1"]
    lines += [f"print @c.xc.{u}.c1[capacitance]" for u in units]
    w = 2 * math.pi * F_AC

    def drive(n, tag):
        out = [f"alter @vs_{n}[acmag] = 1", f"ac lin 1 {F_AC:g} {F_AC:g}",
               f'echo "plot {tag} {n} $curplot"']
        for s in NODES:
            out += [f"let c = imag(i(vs_{s}))/{w:.9g}", f'echo "{tag} {n} {s} = $&c"']
        return out + [f"alter @vs_{n}[acmag] = 0"]

    for n in NODES:
        lines += drive(n, "c")
    for v in Y_ENDS:
        lines += [f"alter @vs_y[dc] = {v}"] + drive("y", f"cy{v:+.2f}")
    return lines + [".endc"]


def leak_deck(vdd, vcm):
    lines = fixture(vdd, vcm) + [".control", "set num_threads=1"]
    for n, ends in (("x", X_ENDS), ("xr", X_ENDS), ("y", Y_ENDS)):
        for v in (ends[0], vcm, ends[1]):
            lines += [f"alter @vs_{n}[dc] = {v}", "op", f'echo "plot leak {n}{v:.4g} $curplot"',
                      f"let i = i(vs_{n})",
                      f'echo "leak {n} {v:.4g} = $&i"']
        lines += [f"alter @vs_{n}[dc] = {vcm}"]
    return lines + [".endc"]


def fresh_plots(log, expected):
    """Each analysis of a deck must make its own plot: a failed one leaves the previous
    plot current, and its echoed values would be stale."""
    plots = re.findall(r"^plot \S+ \S+ (\S+)\s*$", log, re.M)
    if len(plots) != expected or len(set(plots)) != expected:
        raise BenchError(f"{len(set(plots))} fresh analyses of {expected}: one failed")


def echoes(log, tag):
    """Lines 'tag a b = value' of a log as {(a, b): value}."""
    out = {}
    for m in re.finditer(rf"^{re.escape(tag)} (\S+) (\S+) = (\S+)\s*$", log, re.M):
        out[(m.group(1), m.group(2))] = float(m.group(3))
    return out


def pair_matrix(c, tag_nodes=NODES):
    """Pair capacitances from the AC currents: driving a, the current in b's source is
    +jwC(a, b); a's own is -jw times all that a sees. What a sees beyond the listed nodes
    (the clock, the preamplifier's outputs' far ends) goes to 'other', a fixed node."""
    pairs = {}
    for a in tag_nodes:
        own = c.get((a, a))
        if own is None:
            raise BenchError(f"no AC run driving {a}")
        seen = 0.0
        for b in tag_nodes:
            if b == a:
                continue
            if (a, b) not in c:
                raise BenchError(f"no current in {b}'s source with {a} driven")
            # a floating node's charge is what matters: take a pair with a floating node
            # from the run that drives the other node, measured at the floating one
            key = "|".join(sorted((a, b)))
            if b in FLOAT and a not in FLOAT:
                pairs[key] = c[(a, b)]
            elif key not in pairs:
                pairs[key] = c[(a, b)]
            elif a in FLOAT and b in FLOAT:
                pairs[key] = 0.5 * (pairs[key] + c[(a, b)])
            seen += c[(a, b)]
        if a in FLOAT:
            rest = -own - seen
            if rest < -OTHER_TOL_F:
                raise BenchError(f"{a} sees {rest:.3g} F beyond its pairs: the AC currents do not add up")
            pairs[f"{a}|other"] = max(rest, 0.0)
    # only a floating node's pairs enter the charge equations (those between driven or
    # fixed nodes carry the supplies' small-signal currents, not capacitance)
    return {k: v for k, v in pairs.items() if set(k.split("|")) & set(FLOAT)}


def unit_values(log, path, units):
    """Each MIM unit's capacitance as a run printed it: {instance: F}."""
    vals = {}
    for m in re.finditer(rf"^@c\.{re.escape(path)}\.(\S+)\.c1\[capacitance\] = (\S+)", log, re.M):
        vals[m.group(1)] = float(m.group(2))
    missing = [u for u in units if u not in vals]
    if missing:
        raise BenchError(f"unit values not printed for {missing[:4]}")
    return vals


def groups(units):
    """The array's MIM groups from the extracted units: one group a pair of plates (the
    dummies, both plates on vssa, are none)."""
    count = {}
    for _, a, b, _, _ in units:
        if a != b:
            count[(a, b)] = count.get((a, b), 0) + 1
    return [{"name": f"{a}|{b}", "top": a, "bottom": b, "units": n} for (a, b), n in sorted(count.items())]


def agreement(dnl_model, dnl_transistors):
    """Largest |model - transistors| over the transitions the transistors measured, and the
    rows (k, model, transistors, difference). The carries must be among them; a transition
    the model lacks fails."""
    missing = [k for k in range(16, 256, 16) if k not in dnl_transistors]
    if missing:
        raise BenchError(f"the transistors' run lacks the carries {missing}")
    rows = []
    for k in sorted(dnl_transistors):
        if k not in dnl_model:
            raise BenchError(f"the model gives no DNL at {k}")
        rows.append((k, dnl_model[k], dnl_transistors[k], dnl_model[k] - dnl_transistors[k]))
    return max(abs(r[3]) for r in rows), rows


def figures_line(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main():
    folder = env("SIGNOFF_DIR")
    vdd, vcm, vref = (float(env(n)) for n in ("SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_VREF"))
    temp = float(env("SIGNOFF_TEMP"))
    with open(env("SIGNOFF_NETLIST")) as f:
        core_text, units = core_with_y(f.read())
    with open(os.path.join(folder, "core_y.spice"), "w") as f:
        f.write(core_text)

    # 1. the capacitance matrix, nominal devices, and Y's junctions over its range
    names = [u[0] for u in units]
    log = ngspice("cmatrix", cmatrix_deck(vdd, vcm, names), folder)
    fresh_plots(log, len(NODES) + len(Y_ENDS))
    in_ac = unit_values(log, "xc", names)
    pairs = pair_matrix(echoes(log, "c"))
    y_vcm = -echoes(log, "c")[("y", "y")]
    y_dc = [[vcm, 0.0]]
    for v in Y_ENDS:
        cy = echoes(log, f"cy{v:+.2f}")
        if ("y", "y") not in cy:
            raise BenchError(f"no AC run of Y at {v} V")
        y_dc.append([v, -cy[("y", "y")] - y_vcm])
    y_dc.sort()

    # 2. leakage of the open switches
    log = ngspice("leak", leak_deck(vdd, vcm), folder)
    fresh_plots(log, 3 * len(FLOAT))
    leaks = echoes(log, "leak")
    leak_a = {}
    for n in FLOAT:
        pts = sorted((float(v), i) for (node, v), i in leaks.items() if node == n)
        if len(pts) != 3:
            raise BenchError(f"leakage of {n}: {len(pts)} points, 3 expected")
        leak_a[n] = [list(p) for p in pts]

    # 3. the comparator: the preamplifier's offset and noise, its own block benches
    comp = {}
    for deck, wanted in (("preamp", ("pa_offset_mv", "pa_gain")), ("preamp_noise", ("pa_noise_uv",))):
        with open(os.path.join(ROOT, "benches", "blocks", deck + ".sp")) as f:
            body = rooted(f.read().split("\n", 1)[1], os.path.join(ROOT, "benches", "blocks"))
        out = ngspice(deck, [body.replace(".end\n", "").rstrip()], folder)
        for n in wanted:
            mm = re.search(rf"^{n} = (\S+)\s*$", out, re.M)
            if not mm:
                raise BenchError(f"{deck}: {n} not printed")
            comp[n] = float(mm.group(1))

    # 4. the transistors' side: X levels, and the run's own unit values
    with open(os.path.join(ROOT, "benches", "model", "levels.sp")) as f:
        body = f.read().split("\n", 1)[1]
    body = rooted(body, os.path.join(ROOT, "benches", "model"))
    prints = [f"print @c.xq.xcore.{u[0]}.c1[capacitance]" for u in units]
    body = body.replace("\n.endc", "\n" + "\n".join(prints) + "\n.endc").replace("\n.end\n", "\n")
    log = ngspice("levels", [body.rstrip()], folder)
    drawn = unit_values(log, "xq.xcore", names)
    table = qmeas.read_table(os.path.join(folder, "levels.dat"))
    dnl_t = qmeas.dnl_from_windows(qmeas.window_levels(table, vdd))
    # the levels run's own unit values in place of the AC run's (equal at nominal devices;
    # a mismatch sample draws each run's units apart, in the order of its netlist)
    for inst, a, b, _, _ in units:
        if a != b:
            key = "|".join(sorted((a, b)))
            pairs[key] = pairs.get(key, 0.0) + drawn[inst] - in_ac[inst]
    c_unit = sorted(in_ac.values())[len(in_ac) // 2]

    fixed_v = {"vcm": vcm, "rst_top": 0.0, "rst_y": 0.0, "vdda": vdd, "vssa": 0.0, "other": 0.0}
    params = {
        "corner": env("SIGNOFF_CORNER"), "vref": vref, "vcm": vcm, "vdd": vdd, "temp_c": temp,
        "c0_f": c_unit, "unit_w_um": units[0][3], "unit_l_um": units[0][4],
        "mim_dw_um": MIM_DW_UM, "mim_sigma_pct_um": MIM_SIGMA_PCT_UM,
        "cmatrix_f": pairs, "groups": groups(units),
        # the resets' charge injection is an offset that xr's replica turns into common
        # mode; the model leaves it out (the offset bench measures the converter's)
        "fixed_v_sample": fixed_v, "fixed_v_convert": fixed_v,
        "y_dc_f": y_dc, "leak_a": leak_a, "t_decide_s": T_DECIDE,
        "comparator": {"offset_v": comp["pa_offset_mv"] * 1e-3,
                       "noise_v_rms": comp["pa_noise_uv"] * 1e-6},
        "ktc": True}
    path = os.path.join(folder, "params.json")
    with open(path, "w") as f:
        json.dump(params, f, indent=1, sort_keys=True)
    p = qm.load(path)

    dnl_m = qm.level_dnl(p)
    worst, rows = agreement(dnl_m, dnl_t)
    print(f"{'k':>4} {'model':>9} {'transistors':>12} {'difference':>11}   (DNL at k, endpoint LSB)")
    for k, m_k, t_k, d in rows:
        print(f"{k:>4} {m_k:>+9.4f} {t_k:>+12.4f} {d:>+11.4f}")
    fig = qm.run(p, seed=SNDR_SEED, points=RECORD, seeds=MODEL_SEEDS, out=folder)
    # the worst carry's DNL split into its sources (design review R7)
    split, k, _ = qm.carry_split(p)
    fig["split_carry"] = k
    fig.update({f"split_{name}_lsb": v for name, v in split.items()})
    fig["noise_uv"] = comp["pa_noise_uv"]
    fig["offset_mv"] = comp["pa_offset_mv"]
    fig["carry_dnl_transistor_lsb"] = qmeas.carry_dnl(dnl_t)
    fig["carry_agreement_lsb"] = worst
    for name, value in fig.items():
        figures_line(name, value)

if __name__ == "__main__":
    try:
        main()
    except (BenchError, qmeas.MeasureError, qm.ParamError, OSError, ValueError, KeyError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
