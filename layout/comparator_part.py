import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
CUT_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
PAD_BELOW = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.62}
PAD_ABOVE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 1.64}

WIDTH = 100.0
HEIGHT = 63.7


# PRIMITIVES

def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return "%gu" % round(value, 4)


class Pen:
    def __init__(self, layout, cell, x, y):
        self.layout = layout
        self.cell = cell
        self.x = x
        self.y = y

    def dbox(self, x1, y1, x2, y2):
        return pya.DBox(snap(self.x + min(x1, x2)), snap(self.y + min(y1, y2)),
                        snap(self.x + max(x1, x2)), snap(self.y + max(y1, y2)))

    def box(self, layer, x1, y1, x2, y2):
        shape = self.dbox(x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        return shape

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, bottom, top, columns=1, rows=1):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            cut = CUTS[level]
            size = CUT_SIZE[cut]
            pitch = size + (0.42 if cut == "TopVia1" else 0.22)
            for column in range(columns):
                for row in range(rows):
                    cut_x = x + (column - (columns - 1) / 2) * pitch
                    cut_y = y + (row - (rows - 1) / 2) * pitch
                    self.square(cut, cut_x, cut_y, size)
            span_x, span_y = (columns - 1) * pitch, (rows - 1) * pitch
            for metal, pad in ((METALS[level], PAD_BELOW[cut]), (METALS[level + 1], PAD_ABOVE[cut])):
                index = METALS.index(metal)
                if low < index < high:
                    pad = max(pad, 0.4)
                self.box(metal, x - span_x / 2 - pad / 2, y - span_y / 2 - pad / 2,
                         x + span_x / 2 + pad / 2, y + span_y / 2 + pad / 2)

    def pcell(self, name, x, y, **params):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError("PCell %s not found (KLAYOUT_PATH and technology sg13g2 needed)" % name)
        self.cell.insert(pya.DCellInstArray(device.cell_index(),
                                            pya.DTrans(pya.DVector(snap(self.x + x), snap(self.y + y)))))
        return device


def mos(pen, kind, x, y, finger, length, fingers):
    pitch = length + 0.38
    pen.pcell(kind, x, y, w=um(finger * fingers), l=um(length), ng=fingers)
    contacts = [x + 0.15 + pitch * k for k in range(fingers + 1)]
    gates = [x + 0.34 + length / 2 + pitch * i for i in range(fingers)]
    return contacts, gates


def gate_contact(pen, x1, x2, column_x, edge, side):
    pen.box("GatPoly", x1, edge + side * 0.14, x2, edge + side * 0.54)
    contact_y = edge + side * 0.34
    pen.box("Cont", column_x - 0.08, contact_y - 0.08, column_x + 0.08, contact_y + 0.08)
    pen.box("Metal1", column_x - 0.08, contact_y - 0.13, column_x + 0.08, contact_y + 0.13)
    return contact_y


def strap(pen, x, y1, y2):
    pen.box("Metal1", x - 0.08, y1, x + 0.08, y2)


def drop(pen, x, y_from, y_to):
    strap(pen, x, y_from, y_to)
    pen.stack(x, y_to, "Metal1", "Metal2")


class Tracks:
    """Metal2 tracks at hand-placed heights, each drawn over the span of its taps."""

    def __init__(self, pen):
        self.pen = pen
        self.taps = {}

    def add(self, net, y, x, width=0.3):
        self.taps.setdefault((net, y, width), []).append(x)

    def draw(self):
        for (net, y, width), positions in self.taps.items():
            x1, x2 = min(positions) - 0.145, max(positions) + 0.145
            if x2 - x1 < 0.6:
                middle = (x1 + x2) / 2
                x1, x2 = middle - 0.3, middle + 0.3
            self.pen.box("Metal2", x1, y - width / 2, x2, y + width / 2)


def spine(pen, tracks, net, x, levels, top=None, bottom=None):
    low = min(levels) if bottom is None else bottom
    high = max(levels) if top is None else top
    pen.box("Metal3", x - 0.15, low - 0.2, x + 0.15, high + 0.2)
    for y in levels:
        pen.stack(x, y, "Metal2", "Metal3")
        tracks.add(net, y, x)
    return pen.dbox(x - 0.15, low - 0.2, x + 0.15, high + 0.2)


