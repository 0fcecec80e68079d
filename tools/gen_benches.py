#!/usr/bin/env python3
# ==============================================================================
# gen_benches.py
# Writer of QUARC's CDAC and converter bench decks
# ==============================================================================
"""Writes the bench decks; the committed decks must equal its output."""
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# --- CDAC linearity decks -----------------------------------------------------

# a window: top plates reset on its first code, then a code a trial
# (design notes, section 12.18)
T_RESET = 75e-9
T_CODE  = 25e-9
T_EDGE  = 1e-9
T_START = 20e-9


def dnl_windows():
    wins = [[0, 255]]
    for w in range(17):
        lo, hi = max(0, 16 * w - 8), min(255, 16 * w + 8)
        wins.append(list(range(lo, hi + 1)))
    return wins


def carry_windows():
    return [[0, 255]] + [[16 * w - 1, 16 * w] for w in range(1, 16)]


def model_windows():
    """The carries, and 16k+7 to 16k+8 where bp3 alone rises: X's couplings to the
    LSB side's plates show there with the opposite sign (design review R11, R12)."""
    return carry_windows() + [[16 * w + 7, 16 * w + 8] for w in range(16)]


RULE = "* " + "=" * 78

# the supplies, reference and mid-scale of every converter deck
SUPPLIES = ["vdda  vdda  0    {vdd}",
            "vddd  vddd  0    {vdd}",
            "vrefs vrefs 0    {vref}",
            "rref  vrefs vref 50 $ the reference's source resistance",
            "vcms  vcms  0    {vcm}",
            "rcm   vcms  vcm  1k $ the mid-scale source's resistance"]


def title(name, about):
    """A deck's banner (its first rule is the title line) and the generator's line."""
    return [RULE, f"* {name}", f"* {about}", RULE,
            "* Written by tools/gen_benches.py; edit the generator, not this deck"]


def section(name):
    """A ruled section title to column 80, after a blank line."""
    return f"\n* --- {name} " + "-" * (73 - len(name))


def ns(t):
    return f"{t * 1e9:.3f}n".replace(".000n", "n")


class Wave:
    """A 0/vdd logic wave as pwl points with 1 ns edges."""

    def __init__(self, level0):
        self.pts = [(0.0, level0)]

    def set(self, t, level):
        last_t, last = self.pts[-1]
        if level == last:
            return
        self.pts.append((t, last))
        self.pts.append((t + T_EDGE, level))

    def pwl(self):
        return " ".join(f"{ns(t)} {'{vdd}' if v else '0'}" for t, v in self.pts)


def schedule(windows):
    rst = Wave(1)
    bits = [Wave(0) for _ in range(8)]   # b7 .. b0
    t = T_START
    # before the first window: code of the first window, reset high
    for w in windows:
        rst.set(t, 1)
        for i in range(8):
            bits[i].set(t, (w[0] >> (7 - i)) & 1)
        t += T_RESET
        rst.set(t, 0)
        for j, c in enumerate(w):
            if j:
                for i in range(8):
                    bits[i].set(t, (c >> (7 - i)) & 1)
            t += T_CODE
    rst.set(t, 1)
    return rst, bits, t + 10e-9


def wrap(name, text):
    """Split a long pwl source line into ngspice continuation lines."""
    words = text.split(" ")
    lines, cur = [], name
    for wd in words:
        if len(cur) + len(wd) > 100:
            lines.append(cur)
            cur = "+"
        cur += " " + wd
    lines.append(cur)
    return "\n".join(lines)


