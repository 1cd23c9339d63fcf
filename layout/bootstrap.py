import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import TEXT, Pen, gate_contact, mos, um  # noqa: E402

PITCH = 0.55            # Metal2 tracks in a channel
GRID = 1.3              # gate columns along a row
FIRST_GATE = 1.6
BOOSTED_GATE = 13.705
WIDTH = 24.2            # the boost capacitor's bottom plate

# DEVICES
# name, gate column, width, length, left net, gate net, right net
NMOS = [
    ("xs1n", 0, 0.5, 0.13, "vss", "samp1", "s1b"),
    ("xs2n", 1, 0.5, 0.13, "vss", "samp2", "s2b"),
    ("xvgd", 2, 0.5, 0.13, "vss", "s1b", "vgm"),  # release
    ("xvgc", 3, 3.0, 0.13, "vgm", "vdd", "vg"),  # release
    ("xgbd", 4, 0.3, 0.5, "vss", "s2b", "gbm"),  # gb pull-down
    ("xgbc", 5, 0.3, 0.13, "gbm", "vdd", "gb"),  # gb pull-down
    ("xin", 6, 2.0, 0.13, "vin", "gb", "bn"),
    ("xzdn", 7, 0.5, 0.13, "z", "samp2", "bn"),
    ("xon", 8, 1.0, 0.13, "x", "samp1", "bn"),
    ("xbot", 9, 2.0, 0.13, "bn", "s2b", "vss"),
]
PMOS = [
    ("xs1p", 0, 1.0, 0.13, "vdd", "samp1", "s1b"),
    ("xs2p", 1, 1.0, 0.13, "vdd", "samp2", "s2b"),
    ("xvgh", 2, 0.3, 0.13, "vdd", "s1b", "vgm"),
    ("xgbh", 3, 0.3, 0.13, "vdd", "s2b", "gbm"),
    ("xrel", 4, 0.5, 0.13, "vdd", "samp1", "x"),
    ("xzup", 5, 0.5, 0.13, "vdd", "vg", "z"),
]
# bulk bp, in their own well
BOOSTED = [
    ("xcharge", 0, 2.0, 0.13, "vdd", "vg", "bp"),
    ("xtop", 1, 2.0, 0.13, "bp", "x", "vg"),
    ("xgb", 2, 1.0, 0.13, "vg", "z", "gb"),
    ("xoff", 3, 0.3, 0.5, "bp", "vg", "x"),
]
BP_TAP = 12.59

# Metal3 risers between channels, and Metal4 pins at the bottom edge
RISERS = {"s1b": 2.0, "s2b": 3.4, "vgm": 4.8, "gbm": 6.6, "gb": 7.4, "vdd": 9.0,
          "z": 9.9, "x": 10.6, "vg": 11.4}
PINS = {"samp1": ("mid", 0.7), "samp2": ("mid", 1.3), "vin": ("low", 8.9), "vg": ("low", 11.4)}
BN_RISER = 12.0
MID_PLAN = [["samp1"], ["samp2"], ["s1b", "vg"], ["s2b"], ["z"], ["gb", "x"], ["vdd"]]
CZ_STACK = 21.6


def nmos_gate(column):
    return FIRST_GATE + GRID * column


def pmos_gate(column):
    return FIRST_GATE + GRID * (column + 0.5)


def boosted_gate(column):
    return BOOSTED_GATE + GRID * column


def sides(gate_x, length):
    return gate_x - 0.19 - length / 2, gate_x + 0.19 + length / 2


def place(pen, kind, gate_x, y, width, length, gate_side):
    mos(pen, kind, gate_x - 0.34 - length / 2, y, width, length, 1)
    edge = y if gate_side < 0 else y + width
    half = max(length, 0.3) / 2
    return gate_contact(pen, gate_x - half, gate_x + half, gate_x, edge, gate_side)