def strip(pen, tracks, kind, x, y, finger, contacts, gates, contact_side, contact_ys, gate_ys, taps):
    """A row of 0.13 um fingers with its contacts wired to one side and its gates to the other."""
    columns, poly = mos(pen, kind, x, y, finger, 0.13, len(gates))
    contact_edge = y + finger if contact_side > 0 else y
    gate_edge = y if contact_side > 0 else y + finger
    for column_x, net in zip(columns, contacts):
        if net is None:
            continue
        if net in taps:
            strap(pen, column_x, contact_edge, taps[net])
        else:
            drop(pen, column_x, contact_edge, contact_ys[net])
            tracks.add(net, contact_ys[net], column_x)
    for gate_x, net in zip(poly, gates):
        contact_y = gate_contact(pen, gate_x - 0.15, gate_x + 0.15, gate_x, gate_edge, -contact_side)
        drop(pen, gate_x, contact_y, gate_ys[net])
        tracks.add(net, gate_ys[net], gate_x)


class CrossedBuses:
    """Two Metal2 buses that change places at the centre, so that each runs half its length
    on either side. The p bus crosses on a Metal3 link, which its taps near the centre land
    on, and the n bus jogs on Metal2."""

    def __init__(self, pen, p, n, p_left, n_left, middle, left, jog, right):
        self.pen = pen
        self.p, self.n = p, n
        self.p_left, self.n_left, self.middle = p_left, n_left, middle
        self.left, self.jog, self.right = left, jog, right
        self.taps = {(p, "left"): [left], (p, "right"): [right], (n, "left"): [jog], (n, "right"): [jog]}

    def level(self, net, side):
        return self.p_left if (net == self.p) == (side == "left") else self.n_left

    def add(self, net, x):
        side = "left" if x < (self.left if net == self.p else self.jog) else "right"
        self.taps[(net, side)].append(x)
        return self.level(net, side)

    def land(self, net, x):
        if net == self.p and self.left - 0.01 <= x <= self.right + 0.01:
            # a flat Metal2 landing keeps its area clear of both buses
            self.pen.stack(x, self.middle, "Metal1", "Metal2")
            self.pen.stack(x, self.middle, "Metal2", "Metal3")
            self.pen.box("Metal2", x - 0.25, self.middle - 0.145, x + 0.25, self.middle + 0.145)
            return self.middle
        if net == self.n and abs(x - self.jog) < 0.01:
            self.pen.stack(x, self.middle, "Metal1", "Metal2")
            return self.middle
        y = self.add(net, x)
        self.pen.stack(x, y, "Metal1", "Metal2")
        return y

    def draw(self):
        pen = self.pen
        boxes = {}
        for (net, side), positions in self.taps.items():
            y = self.level(net, side)
            boxes[(net, side)] = pen.box("Metal2", min(positions) - 0.2, y - 0.2,
                                         max(positions) + 0.2, y + 0.2)
        low, high = sorted((self.p_left, self.n_left))
        pen.box("Metal2", self.jog - 0.15, low - 0.2, self.jog + 0.15, high + 0.2)
        p_right = self.n_left
        pen.stack(self.left, self.p_left, "Metal2", "Metal3")
        pen.stack(self.right, p_right, "Metal2", "Metal3")
        for link_x, leg_y in ((self.left, self.p_left), (self.right, p_right)):
            pen.box("Metal3", link_x - 0.15, min(leg_y, self.middle) - 0.15,
                    link_x + 0.15, max(leg_y, self.middle) + 0.15)
        pen.box("Metal3", self.left - 0.15, self.middle - 0.15, self.right + 0.15, self.middle + 0.15)
        return boxes


