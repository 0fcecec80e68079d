#!/usr/bin/env python3
# ==============================================================================
# cdac_core.py
# Drawn split array, X's mirror and top-plate resets
# ==============================================================================
"""Floorplan (design notes, section 6), rows from the bottom, inside a ring of dummies:

  rows 5-8   xr (X's mirror, 17 units) on the left, X's 15 units on the right
  row 4      dummies between the halves
  row 3      chi and the bridge (met3 plate on X, vssa-bottomed neighbours only)
  rows 0-2   the LSB side's binary and terminating units, chi at the outer columns
  above      X's reset and its mirrored replica, for xr
  below      Y's reset, beside Y's exit
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from topsw import draw_topsw  # noqa: E402  (the reset cell, layout/topsw.py)

# --- layers and sizes ---------------------------------------------------------
LAYER = {"met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
         "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
         "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5)}

CAP = 4.0          # capm side: the unit of the error budget (3 sigma 0.21 LSB at 127/128)
RING = 0.6         # met3 beyond capm: fringe onto the own plate, room for a via2 0.15 um off capm
GAP = 1.2          # met3 to met3 between plates: capm.2b (1.2), capm to other met3 1.8 >= 1.34
PITCH = CAP + 2 * RING + GAP       # 6.4 um
HALF = CAP / 2 + RING              # 2.6 um: plate half-width
ARM = 0.5          # met4 arm width (min 0.3): thin, so that it couples little beside the gap
REACH = HALF + (GAP - 0.3) / 2     # arms reach into the gap, 0.3 um short of a facing arm
TRACK_W = 0.3      # met1 track width
SKIRT = HALF + 0.35                # LSB side's met2 skirts: 0.5 um apart (met2.3b, wide: 0.28)
SLOTS = [-2.3, -1.7, -1.1, 1.1, 1.7, 2.3]   # track heights under a row (via in the left ring)

# --- floorplan ----------------------------------------------------------------
# top row first. 7 6 5 4: X's groups (bottom plate bp7..bp4, top plate x);
# 3 2 1 0 T: the LSB side (bp3..bp0, bpt; top plate y); c: chi (y over vssa);
# B: the bridge (y over x); R: X's mirror (xr over vssa); D: dummy, also the ring.
# X's groups placed by their unjoined arms (design notes, section 6)
FLOOR = ["R R R R 6 7 7 7",
         "R R R R 5 6 7 7",
         "R R R R 7 7 6 5",
         "R R R R R 7 4 6",
         "D D D D D D D D",
         "c c c B B c c c",
         "c 3 2 c c 2 3 c",
         "c 3 1 0 T 1 3 c",
         "c 3 3 2 2 3 3 c"]
ROWS, COLS = len(FLOOR), len(FLOOR[0].split())
NODES = {"7": ("x", "bp7"), "6": ("x", "bp6"), "5": ("x", "bp5"), "4": ("x", "bp4"),
         "3": ("y", "bp3"), "2": ("y", "bp2"), "1": ("y", "bp1"), "0": ("y", "bp0"),
         "T": ("y", "bpt"), "c": ("y", "vssa"), "B": ("y", "x"), "R": ("xr", "vssa"),
         "D": ("vssa", "vssa")}
LEFT_LINES = ["bp7", "bp6", "bp5", "bp4", "bp3", "bp2", "bp1", "bp0", "bpt", "vssa"]
EXIT_COL = {"x": 5, "xr": 2, "y": 3}   # the column whose arm leaves the array for each top node
# xr's twin of X's route, beside vssa only (design notes, section 6)
XR_TWIN_LOW = -PITCH - HALF - 7.5   # down past the LSB side, as far as the lines beside it


def grid():
    """Code at (row, col), the dummy ring included."""
    g = {}
    for r in range(-1, ROWS + 1):
        for c in range(-1, COLS + 1):
            inside = 0 <= r < ROWS and 0 <= c < COLS
            g[r, c] = FLOOR[ROWS - 1 - r].split()[c] if inside else "D"
    return g


def centre(r, c):
    return c * PITCH, r * PITCH


class Drawer:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell
        self.idx = {k: layout.layer(*v) for k, v in LAYER.items()}
        self.holes = db.Region()       # openings in the vssa met2 sheet

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.idx[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def sq(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.idx[layer + ".label"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def stack(self, x, y, hole=True):
        """met1 -> met3 on a met2 island 0.3 um clear of the sheet (a vssa stack has no
        hole: it ties the sheet to vssa)."""
        self.sq("via1", x, y, 0.075)
        self.sq("met1", x, y, 0.175)   # via1 enclosure 0.1 (>= 0.085)
        self.sq("met2", x, y, 0.2)     # via1 0.125, via2 0.1 (>= 0.085)
        self.sq("via2", x, y, 0.1)
        self.sq("met3", x, y, 0.2)     # via2 enclosure 0.1 (>= 0.065)
        if hole:
            self.holes.insert(db.Box(*[round(v * 1000) for v in (x - 0.5, y - 0.5, x + 0.5, y + 0.5)]))

    def via2(self, x, y):
        """met2 -> met3 cut; met3 0.5 um square for its least area, 0.24 um2."""
        self.sq("via2", x, y, 0.1)
        self.sq("met2", x, y, 0.2)
        self.sq("met3", x, y, 0.25)

    def via1(self, x, y):
        """met1 -> met2 cut on a reset cell's met1, with a 0.32 um pad."""
        self.sq("via1", x, y, 0.075)
        self.sq("met1", x, y, 0.16)
        self.sq("met2", x, y, 0.2)

    def via3(self, x, y):
        """met3 -> met4 cut; met3 0.5 um square, met4 0.1 around (>= 0.065)."""
        self.sq("via3", x, y, 0.1)
        self.sq("met3", x, y, 0.25)
        self.sq("met4", x, y, 0.2)


