import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import TEXT, Pen, um  # noqa: E402

SIZE = 64.0             # MIM square, as in spice/decap.sp
TAP_Y = -2.6            # substrate tap below the bottom plate
RESISTOR_W = 2.0        # rsil, as in spice/decap.sp
RESISTOR_L = 7.0
RESISTOR_X = 66.0       # clear of the bottom plate's Metal5
RESISTOR_Y = SIZE / 2 - RESISTOR_L / 2


def draw_decap(layout, cell):
    pen = Pen(layout, cell, 0.0, 0.0)

    # CAPACITOR
    pen.pcell("cmim", 0.0, 0.0, w=um(SIZE), l=um(SIZE))

    # SUBSTRATE TAP TO THE BOTTOM PLATE
    pen.pcell("ptap1", 0.0, TAP_Y, w=um(SIZE), l=um(0.8))
    bottom = pen.box("Metal5", -0.6, TAP_Y - 0.2, SIZE + 0.6, -0.6)
    for step in range(16):
        pen.stack(2.0 + 4.0 * step, TAP_Y + 0.4, "Metal1", "Metal5")

    # SERIES RESISTOR
    pen.pcell("rsil", RESISTOR_X, RESISTOR_Y, w=um(RESISTOR_W), l=um(RESISTOR_L))
    middle_x = RESISTOR_X + RESISTOR_W / 2
    lower_y = RESISTOR_Y - 0.2
    upper_y = RESISTOR_Y + RESISTOR_L + 0.2
    pen.stack(middle_x, lower_y, "Metal1", "TopMetal1", columns=2)
    pen.stack(middle_x, upper_y, "Metal1", "TopMetal1", columns=2)

    # TOP PLATE TO THE LOWER END, TOP PIN AT THE UPPER END
    middle = pen.box("TopMetal1", SIZE - 1.0, lower_y - 0.82, middle_x + 1.26, lower_y + 0.82)
    top = pen.box("TopMetal1", middle_x - 1.26, upper_y - 0.82, middle_x + 1.26, upper_y + 0.82)

    # LABELS
    for name, layer, shape in (("top", "TopMetal1", top), ("mid", "TopMetal1", middle),
                               ("bot", "Metal5", bottom)):
        cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(shape.center())))


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("decap")
    draw_decap(layout, top)
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/decap.gds")