def pair_row(pen, tracks, drains, gates, center, y, fingers, side, source_y, drain_end):
    """Two-finger units in ABBA order on one diffusion, with a dummy device at each end."""
    count = 2 * fingers
    length = 0.88 * count + 0.3
    x0 = center - length / 2
    columns, poly = mos(pen, "nmos", x0, y, 3.0, 0.5, count)
    gate_edge = y if side < 0 else y + 3.0
    drain_edge = y + 3.0 if side < 0 else y

    for unit in range(fingers):
        half = "ABBA"[unit % 4]
        drain = columns[2 * unit + 1]
        contact_y = gate_contact(pen, poly[2 * unit] - 0.25, poly[2 * unit + 1] + 0.25, drain,
                                 gate_edge, side)
        strap(pen, drain, contact_y, gates.land(gates.p if half == "A" else gates.n, drain))
        strap(pen, drain, drain_edge + 0.1 * side, drain_end)
        drains.land("dp" if half == "A" else "dn", drain)
    for column_x in columns[::2]:
        drop(pen, column_x, gate_edge, source_y[1])
        tracks.add(source_y[0], source_y[1], column_x, 0.4)

    # DUMMIES
    ends = []
    for dummy_x in (x0 - 2.66, x0 + length + 0.6):
        dummy_columns, dummy_poly = mos(pen, "nmos", dummy_x, y, 3.0, 0.5, 2)
        gate_contact(pen, dummy_poly[0] - 0.25, dummy_poly[1] + 0.25, dummy_columns[1], gate_edge, side)
        bar = gate_edge + side * 0.9
        for column_x in dummy_columns:
            strap(pen, column_x, gate_edge - side * 0.1, bar)
        pen.box("Metal1", dummy_columns[0] - 0.08, bar - 0.15, dummy_columns[2] + 0.08, bar + 0.15)
        ends.append((dummy_columns[0] if dummy_x < x0 else dummy_columns[2], bar))
    return ends


