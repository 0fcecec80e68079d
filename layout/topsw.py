# ==============================================================================
# topsw.py
# Top-plate reset switch with its rstb inverter
# ==============================================================================
"""Floorplan, bottom to top; columns rstb | rst gate | vssa/vdda || vcm | switch gates | tp:

    vdda rail (met1 over the n-well tap)
    [ inverter pfet ]  [ switch pfet ]         n-well
    rstb bar (li1) -------------> rstb pad     gate contacts in the gap
    rst pad ----- rst bar (li1) -> rst pad     between the two rows
    [ inverter nfet ]  [ switch nfet ]
    vssa rail (met1 over the substrate tap)
"""
import os
import sys

import klayout.db as db

# --- layers -------------------------------------------------------------------
# GDS layer, datatype (the kit's KLayout deck and Magic's calma lines)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL = {"met1": (68, 5)}  # label datatype that Magic reads as a port

# --- rules used (nm), each the kit's minimum unless said ----------------------
GATE_L = 150      # channel length 0.15: least channel charge (blocks/topsw.sp)
SD = 290          # diffusion beyond the gate: 55 licon-to-gate + 170 licon + 65 (>= 60) diff past licon
CT = 170          # licon and mcon size
CT_GATE = 55      # licon to gate (licon.11)
CT_PITCH = 360    # stacked licon/mcon pitch: mcon 170 + 190 mcon spacing
DIFF_CT_END = 60  # diff past licon at the ends of a contact column (licon.5c)
LI_EXT = 80       # li1 past licon on two opposite sides (li.5)
LI_EXT_DIFF = 85  # li1 past the end licons of a diffusion column: 80, and
                  # 5 more so that a one-contact strip exceeds li1's least area 0.0561
LI_SP = 170       # li1 spacing (li.3)
M1_CT = 30        # met1 past mcon at the sides (m1.4)
M1_CT_END = 60    # met1 past mcon at the ends (m1.5)
PAD_POLY = 330    # gate contact: poly square, licon with 80 of poly around (licon.8a)
POLY_CT_N = 190   # poly licon to n diffusion (licon.14)
POLY_CT_P = 240   # poly licon to p diffusion: 235 in Magic (licon.9 + psdm.5a)
POLY_SP = 210     # poly spacing (poly.2)
ENDCAP = 130      # poly past the diffusion (poly.8)
NPC_ENC = 100     # npc around a poly licon (kit note: passes both decks)
DIFF_SP = 270     # diffusion to diffusion (difftap.3)
TAP_H = 410       # tap strip height: licon with 120 of tap around (licon.7)
TAP_ENC = 120
TAP_DIFF = 290    # tap to diffusion, implants meeting half way (kit note)
IMP_ENC = 125     # nsdm/psdm past diffusion and tap
NW_ENC = 180      # n-well around p diffusion and n tap (diff/tap.8, .10)
TAP_EDGE = 140    # substrate tap to the cell's bottom edge: half of the 0.27
                  # tap spacing (difftap.3), so copies mirror about the vssa rail
M1_PAD = 320      # met1 port pad: room for a via1 with 55/85 of met1 around it

# --- the inverter's fixed sizes (blocks/topsw.sp) -----------------------------
INV_WN = 420      # minimum: its load is one PMOS gate
INV_WP = 840      # twice the NMOS: PMOS mobility, near-equal edges


def _nm(x_um):
    return int(round(x_um * 1000))


def _end_enc(w):
    """Diffusion past the end contacts of a column in a diffusion w nm wide."""
    ys = _contacts(0, w)
    return ys[0] - CT // 2