def deck(bench, windows, about, core_only=False, data=None, fname=None):
    """core_only: the drawn core's own deck (signoff/cdac_core.toml), cdac_core its only
    cell, the register's stand-ins through 50 Ohm (no kit buffer)."""
    rst, bits, tstop = schedule(windows)
    data = data or bench
    reader = "benches/model/run.py" if bench == "model_levels" else f"tools/quarc_meas.py {data}"
    bnames = [f"b{i}" for i in range(7, -1, -1)]
    out = title(fname or f"{bench}.sp", about)
    if core_only:
        out += ["* cdac_core from its extracted layout, the other blocks from their schematics",
                "* ../blocks/: relative to benches/, whose blocks/ holds the block benches"]
        out += [f".include ../blocks/{b}.sp" for b in ("sampler", "drivers", "preamp", "latch", "comparator", "quarc")]
    else:
        out += [".include blocks/comparator.sp", ".include blocks/quarc.sp"]
    out += [
           section("supplies and sources"),
           "vdda  vdda  0    {vdd}",
           "vddd  vddd  0    {vdd}",
           "vrefs vrefs 0    {vref}",
           "rref  vrefs vref 50 $ the reference's source resistance",
           "vcms  vcms  0    {vcm}",
           "rcm   vcms  vcm  1k $ the mid-scale source's resistance",
           "vins  vins  0    {vcm}",
           "rin   vins  vin  1k $ the input source's resistance (the sampler stays off)",
           "vclks clks  0    0",
           "rclk  clks  clk  50 $ clock held low: the latch rests, the preamplifier loads X",
           section("register stand-ins"),
           f"* a window: top plates reset {ns(T_RESET)}s on its first code, then a code every {ns(T_CODE)}s",
           "vsamp p_samp 0 0",
           "vdrv p_drv 0 pwl(0 0 5n 0 6n {vdd})",
           wrap("vrst p_rst 0 pwl(", rst.pwl()) + ")"]
    for name, w in zip(bnames, bits):
        out.append(wrap(f"vp_{name} p_{name} 0 pwl(", w.pwl()) + ")")
    out.append("* the register's output resistance" if core_only
               else "* the register's output stage, the kit's buf_2 on VDDD")
    for name in ["samp", "drv", "rst"] + bnames:
        node = {"samp": "samp", "drv": "drv_en", "rst": "rst_top"}.get(name, name)
        if core_only:
            out.append(f"rbuf_{name} p_{name} {node} 50")
        else:
            out.append(f"xbuf_{name} p_{name} 0 0 vddd vddd {node} sky130_fd_sc_hd__buf_2")
    out += [section("macro"),
            "* one reset signal for both top plates: no sampling happens here",
            "xq vin vref vcm clk vdda samp rst_top rst_top drv_en " + " ".join(bnames) + " cmp vdda 0 quarc",
            section("analysis"),
            f"* waveforms for {reader} ({data}.dat)",
            "* steps up to 0.5 ns: X is read settled (design notes, section 13.8)",
            f".tran 0.1n {ns(tstop)} 0 0.5n",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "save v(xq.x) v(rst_top) " + " ".join(f"v({b})" for b in bnames),
            "run",
            f"wrdata {data}.dat v(xq.x) v(rst_top) " + " ".join(f"v({b})" for b in bnames),
            ".endc",
            ".end", ""]
    return "\n".join(out)


# --- whole-converter decks ----------------------------------------------------

T_PERIOD      = 500e-9     # one conversion: ten 50 ns clock cycles
T_RSTN        = 60e-9      # rst_n released (clock low until the first edge)
T_CLK0        = 100e-9     # first rising clock edge
T_S0          = 150e-9     # first sampling instant (h4)
N_SUPPRESSED  = 0          # the register posts every conversion
T_EOC_AFTER_S = 425e-9     # sampling instant (h4) to its EOC (next h1)

# convert's inputs in LSB (VIN = value * VREF/256), largest steps first
# (architecture, section 6)
CONVERT_LSB = [0.4, 255.6, 15.5, 239.5, 16.5, 240.5, 63.3, 191.7,
               127.5, 31.2, 128.5, 223.8, 96.4, 160.6, 4.2, 200.2]
# convert's extra columns: Y for its range figure, the rest for the datasheet's
# conversion plot only
CONVERT_EXTRA = (["v(xq.xcore.y)", "v(xq.x)", "v(xq.xr)", "v(clk)", "v(cmp)",
                  "v(samp)", "v(rst_y)", "v(drv_en)"]
                 + [f"v(b{i})" for i in range(7, -1, -1)])
