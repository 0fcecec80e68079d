#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py
# PNG plot of a drawn cell's metal layers
# ==============================================================================
"""Writes a PNG of a drawn cell: the plot of the layout in the datasheet and design notes."""
import sys

import klayout.db as db
import klayout.lay as lay

# met1, met2, met3, capm, met4 of sky130, each a colour, met4 on top
STYLE = [((68, 20), 0x3050ff, "met1"), ((69, 20), 0xb040ff, "met2"), ((70, 20), 0x20a040, "met3"),
         ((89, 44), 0xe0c020, "capm"), ((71, 20), 0xe03030, "met4")]


def main(argv):
    if len(argv) < 3:
        print("usage: plot_layout.py IN.gds OUT.png [WIDTH_PX]", file=sys.stderr)
        return 2
    width = int(argv[3]) if len(argv) > 3 else 1000
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(argv[1], True)
    cv = view.cellview(idx)
    ly, top = cv.layout(), cv.cell
    note = ly.layer(200, 0)                  # a caption that names what made the plot
    box = top.dbbox()
    top.shapes(note).insert(db.DText(f"{top.name}: drawn by layout/{top.name}.py, plotted by tools/plot_layout.py",
                                     db.DTrans(db.DVector(box.left, box.top + 2.0))))
    view.max_hier()
    view.clear_layers()
    for (layer, dt), colour, name in STYLE:
        lp = lay.LayerProperties()
        lp.source = f"{layer}/{dt}@{idx + 1}"
        lp.fill_color = colour
        lp.frame_color = colour
        lp.dither_pattern = 2 if name != "met4" else 5
        lp.name = name
        view.insert_layer(view.end_layers(), lp)
    lp = lay.LayerProperties()
    lp.source = f"200/0@{idx + 1}"
    lp.frame_color = 0x000000
    lp.name = "caption"
    view.insert_layer(view.end_layers(), lp)
    view.set_config("default-text-size", "3")
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = int(width * bbox.height() / bbox.width())
    view.save_image(argv[2], width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