def unit(d, x, y, dummy, skirt):
    """One unit: met3 plate, capm, then the met4 pad and four arms, or a dummy's tie-down.
    The LSB side's met2 skirt takes Y's fringe off pY (design notes, section 6)."""
    d.sq("met3", x, y, HALF)
    if skirt:
        d.sq("met2", x, y, SKIRT)
    d.sq("capm", x, y, CAP / 2)
    if not dummy:
        for i in (-0.4, 0, 0.4):
            for j in (-0.4, 0, 0.4):
                d.sq("via3", x + i, y + j, 0.1)
        d.sq("met4", x, y, 0.6)
        d.box("met4", x - ARM / 2, y - REACH, x + ARM / 2, y + REACH)
        d.box("met4", x - REACH, y - ARM / 2, x + REACH, y + ARM / 2)
        return
    # dummy: top plate tied down either side of the centre line, where an exit may cross
    for s in (-1, 1):
        for j in (-0.4, 0, 0.4):
            d.sq("via3", x + s * 1.5, y + j, 0.1)      # on the capm
            d.sq("via3", x + s * 2.4, y + j, 0.1)      # on the ring, 0.3 um off the capm
        d.box("met4", x + s * 1.3, y - 0.6, x + s * 2.6, y + 0.6)


def draw_array(d):
    g = grid()
    for (r, c), code in g.items():
        unit(d, *centre(r, c), code == "D", r <= 3)
    for (r, c), code in g.items():               # join arms of neighbours on one top node
        if code == "D":
            continue
        x, y = centre(r, c)
        for dr, dc in ((0, 1), (1, 0)):
            other = g.get((r + dr, c + dc), "D")
            if other != "D" and NODES[other][0] == NODES[code][0]:
                d.box("met4", x + dc * REACH - dr * ARM / 2, y + dr * REACH - dc * ARM / 2,
                      x + dc * (PITCH - REACH) + dr * ARM / 2, y + dr * (PITCH - REACH) + dc * ARM / 2)
    return g