# modes: the h2 of each single conversion, and its input in LSB
MODES_FRAMES = [T_CLK0, T_CLK0 + 212 * 50e-9, T_CLK0 + 223 * 50e-9]
MODES_LSB = [37.4, 200.6, 128.4]
# sine: full-scale amplitude less 0.5 % (codes 1 .. 254)
SINE_AMPL = 0.595          # V, about VCM = 0.6 V


def meas_module():
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import quarc_meas
    return quarc_meas


def meas_params():
    quarc_meas = meas_module()
    return quarc_meas.SINE_POINTS, quarc_meas.SINE_CYCLES, quarc_meas.SINE_SKIP


def eoc_time(k):
    """EOC of the k-th conversion after reset (k = 0 first)."""
    return T_S0 + k * T_PERIOD + T_EOC_AFTER_S


def converter_deck(bench, about, comment, vin_lines, n_posted, search=False,
                   extra_save=(), power=False, start_lines=None, tstop=None):
    if tstop is None:
        tstop = eoc_time(N_SUPPRESSED + n_posted - 1) + 30e-9
    if start_lines is None:
        start_lines = ["vstart start 0 {vdd} $ START high: back to back from reset"]
    bnames = [f"b{i}" for i in range(7, -1, -1)]
    dnames = [f"dout{i}" for i in range(7, -1, -1)]
    out = title(f"{bench}.sp", about)
    out += [".include blocks/comparator.sp", ".include blocks/quarc.sp",
            "* the register in d_cosim, its bridges and the kit's buf_2 on VDDD",
            ".include benches/include/register_io.sp",
            ".include benches/include/" + {False: "register.sp", True: "register_search.sp",
                                           "tsearch": "register_tsearch.sp"}[search]]
    out += [section("supplies and sources")] + SUPPLIES
    out += ["* " + ln for ln in comment]
    out += list(vin_lines)
    out += ["rin   vins  vin  1k $ the input source's resistance",
            f"vclks clks 0 pulse(0 {{vdd}} {ns(T_CLK0 - 0.5e-9)} 1n 1n 24n 50n)",
            "rclk  clks  clk  50 $ the clock source's resistance",
            section("register"),
            f"vrstn rst_n 0 pwl(0 0 {ns(T_RSTN)} 0 {ns(T_RSTN + T_EDGE)} {{vdd}})",
] + list(start_lines) + [
            "xreg clk rst_n start cmp en samp rst_top rst_y drv_en " + " ".join(bnames) + " "
            + " ".join(dnames) + {False: " eoc vddd 0 sar_reg", True: " eoc vins vddd 0 sar_reg_search",
                                  "tsearch": " eoc vins vddd 0 sar_reg_tsearch"}[search],
            section("macro"),
            "xq vin vref vcm clk en samp rst_top rst_y drv_en " + " ".join(bnames) + " cmp vdda 0 quarc"]
    cols = ["v(vins)", "v(eoc)", "v(rst_top)"] + [f"v({d})" for d in dnames] + list(extra_save)
    saves = list(cols)
    if power:
        saves += ["v(vdda)", "v(vrefs)", "v(vcms)", "i(vdda)", "i(vrefs)", "i(vcms)"]
    out += [section("analysis"),
            f"* waveforms for tools/quarc_meas.py {bench} ({bench}.dat)",
            f".tran 0.5n {ns(tstop)}",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(saves),
            "run"]
    if power:
        out += ["let p_vdda = -v(vdda)*i(vdda)",
                "let p_vref = -v(vrefs)*i(vrefs)",
                "let p_vcm = -v(vcms)*i(vcms)"]
        cols += ["p_vdda", "p_vref", "p_vcm"]
    if power == "currents":
        out += ["let i_vdda = -i(vdda)",
                "let i_vref = -i(vrefs)",
                "let i_vcm = -i(vcms)"]
        cols += ["i_vdda", "i_vref", "i_vcm"]
    out += [f"wrdata {bench}.dat " + " ".join(cols),
            ".endc",
            ".end", ""]
    return "\n".join(out)


