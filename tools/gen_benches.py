#!/usr/bin/env python3
"""Writes QUARC's CDAC linearity decks, benches/dnl.sp and benches/carries.sp.

Both hold the whole macro (sampler, drivers, cdac_core, preamplifier and
latch, each loaded by the next) with the clock held low, and stand in for
the register with piecewise-linear sources through the kit's
sky130_fd_sc_hd__buf_2 on VDDD, the register's own output stage. Each window
resets the top plates for 75 ns while the drivers hold its first code, then
steps codes every 25 ns (a trial's length), so no window floats the top
plates longer than a conversion does (design review R5). The decks write the
waveforms that tools/quarc_meas.py turns into DNL figures.

Usage: gen_benches.py [--check]   (--check: fail if a committed deck differs)
"""
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
T_RESET = 75e-9
T_CODE = 25e-9
T_EDGE = 1e-9
T_START = 20e-9


def dnl_windows():
    wins = [[0, 255]]
    for w in range(17):
        lo, hi = max(0, 16 * w - 8), min(255, 16 * w + 8)
        wins.append(list(range(lo, hi + 1)))
    return wins


def carry_windows():
    return [[0, 255]] + [[16 * w - 1, 16 * w] for w in range(1, 16)]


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


def deck(bench, windows, about):
    rst, bits, tstop = schedule(windows)
    bnames = [f"b{i}" for i in range(7, -1, -1)]
    out = [f"{bench}: {about} (written by tools/gen_benches.py: edit the generator, not this deck)",
           "* The macro with its clock held low; the register's outputs stand in as",
           "* pwl sources through the kit's buf_2 on VDDD. Each window: top plates reset",
           f"* for {ns(T_RESET)}s with the drivers holding its first code, then a code every",
           f"* {ns(T_CODE)}s. tools/quarc_meas.py {bench} reads {bench}.dat and prints the figures.",
           ".include blocks/cdac_core.sp",
           ".include blocks/quarc.sp",
           "vdda vdda 0 {vdd}",
           "vddd vddd 0 {vdd}",
           "vrefs vrefs 0 {vref}",
           "rref vrefs vref 50 $ the reference's source resistance",
           "vcms vcms 0 {vcm}",
           "rcm vcms vcm 1k $ the mid-scale source's resistance",
           "vins vins 0 {vcm}",
           "rin vins vin 1k $ the input source's resistance (the sampler stays off)",
           "vclks clks 0 0",
           "rclk clks clk 50 $ clock held low: the latch rests, the preamplifier loads X",
           "vsamp p_samp 0 0",
           "vdrv p_drv 0 pwl(0 0 5n 0 6n {vdd})",
           wrap("vrst p_rst 0 pwl(", rst.pwl()) + ")"]
    for name, w in zip(bnames, bits):
        out.append(wrap(f"vp_{name} p_{name} 0 pwl(", w.pwl()) + ")")
    for name in ["samp", "drv", "rst"] + bnames:
        node = {"samp": "samp", "drv": "drv_en", "rst": "rst_top"}.get(name, name)
        out.append(f"xbuf_{name} p_{name} 0 0 vddd vddd {node} sky130_fd_sc_hd__buf_2")
    out += ["xq vin vref vcm clk samp rst_top drv_en " + " ".join(bnames) + " cmp vdda 0 quarc",
            f".tran 0.1n {ns(tstop)}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "save v(xq.x) v(rst_top) " + " ".join(f"v({b})" for b in bnames),
            "run",
            f"wrdata {bench}.dat v(xq.x) v(rst_top) " + " ".join(f"v({b})" for b in bnames),
            ".endc",
            ".end", ""]
    return "\n".join(out)


def decks():
    return {
        "benches/dnl.sp": deck("dnl", dnl_windows(),
                               "CDAC DNL over all 255 transitions, endpoint LSB"),
        "benches/carries.sp": deck("carries", carry_windows(),
                                   "CDAC DNL at the fifteen major carries, endpoint LSB"),
    }


def main(argv):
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