def _contacts(lo, hi):
    """Centres of a column of contacts at CT_PITCH, centred in lo..hi (nm),
    each at least DIFF_CT_END inside the ends."""
    span = hi - lo - 2 * DIFF_CT_END
    n = max(1, (span - CT) // CT_PITCH + 1)
    first = (lo + hi) // 2 - (n - 1) * CT_PITCH // 2
    return [first + i * CT_PITCH for i in range(n)]


class _Pen:
    """Draws rectangles (nm) on named layers of one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        li = self.layout.layer(*LAYERS[layer])
        b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(li).insert(b)
        return b

    def cut(self, layer, cx, cy):
        h = CT // 2
        return self.box(layer, cx - h, cy - h, cx + h, cy + h)


def _fet(pen, x0, y0, w, source_mcon):
    """One transistor, vertical gate, source left and drain right, diffusion y0..y0+w.
    Returns the gate's x, both columns' li1 boxes (undrawn) and the contacts' y."""
    gx = x0 + SD
    pen.box("diff", x0, y0, gx + GATE_L + SD, y0 + w)
    pen.box("poly", gx, y0 - ENDCAP, gx + GATE_L, y0 + w + ENDCAP)
    ys = _contacts(y0, y0 + w)
    lis = []
    for cx, with_mcon in ((gx - CT_GATE - CT // 2, source_mcon),
                          (gx + GATE_L + CT_GATE + CT // 2, False)):
        for cy in ys:
            pen.cut("licon", cx, cy)
            if with_mcon:
                pen.cut("mcon", cx, cy)
        lis.append(db.Box(cx - CT // 2, ys[0] - CT // 2 - LI_EXT_DIFF,
                          cx + CT // 2, ys[-1] + CT // 2 + LI_EXT_DIFF))
    return gx, lis[0], lis[1], ys


def _gate_pad(pen, cx, cy):
    """Poly square with its licon at (cx, cy); returns its li1 box."""
    h = PAD_POLY // 2
    pen.box("poly", cx - h, cy - h, cx + h, cy + h)
    pen.cut("licon", cx, cy)
    c = CT // 2
    return pen.box("li1", cx - c, cy - c - LI_EXT, cx + c, cy + c + LI_EXT)


def draw_topsw(layout, name, w, labels=True):
    """One topsw of switch width w (um) in a new cell; returns (cell, pins), each pin
    ((layer, datatype), DBox in um) on met1. Nothing is drawn on met2 or above."""
    if layout.dbu != 0.001:
        raise ValueError("draw_topsw needs a 1 nm database unit, layout has %g um" % layout.dbu)
    wn = _nm(w)
    if wn < 420:
        raise ValueError("switch width %g um under the 0.42 um minimum of nfet_01v8" % w)
    cell = layout.create_cell(name)
    pen = _Pen(layout, cell)

    dev_len = SD + GATE_L + SD                  # 0.73: one single-finger device
    x_inv = NW_ENC                              # inverter column; the n-well edge is the cell's left edge
    x_sw = x_inv + dev_len + DIFF_SP            # switch column, at diffusion spacing
    x_end = x_sw + dev_len
    cell_w = x_end + NW_ENC

    # rows: substrate tap, n row, gap with the gate contacts, p row, n-well tap
    y_ptap = TAP_EDGE                           # copies mirrored about the vssa rail keep tap spacing
    y_n0 = y_ptap + TAP_H + TAP_DIFF
    y_n1 = y_n0 + max(wn, INV_WN)               # both nfets end at y_n1 (short gates into the gap)

    # n row: the switch nfet (vcm | rst | tp) and the inverter nfet (rstb | rst | vssa)
    gx_sw, li_vcm_n, li_tp_n, yc_sw_n = _fet(pen, x_sw, y_n1 - wn, wn, True)
    gx_inv, li_rstb_n, li_vss, _ = _fet(pen, x_inv, y_n1 - INV_WN, INV_WN, False)

    # gap: rst pads just clear of the n row's li1; rstb pads one poly space above
    li_n_top = max(b.top for b in (li_vcm_n, li_tp_n, li_rstb_n, li_vss))
    y_rst = max(y_n1 + POLY_CT_N, li_n_top + LI_SP + LI_EXT) + CT // 2
    y_rstb = y_rst + PAD_POLY + POLY_SP
    # the switch's pads sit left of its gate so that their li1 clears the tp strip by LI_SP;
    # the inverter's pad sits right of its gate so that it clears the rstb strip
    px_sw = gx_sw + GATE_L + CT_GATE - LI_SP - CT // 2
    px_inv = gx_inv - CT_GATE + LI_SP + CT // 2

    # p row just above: poly licon to p diffusion, and li1 of the rstb pads
    # (LI_EXT above the licon) to the p row's li1 (LI_EXT_DIFF below its licons)
    enc_p = min(_end_enc(wn), _end_enc(INV_WP))
    y_p0 = max(y_rstb + CT // 2 + POLY_CT_P,
               y_rstb + CT // 2 + LI_EXT + LI_SP + LI_EXT_DIFF - enc_p)
    _, li_vcm_p, li_tp_p, yc_sw_p = _fet(pen, x_sw, y_p0, wn, True)
    _, li_rstb_p, li_vdd, _ = _fet(pen, x_inv, y_p0, INV_WP, False)
    low = min(li_vcm_p.bottom, li_tp_p.bottom, li_rstb_p.bottom, li_vdd.bottom)
    if low < y_rstb + CT // 2 + LI_EXT + LI_SP:
        raise AssertionError("p row li1 too close to the rstb pads")
    y_p1 = y_p0 + max(wn, INV_WP)
    y_ntap = y_p1 + TAP_DIFF
    cell_h = y_ntap + TAP_H + NW_ENC

    # gates: switch nfet up to its rst pad, switch pfet down to its rstb pad,
    # inverter gate one piece from n to p with its rst pad
    h = PAD_POLY // 2
    pen.box("poly", gx_sw, y_n1, gx_sw + GATE_L, y_rst + h)
    pen.box("poly", gx_sw, y_rstb - h, gx_sw + GATE_L, y_p0)
    pen.box("poly", gx_inv, y_n1, gx_inv + GATE_L, y_p0)
    li_pad_rst_sw = _gate_pad(pen, px_sw, y_rst)
    li_pad_rstb_sw = _gate_pad(pen, px_sw, y_rstb)
    li_pad_rst_inv = _gate_pad(pen, px_inv, y_rst)
    # one npc over all three pads (npc pieces closer than 0.27 must merge)
    pen.box("npc", px_inv - CT // 2 - NPC_ENC, y_rst - CT // 2 - NPC_ENC,
            px_sw + CT // 2 + NPC_ENC, y_rstb + CT // 2 + NPC_ENC)

    # li1: the diffusion strips, then the wires in the gap
    c = CT // 2
    for b in (li_vcm_n, li_vcm_p, li_rstb_n, li_rstb_p, li_vss, li_vdd):
        pen.box("li1", b.left, b.bottom, b.right, b.top)
    # tp: one strip from the nfet's drain to the pfet's drain
    li_tp = pen.box("li1", li_tp_n.left, li_tp_n.bottom, li_tp_n.right, li_tp_p.top)
    # rstb: the inverter's drains, one strip, and a bar to the switch pfet's pad
    pen.box("li1", li_rstb_n.left, li_rstb_n.bottom, li_rstb_n.right, li_rstb_p.top)
    pen.box("li1", li_rstb_n.left, y_rstb - c, li_pad_rstb_sw.right, y_rstb + c)
    # rst: bar from the inverter's pad to the switch nfet's pad
    pen.box("li1", li_pad_rst_inv.left, y_rst - c, li_pad_rst_sw.right, y_rst + c)

    # taps: licon row at CT_PITCH, li1 over the tap, mcon on each licon, met1 rail
    rails = {}
    for net, y0 in (("vssa", y_ptap), ("vdda", y_ntap)):
        pen.box("tap", x_inv, y0, x_end, y0 + TAP_H)
        cy = y0 + TAP_H // 2
        tli = pen.box("li1", x_inv + TAP_ENC - LI_EXT, cy - c - LI_EXT, x_end - TAP_ENC + LI_EXT, cy + c + LI_EXT)
        for cx in _contacts(x_inv + TAP_ENC - DIFF_CT_END, x_end - TAP_ENC + DIFF_CT_END):
            pen.cut("licon", cx, cy)
            pen.cut("mcon", cx, cy)
        # rail: full cell width, from the tap's inner edge to the cell's outer edge
        if net == "vssa":
            rails[net] = pen.box("met1", 0, 0, cell_w, y0 + TAP_H)
            # inverter nfet source down to the tap
            pen.box("li1", li_vss.left, tli.top - LI_EXT, li_vss.right, li_vss.top)
        else:
            rails[net] = pen.box("met1", 0, y0, cell_w, cell_h)
            pen.box("li1", li_vdd.left, li_vdd.bottom, li_vdd.right, tli.bottom + LI_EXT)

    # implants, meeting half way between rows and taps; n-well over the p row
    # and its tap. The tap implants, the n-well and the rails reach the cell's
    # edges so that copies abut side by side or mirrored about a rail (implants
    # stopping short would leave a 0.11 gap under nsdm/psdm's 0.38 spacing).
    mid_n = y_ptap + TAP_H + TAP_DIFF // 2
    mid_p = y_p1 + TAP_DIFF // 2
    pen.box("psdm", 0, 0, cell_w, mid_n)
    pen.box("nsdm", 0, mid_n, cell_w, y_n1 + IMP_ENC)
    pen.box("psdm", 0, y_p0 - IMP_ENC, cell_w, mid_p)
    pen.box("nsdm", 0, mid_p, cell_w, cell_h)
    pen.box("nwell", 0, y_p0 - NW_ENC, cell_w, cell_h)

    # met1: vcm strip over the switch's sources (n and p), tp pad and rst pad
    vcm = pen.box("met1", li_vcm_n.left - M1_CT, yc_sw_n[0] - c - M1_CT_END,
                  li_vcm_n.right + M1_CT, yc_sw_p[-1] + c + M1_CT_END)
    y_tp = (y_rst + y_rstb) // 2                # tp's mcon halfway across the gap
    x_tp = li_tp.center().x
    pen.cut("mcon", x_tp, y_tp)
    m = M1_PAD // 2
    tp = pen.box("met1", x_tp - m, y_tp - m, x_tp + m, y_tp + m)
    pen.cut("mcon", px_inv, y_rst)              # on the inverter's gate licon
    rst = pen.box("met1", px_inv - m, y_rst - m, px_inv + m, y_rst + m)

    ports = {"tp": tp, "vcm": vcm, "rst": rst, "vdda": rails["vdda"], "vssa": rails["vssa"]}
    pins = {}
    lab = layout.layer(*LABEL["met1"])
    for net, b in ports.items():
        pins[net] = (LAYERS["met1"], b.to_dtype(layout.dbu))
        if labels:                              # unlabelled: the level above names the nets
            cell.shapes(lab).insert(db.Text(net, db.Trans(b.center().x, b.center().y)))
    return cell, pins


def tp_junction(w):
    """tp's two drains, each SD x w: (area um2, perimeter um without the gate edges,
    perimeter um with them)."""
    sd, wd = SD / 1000.0, float(w)
    return 2 * sd * wd, 2 * (wd + 2 * sd), 2 * (2 * wd + 2 * sd)


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: topsw.py OUTDIR\n")
        return 2
    out = argv[1]
    os.makedirs(out, exist_ok=True)
    for name, w in (("topsw", 0.42), ("topsw_w3", 3.0)):   # Y's reset; X's and its replica
        layout = db.Layout()
        layout.dbu = 0.001
        cell, pins = draw_topsw(layout, name, w)
        path = os.path.join(out, name + ".gds")
        layout.write(path)
        bb = cell.dbbox()
        a, p, pg = tp_junction(w)
        print("%s: w = %g um, cell %.3f x %.3f um (%.2f um2), tp drains (by construction) %.4f um2, perimeter %.3f um (%.3f with the gate edges) -> %s"
              % (name, w, bb.width(), bb.height(), bb.width() * bb.height(), a, p, pg, path))
        for net in ("tp", "vcm", "rst", "vdda", "vssa"):
            (l, d), box = pins[net]
            print("  %-4s met1 %d/%d %s" % (net, l, d, box))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