def convert_deck():
    vals = [CONVERT_LSB[0]] * N_SUPPRESSED + CONVERT_LSB
    pts = []
    for k, v in enumerate(vals):
        # each input is set mid-way through the conversion before its own
        # sampling instant, so it has the whole tracking phase to settle
        t = max(0.0, T_S0 + (k - 0.5) * T_PERIOD) if k else 0.0
        level = f"{{{v}*vref/256}}"
        if k:
            pts.append(f"{ns(t)} {{{vals[k-1]}*vref/256}}")
            pts.append(f"{ns(t + T_EDGE)} {level}")
        else:
            pts.append(f"0 {level}")
    vin = wrap("vins vins 0 pwl(", " ".join(pts)) + ")"
    return converter_deck(
        "convert", "Sixteen DC inputs: code error, power, range of Y",
        ["DC inputs in LSB, each from mid-way through the conversion before its own"],
        [vin], len(CONVERT_LSB), extra_save=CONVERT_EXTRA, power=True)


def modes_deck():
    assert len(MODES_FRAMES) == meas_module().MODES_CONVERSIONS
    # START pulses across the h2 edges that begin each frame (CLK rises at
    # T_CLK0 + k x 50 ns)
    pts = ["0 0"]
    for h2 in MODES_FRAMES:
        pts += [f"{ns(h2 - 30e-9)} 0", f"{ns(h2 - 30e-9 + T_EDGE)} {{vdd}}",
                f"{ns(h2 + 20e-9)} {{vdd}}", f"{ns(h2 + 20e-9 + T_EDGE)} 0"]
    start = [wrap("vstart start 0 pwl(", " ".join(pts)) + ")"]
    vpts = []
    for k, (h2, v) in enumerate(zip(MODES_FRAMES, MODES_LSB)):
        level = f"{{{v}*vref/256}}"
        if k:
            # each input is set 50 ns before its frame's h2: after the parked
            # current's window, whose mean its displacement current would move
            t = h2 - 50e-9
            vpts += [f"{ns(t)} {{{MODES_LSB[k-1]}*vref/256}}", f"{ns(t + T_EDGE)} {level}"]
        else:
            vpts.append(f"0 {level}")
    vin = wrap("vins vins 0 pwl(", " ".join(vpts)) + ")"
    tstop = MODES_FRAMES[-1] + T_PERIOD + 30e-9
    return converter_deck(
        "modes", "Single conversions after parks, parked current",
        [f"parks before the frames: from reset, {(MODES_FRAMES[1] - MODES_FRAMES[0] - T_PERIOD)*1e6:.1f} us, "
         f"{(MODES_FRAMES[2] - MODES_FRAMES[1] - T_PERIOD)*1e9:.0f} ns (the shortest)"],
        [vin], len(MODES_FRAMES), extra_save=["v(en)", "v(clk)", "v(cmp)"], power="currents",
        start_lines=start, tstop=tstop)


def sine_deck():
    npts, cycles, skip = meas_params()
    fin = cycles / (npts * T_PERIOD)
    n = skip + npts
    return converter_deck(
        "sine", f"Coherent sine, {cycles} periods in {npts} conversions, SNDR",
        [f"input: {fin/1e3:.4g} kHz ({cycles}/{npts} of fs, near fs/10), {SINE_AMPL} V about VCM",
         f"record: {npts} codes after the first {skip} posted"],
        [f"vins vins 0 sin({{vcm}} {SINE_AMPL} {fin:.6g} 0 0 0)"], n)


def search_deck(bench, about, n_steps):
    return converter_deck(
        bench, about,
        ["no input source: the search beside the register drives vins (search.sv)"],
        [], n_steps, search=True)


def transitions_deck():
    n = len(meas_module().TRANSITION_TARGETS) * meas_module().SEARCH_STEPS
    return converter_deck(
        "transitions", "Bisected transitions near codes 16, 128, 240, both ends",
        ["no input source: the search beside the register drives vins (tsearch.sv)"],
        [], n, search="tsearch")


# --- the comparator on the real blocks (design review R13) ----------------------

# trial codes of a frame: each small decision at 128 follows a saturating one
CORE_CODES = [192, 128, 64, 128, 192, 128, 64, 128]
# the error run's inputs, LSB about 128, one a frame
CORE_DELTAS = [0.25, -0.25, 0.5, -0.5]
CORE_BISECT_STEPS = 7