def draw_tracks(d, g):
    """Bottom-plate tracks on met1, a stack in each plate's left ring. Returns each left
    line's x, its track heights and the end of the bridge's X track."""
    left_x = {name: -PITCH - HALF - 1.6 - k * 1.0 for k, name in enumerate(LEFT_LINES)}
    ys, x_end = {}, None
    for r in range(-1, ROWS + 1):
        row = [NODES[g[r, c]][1] for c in range(-1, COLS + 1)]
        groups = sorted(set(row), key=lambda b: (b != "vssa", b))
        assert len(groups) <= len(SLOTS), (r, groups)
        slot = {b: SLOTS[i] for i, b in enumerate(groups)}
        for c in range(-1, COLS + 1):
            x, y = centre(r, c)
            d.stack(x - HALF + 0.35, y + slot[row[c + 1]], row[c + 1] != "vssa")  # via2 0.15 off capm (capm.8: 0.1)
        for b in groups:
            y = r * PITCH + slot[b]
            cols = [c for c in range(-1, COLS + 1) if row[c + 1] == b]
            if b not in left_x:                   # the bridge's met3 plate (X), out to the right
                x_end = ((COLS + 1) * PITCH, y)
                x1, x2 = centre(r, min(cols))[0] - HALF + 0.2, x_end[0] + 0.175
                d.stack(*x_end)
            else:
                x1, x2 = left_x[b] - 0.175, centre(r, max(cols))[0] - HALF + 0.5
                d.stack(left_x[b], y)
                ys.setdefault(b, []).append(y)
            d.box("met1", x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)
    return left_x, ys, x_end


def draw_sheet(d):
    """The vssa met2 sheet under X's and xr's half, from the dummy row up
    (design notes, section 6)."""
    um = lambda *v: db.Box(*[round(a * 1000) for a in v])
    x0, x1 = -PITCH - HALF, COLS * PITCH + HALF
    lo, hi = (ROWS - 5) * PITCH - HALF, ROWS * PITCH + HALF
    d.cell.shapes(d.idx["met2"]).insert(db.Region(um(x0, lo, x1, hi)) - d.holes)


def draw_lines(d, left_x, ys, x_end, xr_end, bottom, top):
    """Met3 lines: one a bottom-plate group and vssa on the left, down to the ports at
    the bottom edge; X's and its twin up to above the array."""
    for name, x in left_x.items():
        d.box("met3", x - 0.25, bottom, x + 0.25, max(ys[name]) + 0.2)
        d.label("met3", name, x, bottom + 0.3)
    for xt, yt in (x_end, xr_end):              # X's line, and xr's twin of it
        d.box("met3", xt - 0.25, yt - 0.2, xt + 0.25, top + 0.25)
        d.via3(xt, top)
    return x_end[0], xr_end[0]


def place(d, sub, x, y, mirror=False):
    t = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    d.cell.insert(db.DCellInstArray(sub.cell_index(), t))
    return t


def draw_resets(d, top):
    """The three resets (layout/topsw.py); xr's mirrors X's so both see the same switch.
    Returns each one's placed pins and the lowest edge."""
    sw3, pins3 = draw_topsw(d.ly, "topsw_w3", 3.0, labels=False)
    sw0, pins0 = draw_topsw(d.ly, "topsw", 0.42, labels=False)
    y_low = -PITCH - HALF - 3.0 - sw0.dbbox().height()   # 3 um below the dummy row's plates
    placed = {}
    for node, sub, pins, y0, mirror in (("x", sw3, pins3, top + 1.0, False),
                                        ("xr", sw3, pins3, top + 1.0, True),
                                        ("y", sw0, pins0, y_low, False)):
        x_exit = centre(0, EXIT_COL[node])[0]
        tp_x = pins["tp"][1].center().x
        t = place(d, sub, x_exit + tp_x if mirror else x_exit - tp_x, y0, mirror)
        placed[node] = {net: t * box for net, (_, box) in pins.items()}
    return placed, y_low


