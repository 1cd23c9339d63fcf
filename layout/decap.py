import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import TEXT, Pen, um  # noqa: E402

SIZE = 64.0             # MIM square, as in spice/decap.sp
TAP_Y = -2.6            # substrate tap below the bottom plate


def draw_decap(layout, cell):
    pen = Pen(layout, cell, 0.0, 0.0)

    # CAPACITOR
    pen.pcell("cmim", 0.0, 0.0, w=um(SIZE), l=um(SIZE))

    # SUBSTRATE TAP TO THE BOTTOM PLATE
    pen.pcell("ptap1", 0.0, TAP_Y, w=um(SIZE), l=um(0.8))
    bottom = pen.box("Metal5", -0.6, TAP_Y - 0.2, SIZE + 0.6, -0.6)
    for step in range(16):
        pen.stack(2.0 + 4.0 * step, TAP_Y + 0.4, "Metal1", "Metal5")

    # LABELS
    top = pen.dbox(SIZE / 2 - 1.0, SIZE / 2 - 1.0, SIZE / 2 + 1.0, SIZE / 2 + 1.0)
    for name, layer, shape in (("top", "TopMetal1", top), ("bot", "Metal5", bottom)):
        cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(shape.center())))


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("decap")
    draw_decap(layout, top)
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/decap.gds")