def core_schedule(n_frames):
    """The register's table (architecture, section 3) for n_frames frames of
    CORE_CODES, the first h2 at T_CLK0; returns the waves and the read times
    of each frame's decisions (mid CLK-low after each decision)."""
    rst, ry, de, sa = Wave(1), Wave(1), Wave(0), Wave(0)
    bits = [Wave(0) for _ in range(8)]
    reads = []
    half = 25e-9
    for f in range(n_frames):
        h2 = T_CLK0 + f * T_PERIOD
        if f:
            rst.set(h2 - half, 1)
            ry.set(h2 - half, 1)
        de.set(h2, 0)
        sa.set(h2, 1)
        ry.set(h2 + half, 0)
        rst.set(h2 + 2 * half, 0)
        sa.set(h2 + 2 * half, 0)
        de.set(h2 + 3 * half, 1)
        fr = []
        for k, code in enumerate(CORE_CODES, start=1):
            t_set = h2 + half if k == 1 else h2 + half * (2 * k + 1)
            for i in range(8):
                bits[i].set(t_set, (code >> (7 - i)) & 1)
            fr.append(h2 + 50e-9 * (k + 1) + 37.5e-9)
        reads.append(fr)
    return rst, ry, de, sa, bits, reads


def comparator_core_deck():
    n = len(CORE_DELTAS)
    rst, ry, de, sa, bits, reads = core_schedule(n)
    bnames = [f"b{i}" for i in range(7, -1, -1)]
    vpts = []
    for f, d in enumerate(CORE_DELTAS):
        level = f"{{(128 + u{f + 1})*vref/256}}"
        if f:
            t = T_CLK0 + f * T_PERIOD - 100e-9
            vpts += [f"{ns(t)} {{(128 + u{f})*vref/256}}", f"{ns(t + T_EDGE)} {level}"]
        else:
            vpts.append(f"0 {level}")
    out = title("comparator_core.sp", "Comparator on the real blocks: errors, flips after saturation")
    out += [".include ../../blocks/comparator.sp", ".include ../../blocks/quarc.sp",
            ".csparam vddv = {vdd}"]
    out += [f".param u{f + 1} = {d}" for f, d in enumerate(CORE_DELTAS)]
    out += [section("supplies and sources")] + SUPPLIES + [
            "* inputs in LSB about code 128, one a frame, set mid-way through the frame before",
            wrap("vins vins 0 pwl(", " ".join(vpts)) + ")",
            "rin   vins  vin  1k $ the input source's resistance",
            f"vclks clks 0 pulse(0 {{vdd}} {ns(T_CLK0 - 0.5e-9)} 1n 1n 24n 50n)",
            "rclk  clks  clk  50 $ the clock source's resistance",
            section("register stand-ins"),
            "* codes " + " ".join(str(c) for c in CORE_CODES) + " a frame, the register's table",
            wrap("vp_rst p_rst 0 pwl(", rst.pwl()) + ")",
            wrap("vp_ry p_ry 0 pwl(", ry.pwl()) + ")",
            wrap("vp_de p_de 0 pwl(", de.pwl()) + ")",
            wrap("vp_sa p_sa 0 pwl(", sa.pwl()) + ")"]
    for name, w in zip(bnames, bits):
        out.append(wrap(f"vp_{name} p_{name} 0 pwl(", w.pwl()) + ")")
    out.append("* the register's output stage, the kit's buf_2 on VDDD")
    for name, node in [("rst", "rst_top"), ("ry", "rst_y"), ("de", "drv_en"), ("sa", "samp")] + \
            [(b, b) for b in bnames]:
        out.append(f"xbuf_{name} p_{name} 0 0 vddd vddd {node} sky130_fd_sc_hd__buf_2")
    t_err = T_CLK0 + n * T_PERIOD
    t_two = T_CLK0 + 2 * T_PERIOD
    out += [section("macro"),
            "xq vin vref vcm clk vdda samp rst_top rst_y drv_en " + " ".join(bnames) + " cmp vdda 0 quarc",
            "ccmp cmp 0 5f $ estimated wire to the register's input",
            section("analysis"),
            ".control",
            "set num_threads=1",
            "set bad = 0",
            "let vh = vddv/2",
            "save v(cmp)",
            "* Make vectors that live across runs here: they land in the const plot.",
            "let lo = vector(2)*0 - 1",
            "let hi = vector(2)*0 + 1",
            "let errs = 0",
            "* --- 1. errors: each frame's four small decisions against its saturating ones",
            "* Steps up to 0.1 ns: at 0.5 ns a 0.25 LSB decision is lost (design notes, section 13.8).",
            f"tran 0.05n {ns(t_err)} 0 0.1n"]
    for f in range(n):
        out.append(f"let rd{f} = vector({len(CORE_CODES)})")
    for f in range(n):
        for k, tr in enumerate(reads[f]):
            out += ["let q = -100",
                    f"meas tran q find v(cmp) at={ns(tr)} > /dev/null",
                    "if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))",
                    f"  let rd{f}[{k}] = q gt vh",
                    "else",
                    "  set bad = 1",
                    "end"]
        d = CORE_DELTAS[f]
        keep = f"rd{f}[2]" if d > 0 else f"rd{f}[0]"
        out += [f"* frame {f + 1}, input 128 {'+' if d > 0 else '-'} {abs(d)} LSB: "
                + ("keeps the trial, as at code 64" if d > 0 else "drops it, as at code 192"),
                f"if rd{f}[0] eq rd{f}[2]",
                f"  echo \"frame {f + 1}: codes 192 and 64 decided alike\"",
                "  set bad = 1",
                "end"]
        for k in (1, 3, 5, 7):
            out += [f"if rd{f}[{k}] ne {keep}", "  let errs = errs + 1", "end"]
    out += ["destroy all",
            "* --- 2. flip points by bisection, two frames a step: decision 2 of frame 1",
            "* (after code 192) and decision 4 of frame 2 (after code 64), each on its own",
            "* input. A decision that keeps the trial, as code 64 does, lies above its flip.",
            "let st = 0",
            f"while st < {CORE_BISECT_STEPS}",
            "  let m1 = (lo[0] + hi[0])/2",
            "  let m2 = (lo[1] + hi[1])/2",
            "  alterparam u1 = $&m1",
            "  alterparam u2 = $&m2",
            "  reset",
            f"  tran 0.05n {ns(t_two)} 0 0.1n",
            "  let j = 0",
            "  while j < 2",
            f"    let tr = {reads[0][1]:.4e} + j*{T_PERIOD + 100e-9:.4e}",
            f"    let tk = {reads[0][2]:.4e} + j*{T_PERIOD:.4e}",
            "    let q = -100",
            "    let qk = -100",
            "    meas tran q find v(cmp) at=$&tr > /dev/null",
            "    meas tran qk find v(cmp) at=$&tk > /dev/null",
            "    if (q lt -99) or (qk lt -99) or ((q gt 0.1*vddv) and (q lt 0.9*vddv))",
            "      echo \"undecided cmp in bisection step $&st, flip $&j\"",
            "      set bad = 1",
            "    end",
            "    let mid = (lo[j] + hi[j])/2",
            "    if (q gt vh) eq (qk gt vh)",
            "      let hi[j] = mid",
            "    else",
            "      let lo[j] = mid",
            "    end",
            "    let j = j + 1",
            "  end",
            "  destroy all",
            "  let st = st + 1",
            "end",
            "if (lo[0] le -1) or (lo[1] le -1) or (hi[0] ge 1) or (hi[1] ge 1)",
            "  echo \"a flip point lies outside -1 ... +1 LSB\"",
            "  set bad = 1",
            "end",
            "if $bad > 0",
            "  echo \"failed measurements\"",
            "  quit 1",
            "end",
            "let flip = (lo + hi)/2",
            "let fa = flip[0]",
            "let fb = flip[1]",
            "echo \"core_errors = $&errs\"",
            "echo \"core_flip_after192 = $&fa\"",
            "echo \"core_flip_after64 = $&fb\"",
            ".endc",
            ".end", ""]
    return "\n".join(out)