class Channel:
    """Metal2 tracks packed left to right, so that nets with disjoint spans share a level."""

    def __init__(self, pen):
        self.pen = pen
        self.taps = {}
        self.level = {}

    def add(self, net, x):
        self.taps.setdefault(net, []).append(x)

    def pack(self, base, plan=()):
        """Levels from the bottom: the plan's nets first, one list a level, then the rest."""
        ends = []
        for index, nets in enumerate(plan):
            ends.append(max(max(self.taps[net]) for net in nets))
            for net in nets:
                self.level[net] = base + index * PITCH
        for net in sorted(self.taps, key=lambda name: min(self.taps[name])):
            if net in self.level:
                continue
            for index, end in enumerate(ends):
                if end + 0.9 < min(self.taps[net]):
                    break
            else:
                index = len(ends)
                ends.append(None)
            ends[index] = max(self.taps[net])
            self.level[net] = base + index * PITCH
        return base + (len(ends) - 1) * PITCH

    def draw(self):
        for net, positions in self.taps.items():
            x1, x2 = min(positions) - 0.145, max(positions) + 0.145
            if x2 - x1 < 0.6:
                x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
            y = self.level[net]
            self.pen.box("Metal2", x1, y - 0.15, x2, y + 0.15)


def ring(pen, x1, y1, x2, y2, well):
    """Guard ring on a centre line: p+ in the substrate, or n+ in an N-well of its own."""
    for ax1, ay1, ax2, ay2 in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        pen.box("Activ", ax1 - 0.19, ay1 - 0.19, ax2 + 0.19, ay2 + 0.19)
        pen.box("Metal1", ax1 - 0.13, ay1 - 0.13, ax2 + 0.13, ay2 + 0.13)
        if well:
            pen.box("NWell", ax1 - 0.43, ay1 - 0.43, ax2 + 0.43, ay2 + 0.43)
        else:
            pen.box("pSD", ax1 - 0.22, ay1 - 0.22, ax2 + 0.22, ay2 + 0.22)
        length = max(ax2 - ax1, ay2 - ay1)
        count = int((length - 0.5) / 0.4)
        for step in range(count + 1):
            offset = (length - count * 0.4) / 2 + step * 0.4
            x = ax1 + offset if ax2 > ax1 else ax1
            y = ay1 + offset if ay2 > ay1 else ay1
            pen.square("Cont", x, y, 0.16)


