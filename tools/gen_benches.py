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
        out += [f".include ../blocks/{b}.sp" for b in ("sampler", "drivers", "preamp", "latch", "quarc")]
    else:
        out += [".include blocks/quarc.sp"]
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
            "xq vin vref vcm clk samp rst_top rst_top drv_en " + " ".join(bnames) + " cmp vdda 0 quarc",
            section("analysis"),
            f"* waveforms for {reader} ({data}.dat)",
            f".tran 0.1n {ns(tstop)}",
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
                   extra_save=(), power=False):
    tstop = eoc_time(N_SUPPRESSED + n_posted - 1) + 30e-9
    bnames = [f"b{i}" for i in range(7, -1, -1)]
    dnames = [f"dout{i}" for i in range(7, -1, -1)]
    out = title(f"{bench}.sp", about)
    out += [".include blocks/quarc.sp",
            "* the register in d_cosim, its bridges and the kit's buf_2 on VDDD",
            ".include benches/include/register_io.sp",
            ".include benches/include/" + {False: "register.sp", True: "register_search.sp",
                                           "tsearch": "register_tsearch.sp"}[search]]
    out += [section("supplies and sources"),
            "vdda  vdda  0    {vdd}",
            "vddd  vddd  0    {vdd}",
            "vrefs vrefs 0    {vref}",
            "rref  vrefs vref 50 $ the reference's source resistance",
            "vcms  vcms  0    {vcm}",
            "rcm   vcms  vcm  1k $ the mid-scale source's resistance"]
    out += ["* " + ln for ln in comment]
    out += list(vin_lines)
    out += ["rin   vins  vin  1k $ the input source's resistance",
            f"vclks clks 0 pulse(0 {{vdd}} {ns(T_CLK0 - 0.5e-9)} 1n 1n 24n 50n)",
            "rclk  clks  clk  50 $ the clock source's resistance",
            section("register"),
            f"vrstn rst_n 0 pwl(0 0 {ns(T_RSTN)} 0 {ns(T_RSTN + T_EDGE)} {{vdd}})",
            "vstart start 0 {vdd} $ START high: back to back from reset",
            "xreg clk rst_n start cmp samp rst_top rst_y drv_en " + " ".join(bnames) + " "
            + " ".join(dnames) + {False: " eoc vddd 0 sar_reg", True: " eoc vins vddd 0 sar_reg_search",
                                  "tsearch": " eoc vins vddd 0 sar_reg_tsearch"}[search],
            section("macro"),
            "xq vin vref vcm clk samp rst_top rst_y drv_en " + " ".join(bnames) + " cmp vdda 0 quarc"]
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