# --- convert at a slower clock (architecture, section 9: make slow-clock) -------

def slow_convert_deck():
    """convert's sixteen inputs at the clock period .param tclk: every time of
    the 20 MHz deck in units of its 50 ns cycle, and the time step with them."""
    cyc = 50e-9
    vals = CONVERT_LSB
    pts = []
    for k, v in enumerate(vals):
        level = f"{{{v}*vref/256}}"
        if k:
            t = (T_S0 + (k - 0.5) * T_PERIOD) / cyc
            pts.append(f"{{{t:g}*tclk}} {{{vals[k-1]}*vref/256}}")
            pts.append(f"{{{t:g}*tclk + 1n}} {level}")
        else:
            pts.append(f"0 {level}")
    text = converter_deck(
        "convert_slow", "Sixteen DC inputs at the clock .param tclk: code error",
        ["DC inputs in LSB, each from mid-way through the conversion before its own"],
        [wrap("vins vins 0 pwl(", " ".join(pts)) + ")"], len(vals),
        extra_save=["v(xq.x)", "v(xq.xr)", "v(xq.xcore.y)"], power=True)
    tstop = (eoc_time(len(vals) - 1) + 30e-9) / cyc
    clk0 = (T_CLK0 - 0.5e-9) / cyc
    text = text.replace(f"* Written by tools/gen_benches.py; edit the generator, not this deck\n",
                        "* Written by tools/gen_benches.py; edit the generator, not this deck\n"
                        "* clock period; 50n is the 20 MHz of the other decks\n"
                        ".param tclk = 500n\n"
                        ".csparam tclkv = {tclk}\n", 1)
    text = text.replace("vclks clks 0 pulse(0 {vdd} 99.500n 1n 1n 24n 50n)",
                        f"vclks clks 0 pulse(0 {{vdd}} {{{clk0:g}*tclk}} 1n 1n {{tclk/2 - 1n}} {{tclk}})")
    text = text.replace(f".tran 0.5n {ns(eoc_time(len(vals) - 1) + 30e-9)}\n", "")
    text = text.replace("run\n", f"let tstepv = tclkv/100\nlet tstopv = {tstop:g}*tclkv\n"
                        "tran $&tstepv $&tstopv\n", 1)
    return text