def draw_bootstrap(layout, cell):
    pen = Pen(layout, cell, 0.0, 0.0)
    low, mid, high = Channel(pen), Channel(pen), Channel(pen)

    # TRACK PLAN
    for name, column, width, length, left, gate, right in NMOS:
        for net, x in zip((left, right), sides(nmos_gate(column), length)):
            if net != "vss":
                low.add(net, x)
        mid.add(gate, nmos_gate(column))
    for name, column, width, length, left, gate, right in PMOS:
        for net, x in zip((left, right), sides(pmos_gate(column), length)):
            if net != "vdd":
                high.add(net, x)
        mid.add(gate, pmos_gate(column))
    for name, column, width, length, left, gate, right in BOOSTED:
        for net, x in zip((left, right), sides(boosted_gate(column), length)):
            if net != "vdd":
                high.add(net, x)
        mid.add(gate, boosted_gate(column))
    high.add("bp", BP_TAP)
    reach = {}
    for net, x in RISERS.items():
        reach[net] = [channel for channel in (low, mid, high) if net in channel.taps]
        for channel in reach[net]:
            channel.add(net, x)
    for net, (channel, x) in PINS.items():
        {"low": low, "mid": mid}[channel].add(net, x)
    low.add("bn", BN_RISER)
    mid.add("z", CZ_STACK)

    # ROWS
    low_top = low.pack(1.7)
    nmos_top = low_top + 0.5 + max(device[2] for device in NMOS)
    # z floats on release while vg and gb fall, so its track runs between s2b and x, which rise
    mid_top = mid.pack(nmos_top + 0.85, MID_PLAN)
    pmos_bottom = mid_top + 3.1
    high_top = high.pack(pmos_bottom + 5.05)
    rail = (high_top + 0.45, high_top + 1.45)
    plate = rail[1] + 0.6
    for channel in (low, mid, high):
        channel.draw()

    # SUBSTRATE TIE AND SUPPLY RAILS
    pen.pcell("ptap1", 0.3, 0.2, w=um(WIDTH - 0.6), l=um(0.8))
    pen.box("Metal3", 0, 0, WIDTH, 1.2)
    for step in range(11):
        pen.stack(2.0 + 2.0 * step, 0.6, "Metal1", "Metal3")
    pen.box("Metal1", 0.3, rail[0], WIDTH - 0.3, rail[0] + 0.5)
    pen.box("Metal3", 0, rail[0], WIDTH, rail[1])
    for step in range(12):
        pen.stack(1.0 + 2.0 * step, rail[0] + 0.25, "Metal1", "Metal3")

    # NMOS ROW
    for name, column, width, length, left, gate, right in NMOS:
        gate_x = nmos_gate(column)
        bottom = nmos_top - width
        contact_y = place(pen, "nmos", gate_x, bottom, width, length, 1)
        pen.box("Metal1", gate_x - 0.08, contact_y, gate_x + 0.08, mid.level[gate])
        pen.stack(gate_x, mid.level[gate], "Metal1", "Metal2")
        for net, x in zip((left, right), sides(gate_x, length)):
            end = 0.6 if net == "vss" else low.level[net]
            pen.box("Metal1", x - 0.08, end, x + 0.08, bottom)
            if net != "vss":
                pen.stack(x, end, "Metal1", "Metal2")

    # PMOS ROW, VDD WELL
    for name, column, width, length, left, gate, right in PMOS:
        gate_x = pmos_gate(column)
        contact_y = place(pen, "pmos", gate_x, pmos_bottom, width, length, -1)
        pen.box("Metal1", gate_x - 0.08, mid.level[gate], gate_x + 0.08, contact_y)
        pen.stack(gate_x, mid.level[gate], "Metal1", "Metal2")
        for net, x in zip((left, right), sides(gate_x, length)):
            end = rail[0] + 0.25 if net == "vdd" else high.level[net]
            pen.box("Metal1", x - 0.08, pmos_bottom + width, x + 0.08, end)
            if net != "vdd":
                pen.stack(x, end, "Metal1", "Metal2")
    first, last = pmos_gate(0) - 0.405, pmos_gate(len(PMOS) - 1) + 0.405
    pen.box("pSD", first - 0.18, pmos_bottom - 0.3, last + 0.18, pmos_bottom + 1.3)
    pen.box("NWell", first - 0.31, pmos_bottom - 0.31, 9.8, pmos_bottom + 1.31)

    # BOOSTED PMOS
    # Every terminal leaves the guard rings on Metal3. Source and drain stacks alternate
    # between two heights, so that the Metal2 pads of neighbouring columns keep apart.
    stack_low, stack_high = pmos_bottom + 2.45, pmos_bottom + 3.05
    gate_stack = pmos_bottom - 0.95
    for name, column, width, length, left, gate, right in BOOSTED:
        gate_x = boosted_gate(column)
        contact_y = place(pen, "pmos", gate_x, pmos_bottom, width, length, -1)
        pen.box("Metal1", gate_x - 0.08, gate_stack, gate_x + 0.08, contact_y)
        pen.stack(gate_x, gate_stack, "Metal1", "Metal3")
        pen.box("Metal3", gate_x - 0.12, mid.level[gate], gate_x + 0.12, gate_stack)
        pen.stack(gate_x, mid.level[gate], "Metal2", "Metal3")
        for net, x, y in zip((left, right), sides(gate_x, length), (stack_low, stack_high)):
            pen.box("Metal1", x - 0.08, pmos_bottom + width, x + 0.08, y)
            pen.stack(x, y, "Metal1", "Metal3")
            end = rail[1] if net == "vdd" else high.level[net]
            pen.box("Metal3", x - 0.12, y, x + 0.12, end)
            if net != "vdd":
                pen.stack(x, end, "Metal2", "Metal3")
    first, last = boosted_gate(0) - 0.405, boosted_gate(len(BOOSTED) - 1) + 0.59
    pen.box("pSD", first - 0.18, pmos_bottom - 0.3, last + 0.18, pmos_bottom + 2.3)
    well = (BP_TAP - 0.43, pmos_bottom - 0.31, last + 0.31, pmos_bottom + 2.31)
    pen.box("NWell", *well)

    # well tie to bp, and bp up to the capacitor's top plate
    pen.box("Activ", BP_TAP - 0.19, pmos_bottom, BP_TAP + 0.19, pmos_bottom + 2.0)
    pen.box("Metal1", BP_TAP - 0.13, pmos_bottom, BP_TAP + 0.13, stack_low)
    for step in range(5):
        pen.square("Cont", BP_TAP, pmos_bottom + 0.2 + 0.4 * step, 0.16)
    pen.stack(BP_TAP, stack_low, "Metal1", "Metal3")
    pen.box("Metal3", BP_TAP - 0.12, stack_low, BP_TAP + 0.12, high.level["bp"])
    pen.stack(BP_TAP, high.level["bp"], "Metal2", "TopMetal1")
    pen.box("TopMetal1", BP_TAP - 0.82, high.level["bp"] - 0.82, BP_TAP + 0.82, plate + 2.0)

    # GUARD RINGS
    # p+ to vss close around the boosted well, then n+ to vdd 1.8 um from it (NW.b1)
    inner = (well[0] - 0.55, pmos_bottom - 1.5, well[2] + 0.55, stack_high + 0.51)
    outer = (well[0] - 2.23, well[1] - 2.23, well[2] + 2.23, well[3] + 2.23)
    ring(pen, *inner, well=False)
    ring(pen, *outer, well=True)
    pen.stack(inner[2], inner[1], "Metal1", "Metal3")
    pen.box("Metal3", inner[2] - 0.12, 0.6, inner[2] + 0.12, inner[1])
    for x in (outer[0], outer[2]):
        pen.box("Metal1", x - 0.13, outer[3], x + 0.13, rail[0] + 0.25)

    # RISERS
    for net, x in RISERS.items():
        levels = [channel.level[net] for channel in reach[net]]
        top = rail[1] if net == "vdd" else max(levels)
        pen.box("Metal3", x - 0.12, min(levels), x + 0.12, top)
        for y in levels:
            pen.stack(x, y, "Metal2", "Metal3")

    # PINS
    pins = {}
    for net, (channel, x) in PINS.items():
        y = {"low": low, "mid": mid}[channel].level[net]
        pen.stack(x, y, "Metal2", "Metal4")
        pen.box("Metal4", x - 0.15, 0, x + 0.15, y)
        pins[net] = ("Metal4", pen.dbox(x - 0.15, 0, x + 0.15, 1.0))
    pins["vss"] = ("Metal3", pen.dbox(0, 0, WIDTH, 1.2))
    pins["vdd"] = ("Metal3", pen.dbox(0, rail[0], WIDTH, rail[1]))

    # Z CAPACITOR
    # z holds its charge on 14 fF to vss while it floats after samp2 falls
    cz = (CZ_STACK - 1.5, 1.8)
    pen.pcell("cmim", cz[0], cz[1], w=um(3.0), l=um(3.0))
    pen.stack(CZ_STACK, 0.6, "Metal3", "Metal5")
    pen.box("Metal5", CZ_STACK - 0.4, 0.6, CZ_STACK + 0.4, cz[1])
    y = mid.level["z"]
    pen.stack(CZ_STACK, y, "Metal2", "TopMetal1")
    pen.box("TopMetal1", CZ_STACK - 0.82, cz[1] + 1.5, CZ_STACK + 0.82, y + 0.82)

    # BOOST CAPACITOR
    # bn reaches the bottom plate on Metal4 and bp the top plate on TopMetal1
    pen.pcell("cmim", 0.6, plate + 0.6, w=um(23.0), l=um(23.0))
    pen.box("Metal4", BN_RISER - 0.15, low.level["bn"], BN_RISER + 0.15, rail[1] + 0.4)
    pen.stack(BN_RISER, low.level["bn"], "Metal2", "Metal4")
    pen.box("Metal5", BN_RISER - 0.4, rail[1] + 0.1, BN_RISER + 0.4, plate + 0.1)
    pen.stack(BN_RISER, rail[1] + 0.4, "Metal4", "Metal5")

    # LABELS
    labels = dict(pins)
    for net in ("s1b", "s2b", "bp", "bn", "x", "gb", "z", "gbm", "vgm"):
        channel = next(channel for channel in (low, high, mid) if net in channel.level)
        x = sum(channel.taps[net]) / len(channel.taps[net])
        y = channel.level[net]
        labels[net] = ("Metal2", pen.dbox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    for name, (layer, shape) in labels.items():
        cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(shape.center())))
    return {"low": low, "mid": mid, "high": high}


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("bootstrap")
    channels = draw_bootstrap(layout, top)
    if os.environ.get("BOOTSTRAP_TRACKS"):
        for name, channel in channels.items():
            for net in sorted(channel.level, key=channel.level.get):
                print(name, net, round(channel.level[net], 3), min(channel.taps[net]), max(channel.taps[net]))
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/bootstrap.gds")