def draw_exits(d, xt, top, placed):
    """Each top node's exit arm over a dummy to its reset's tp; X and xr also meet their
    lines at the top."""
    for node, c in EXIT_COL.items():
        tp = placed[node]["tp"].center()
        y0 = -REACH if node == "y" else (ROWS - 1) * PITCH + REACH
        d.box("met4", tp.x - ARM / 2, min(y0, tp.y), tp.x + ARM / 2, max(y0, tp.y))
        d.via1(tp.x, tp.y)
        d.via2(tp.x, tp.y)
        d.via3(tp.x, tp.y)
        d.label("met4", node, tp.x, (tp.y + y0) / 2)
    for node, x_line in zip(("x", "xr"), xt):
        d.box("met4", centre(0, EXIT_COL[node])[0], top - ARM / 2, x_line, top + ARM / 2)


def draw_supplies(d, placed, left_x, x_right, bottom):
    """rst_top, rst_y, vcm, vdda and vssa to their lines, each port labelled once."""
    # rst_top: the two upper resets joined on met2
    up, dn = (placed["xr"], placed["x"]), placed["y"]
    a, b = (p["rst"].center() for p in up)
    for c in (a, b):
        d.via1(c.x, c.y)
    d.box("met2", a.x, a.y - 0.15, b.x, a.y + 0.15)
    d.label("met2", "rst_top", (a.x + b.x) / 2, a.y)
    c = dn["rst"].center()                        # rst_y: out to the left, down to the edge
    d.via1(c.x, c.y)
    d.box("met2", c.x - 1.5, c.y - 0.15, c.x, c.y + 0.15)
    d.box("met2", c.x - 1.5, bottom, c.x - 1.2, c.y + 0.15)
    d.label("met2", "rst_y", c.x - 1.35, bottom + 0.3)
    x_vcm, x_vdd = x_right + 2.0, x_right + 3.0     # right of X's line
    ys = []
    for cells in (up, (dn,)):                     # vcm: from each strip's top end to its line
        y = cells[0]["vcm"].top - 0.3
        for p in cells:
            d.via1(p["vcm"].center().x, y)
        d.box("met2", cells[0]["vcm"].center().x, y - 0.15, x_vcm, y + 0.15)
        d.via2(x_vcm, y)
        ys.append(y)
    d.box("met3", x_vcm - 0.25, min(ys), x_vcm + 0.25, max(ys))
    d.label("met3", "vcm", x_vcm, min(ys))
    for net, x_line in (("vdda", x_vdd), ("vssa", left_x["vssa"])):
        ys = []
        for cells in (up, (dn,)):                 # rails joined on met1, out to the line
            r = [p[net] for p in cells]
            y = r[0].center().y
            x1, x2 = min(min(q.left for q in r), x_line), max(max(q.right for q in r), x_line)
            d.box("met1", x1, r[0].bottom, x2, r[0].top)
            d.stack(x_line, y, hole=False)
            ys.append(y)
        d.box("met3", x_line - 0.25, min(ys) - 0.2, x_line + 0.25, max(ys) + 0.2)
        if net == "vdda":
            d.label("met3", "vdda", x_line, min(ys))


def main(argv):
    out = argv[1]                                 # the GDS to write
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("cdac_core")
    d = Drawer(ly, cell)
    g = draw_array(d)
    left_x, ys, x_end = draw_tracks(d, g)
    xr_end = (left_x["vssa"] - 1.0, XR_TWIN_LOW)
    draw_sheet(d)
    top = (ROWS + 1) * PITCH + HALF + 3.0
    placed, y_low = draw_resets(d, top)
    bottom = y_low - 2.0
    xt = draw_lines(d, left_x, ys, x_end, xr_end, bottom, top)
    draw_exits(d, xt, top, placed)
    draw_supplies(d, placed, left_x, x_end[0], bottom)
    ly.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