def decks():
    return {
        "benches/dnl.sp": deck("dnl", dnl_windows(),
                               "CDAC DNL over all 255 transitions, endpoint LSB"),
        "benches/carries.sp": deck("carries", carry_windows(),
                                   "CDAC DNL at the fifteen major carries, endpoint LSB"),
        "benches/core_carries.sp": deck("core_carries", carry_windows(),
                                        "Drawn core's DNL at the fifteen major carries",
                                        core_only=True, data="carries"),
        "benches/model/levels.sp": deck("model_levels", model_windows(),
                                        "X levels at the carries and 16k+7 to 16k+8",
                                        data="levels", fname="levels.sp"),
        "benches/convert.sp": convert_deck(),
        "benches/modes.sp": modes_deck(),
        "benches/convert_slow.sp": slow_convert_deck(),
        "benches/blocks/comparator_core.sp": comparator_core_deck(),
        "benches/sine.sp": sine_deck(),
        "benches/offset.sp": search_deck("offset", "Converter offset at transition 1, by bisection",
                                         meas_module().SEARCH_STEPS),
        "benches/transitions.sp": transitions_deck(),
        "benches/gain.sp": search_deck("gain", "Full-scale gain from transitions 1 and 255, by bisection",
                                       2 * meas_module().SEARCH_STEPS),
    }


# --- main ---------------------------------------------------------------------

def main(argv):
    # --check: write nothing, fail where a committed deck differs
    check = "--check" in argv
    bad = 0
    for rel, text in decks().items():
        path = os.path.join(ROOT, rel)
        if check:
            old = open(path).read() if os.path.exists(path) else None
            if old != text:
                print(f"{rel} differs from tools/gen_benches.py's output", file=sys.stderr)
                bad = 1
        else:
            with open(path, "w") as f:
                f.write(text)
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv))