def draw_comparator(layout, cell, x, y):
    pair2_fingers = 48    # weighted pair, fingers a side
    tail2_fingers = 4     # weighted tail, 2 um fingers a device

    pen = Pen(layout, cell, x, y)
    tracks = Tracks(pen)
    pins = {}
    center = WIDTH / 2
    clkc_x, clkcb_x, en_x = 49.38, 50.0, 51.26

    # BOTTOM SUPPLY
    pen.box("Metal3", 0, 0.5, WIDTH, 2.3)
    pen.pcell("ptap1", 3.0, 1.0, w=um(WIDTH - 6.0), l=um(0.8))
    for column in range(16):
        pen.stack(5.0 + 6.0 * column, 1.4, "Metal1", "Metal3")

    # WEIGHTED TAIL
    tail_fingers = 2 * tail2_fingers
    tail_length = 1.88 * tail_fingers + 0.3
    tail_x = center - tail_length / 2
    columns, poly = mos(pen, "nmos", tail_x, 5.2, 2.0, 1.5, tail_fingers)
    tail_ys = {"en": 4.2, "clkc": 3.5}
    for index, gate_x in enumerate(poly):
        net = "en" if index % 4 in (0, 3) else "clkc"
        contact_y = gate_contact(pen, gate_x - 0.75, gate_x + 0.75, gate_x, 5.2, -1)
        drop(pen, gate_x, contact_y, tail_ys[net])
        tracks.add(net, tail_ys[net], gate_x)
    middles = columns[1::2]
    for index, column_x in enumerate(columns):
        # the s2 columns of the tail miss the pair's source columns, so they join through Metal3
        if index % 4 == 0:
            drop(pen, column_x, 7.2, 7.6)
            tracks.add("s2_tail", 7.6, column_x)
            pen.stack(column_x, 7.6, "Metal2", "Metal3")
            pen.box("Metal3", column_x - 0.15, 7.4, column_x + 0.15, 8.5)
            pen.stack(column_x, 8.3, "Metal2", "Metal3")
        elif index % 2 == 1 and len(middles) > 1:
            drop(pen, column_x, 5.2, 2.8)
            tracks.add("t2", 2.8, column_x)
        elif index % 4 == 2:
            strap(pen, column_x, 5.2, 1.4)

    # PAIRS
    drains = CrossedBuses(pen, "dp", "dn", 14.7, 15.9, 15.3, 48.68, 49.56, 50.44)
    weighted = CrossedBuses(pen, "intp", "intn", 10.2, 9.0, 9.6, 48.68, 49.56, 50.44)
    main = CrossedBuses(pen, "inp", "inn", 20.5, 21.7, 21.1, 49.56, 50.44, 51.32)
    w_ends = pair_row(pen, tracks, drains, weighted, center - 0.44, 11.0, pair2_fingers, -1,
                      ("s2", 8.3), 16.045)
    for end_x, bar in w_ends:
        strap(pen, end_x, bar, 1.4)
    m_ends = pair_row(pen, tracks, drains, main, center + 0.44, 16.5, 12, 1, ("s1", 22.5), 14.555)
    for end_x, bar in m_ends:
        drop(pen, end_x, bar, 23.3)
        tracks.add("vss", 23.3, end_x, 0.4)

    # MAIN TAIL
    # its s1 column sits on a source column of the main pair, so the two straps merge
    columns, poly = mos(pen, "nmos", 48.29, 23.9, 2.0, 1.5, 2)
    drop(pen, columns[0], 23.9, 23.3)
    tracks.add("vss", 23.3, columns[0], 0.4)
    drop(pen, columns[2], 23.9, 22.5)
    for gate_x in poly:
        contact_y = gate_contact(pen, gate_x - 0.75, gate_x + 0.75, gate_x, 25.9, 1)
        strap(pen, gate_x, contact_y, 26.8)
        pen.stack(gate_x, 26.8, "Metal1", "Metal4")
    for link_x in (36.8, 63.2):
        tracks.add("vss", 23.3, link_x, 0.4)
        pen.stack(link_x, 23.3, "Metal2", "Metal3")
        pen.box("Metal3", link_x - 0.15, 23.1, link_x + 0.15, 29.5)
        pen.stack(link_x, 29.3, "Metal3", "Metal4")

    # TAIL GATES
    # clkc and en run on Metal4 below the latch, which leaves Metal3 to the bus crossings
    for net, tap_x, track_y in (("clkc", clkc_x, 3.5), ("en", en_x, 4.2)):
        tracks.add(net, track_y, tap_x)
        pen.stack(tap_x, track_y, "Metal2", "Metal4")
        pen.box("Metal4", tap_x - 0.15, track_y - 0.2, tap_x + 0.15, 27.0)

    # PREAMP LOAD CAPACITORS
    for cap_x, stack_x, tab in ((12.0, 31.0, 10.2), (66.0, 69.0, 88.4)):
        pen.pcell("cmim", cap_x, 17.0, w=um(22.0), l=um(22.0))
        pen.stack(stack_x, drains.add("dp" if stack_x < center else "dn", stack_x),
                  "Metal2", "TopMetal1")
        pen.box("TopMetal1", stack_x - 0.82, 13.88, stack_x + 0.82, 17.6)
        # bottom plate reaches the vss rail through a tab outside the MIM
        pen.box("Metal5", tab, 28.6, tab + 1.4, 30.0)
        for via_y in (29.05, 29.55):
            pen.square("Via4", tab + 0.5 if tab < center else tab + 0.9, via_y, 0.19)

    # INPUT PINS
    for net, pin_x, buses in (("intp", 41.0, weighted), ("inp", 47.0, main),
                              ("inn", 53.0, main), ("intn", 59.0, weighted)):
        bus_y = buses.add(net, pin_x)
        pen.stack(pin_x, bus_y, "Metal2", "Metal4")
        pen.box("Metal4", pin_x - 0.5, 0, pin_x + 0.5, bus_y + 0.2)
        pins[net] = ("Metal4", pen.dbox(pin_x - 0.5, 0, pin_x + 0.5, 2.5))

    # LATCH SUPPLIES
    pen.box("Metal4", 0, 28.6, WIDTH, 30.0)
    pen.box("Metal4", 0, 46.8, WIDTH, 48.4)
    pen.box("Metal4", 0, 59.5, WIDTH, 60.9)
    pen.pcell("ptap1", 44.0, 28.9, w=um(12.0), l=um(0.8))
    pen.pcell("ntap1", 43.5, 47.1, w=um(13.0), l=um(1.0))
    pen.pcell("ptap1", 46.0, 59.6, w=um(8.0), l=um(0.8))
    for tap_x in (44.6, 47.0, 53.0, 55.4):
        pen.stack(tap_x, 29.3, "Metal1", "Metal4")
        pen.stack(tap_x, 47.6, "Metal1", "Metal4")
    for tap_x in (46.6, 53.4):
        pen.stack(tap_x, 60.0, "Metal1", "Metal4")
    pen.box("NWell", 43.0, 40.9, 57.0, 52.6)
    for end_x in (0.8, WIDTH - 0.8):
        pen.box("Metal3", end_x - 0.5, 0.5, end_x + 0.5, 60.9)
        pen.stack(end_x, 29.3, "Metal3", "Metal4", 2, 2)
        pen.stack(end_x, 60.2, "Metal3", "Metal4", 2, 2)

    # LATCH
    ch1 = {"pp": 30.4, "pn": 30.4, "xp": 31.0, "xn": 31.0, "clkcb": 31.6}
    ch2n = {"clkcb": 35.2, "xn": 35.8, "xp": 36.4, "clkc": 37.6}
    ch2p = {"clkc": 37.6, "dp": 38.2, "dn": 38.2, "clkcb": 38.8, "xn": 39.4, "xp": 40.0}
    ch3a = {"ts": 44.1, "pp": 44.7, "pn": 44.7, "dp": 45.3, "dn": 45.3, "xp": 45.9, "xn": 45.9,
            "clkcb": 46.5}
    ch3b = {"outp": 48.8, "outn": 48.8, "en": 49.4}
    ch4p = {"outn": 52.9, "xn": 53.5, "xp": 54.1, "outp": 54.7}
    ch4n = {"outp": 54.7, "xp": 55.3, "xn": 55.9, "outn": 56.5}
    ch5 = {"en": 58.5, "outp": 59.1, "outn": 59.1}
    vss_low, vdd_mid, vss_high = {"vss": 29.3}, {"vdd": 47.6}, {"vss": 60.0}

    # reset, cross-coupled NMOS and clock inverter NMOS
    for x0, finger, contacts, gates in (
            (45.61, 1.0, ["pp", "vss", "xp"], ["clkcb", "clkcb"]),
            (47.73, 2.0, ["xp", "vss"], ["xn"]),
            (49.34, 0.5, ["vss", "clkcb", "vss"], ["clkc", "clkc"]),
            (51.46, 2.0, ["vss", "xn"], ["xp"]),
            (53.07, 1.0, ["xn", "vss", "pn"], ["clkcb", "clkcb"])):
        strip(pen, tracks, "nmos", x0, 32.3, finger, contacts, gates, -1, ch1, ch2n, vss_low)

    # precharge, input pair, tail switch, cross-coupled PMOS and clock inverter PMOS
    for x0, finger, contacts, gates in (
            (43.57, 1.0, ["clkcb", "vdd"], ["clkc"]),
            (45.18, 1.0, ["pp", "xp", "pp"], ["xn", "xn"]),
            (47.30, 2.0, ["vdd", "dp", "vdd", "ts", "pp", "ts", "pn", "ts", "vdd", "dn", "vdd"],
             ["clkc", "clkc", "clkcb", "dp", "dp", "dn", "dn", "clkcb", "clkc", "clkc"]),
            (53.50, 1.0, ["pn", "xn", "pn"], ["xp", "xp"]),
            (55.62, 1.0, ["vdd", "clkcb"], ["clkc"])):
        strip(pen, tracks, "pmos", x0, 41.5, finger, contacts, gates, 1, ch3a, ch2p, vdd_mid)

    # SR latch PMOS around the decision NOR PMOS
    for x0, finger, contacts, gates in (
            (46.71, 2.0, ["outp", None, "vdd"], ["outn", "xn"]),
            (48.83, 1.0, ["vdd", None, "en", None, "vdd"], ["xp", "xn", "xp", "xn"]),
            (51.97, 2.0, ["vdd", None, "outn"], ["xp", "outp"])):
        strip(pen, tracks, "pmos", x0, 50.0, finger, contacts, gates, -1, ch3b, ch4p, vdd_mid)

    # SR latch and decision NOR NMOS
    strip(pen, tracks, "nmos", 48.32, 57.4, 0.5,
          ["vss", "outp", "vss", "en", "vss", "outn", "vss"],
          ["xn", "outn", "xp", "xn", "outp", "xp"], 1, ch5, ch4n, vss_high)

    # clkcb tracks on the far side of xp and xn, so both latch nodes see the same clock coupling
    for positions, track_y in (((46.015, 53.985), 37.0), ((48.725, 51.275), 40.6)):
        for position in positions:
            tracks.add("clkcb", track_y, position)

    # SPINES
    inner = {}
    spine(pen, tracks, "dp", 40.5, [38.2, 45.3], bottom=37.0)
    spine(pen, tracks, "dn", 59.5, [38.2, 45.3], bottom=37.0)
    spine(pen, tracks, "pp", 41.2, [30.4, 44.7])
    spine(pen, tracks, "pn", 58.8, [30.4, 44.7])
    inner["xp"] = spine(pen, tracks, "xp", 41.9, [31.0, 36.4, 40.0, 45.9, 54.1, 55.3])
    inner["xn"] = spine(pen, tracks, "xn", 58.1, [31.0, 35.8, 39.4, 45.9, 53.5, 55.9])
    spine(pen, tracks, "outp", 42.6, [48.8, 54.7, 59.1], 62.2)
    spine(pen, tracks, "outn", 57.4, [48.8, 52.9, 56.5, 59.1], 62.2)
    spine(pen, tracks, "clkcb", clkcb_x, [31.6, 35.2, 37.0, 38.8, 40.6, 46.5])
    spine(pen, tracks, "clkc", clkc_x, [37.6, 62.1], bottom=26.8)
    inner["en"] = spine(pen, tracks, "en", en_x, [49.4, 58.5], bottom=26.8)

    # dp and dn reach the latch through the top plates
    for stack_x, tab_x1, tab_x2 in ((40.5, 33.4, 41.32), (59.5, 58.68, 66.6)):
        pen.stack(stack_x, 37.0, "Metal3", "TopMetal1")
        pen.box("TopMetal1", tab_x1, 36.18, tab_x2, 37.82)

    # OUTPUT PINS
    tracks.add("clkc", 62.1, 36.0)
    pen.stack(36.0, 62.1, "Metal2", "Metal4")
    for net, pin_x in (("clkc", 36.0), ("outp", 42.6), ("outn", 57.4)):
        if net != "clkc":
            pen.stack(pin_x, 62.2, "Metal3", "Metal4")
        pen.box("Metal4", pin_x - 0.5, 61.4, pin_x + 0.5, HEIGHT)
        pins[net] = ("Metal4", pen.dbox(pin_x - 0.5, HEIGHT - 2.3, pin_x + 0.5, HEIGHT))

    tracks.draw()
    bus_boxes = drains.draw()
    weighted.draw()
    main.draw()
    pins["vdd"] = ("Metal4", pen.dbox(0, 46.8, WIDTH, 48.4))
    pins["vss"] = ("Metal4", pen.dbox(0, 28.6, WIDTH, 30.0))
    pins["dp"] = ("Metal2", bus_boxes[("dp", "left")])
    pins["dn"] = ("Metal2", bus_boxes[("dn", "right")])
    for net, shape in inner.items():
        pins[net] = ("Metal3", shape)
    return pins


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("comparator")
    pins = draw_comparator(layout, top, 0.0, 0.0)
    for net, (layer, shape) in pins.items():
        top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(net, pya.DTrans(shape.center())))
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/comparator.gds")
    print("build/layout/comparator.gds: %.1f x %.1f um" % (WIDTH, HEIGHT))
