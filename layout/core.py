import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PLATE_METALS = METALS + ["TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
CUT_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
PAD_BELOW = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.62}
PAD_ABOVE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 1.64}

COMPARATOR_WIDTH = 100.0
COMPARATOR_HEIGHT = 63.7
MIRROR = {"dp": "dn", "pp": "pn", "xp": "xn", "outp": "outn"}
MIRROR.update({n: p for p, n in list(MIRROR.items())})


# COMPARATOR PRIMITIVES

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


def lane(levels, net, x):
    """Track height of a net in a channel given for the left half; the right half mirrors it."""
    if x > COMPARATOR_WIDTH / 2:
        net = MIRROR.get(net, net)
    return levels[net]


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
            level = lane(contact_ys, net, column_x)
            drop(pen, column_x, contact_edge, level)
            tracks.add(net, level, column_x)
    for gate_x, net in zip(poly, gates):
        contact_y = gate_contact(pen, gate_x - 0.15, gate_x + 0.15, gate_x, gate_edge, -contact_side)
        level = lane(gate_ys, net, gate_x)
        drop(pen, gate_x, contact_y, level)
        tracks.add(net, level, gate_x)


class CrossedBuses:
    """Two Metal2 buses that change places at the centre, so that each runs half its length
    on either side. The p bus crosses on a Metal3 link, which its taps near the centre land
    on, and the n bus jogs on Metal2. The n bus can be drawn wider, grown toward the p bus."""

    def __init__(self, pen, p, n, p_left, n_left, middle, left, jog, right, widen=0.0):
        self.pen = pen
        self.widen = widen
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
        # both buses reach the outermost tap of either, so that an ABBA row, which ends in A
        # units, leaves the two nets the same length of bus
        outer = {"left": min(min(self.taps[(net, "left")]) for net in (self.p, self.n)),
                 "right": max(max(self.taps[(net, "right")]) for net in (self.p, self.n))}
        for (net, side), positions in self.taps.items():
            y = self.level(net, side)
            x1 = outer["left"] if side == "left" else min(positions)
            x2 = outer["right"] if side == "right" else max(positions)
            low, high = y - 0.2, y + 0.2
            if net == self.n:
                if y < self.middle:
                    high += self.widen
                else:
                    low -= self.widen
            boxes[(net, side)] = pen.box("Metal2", x1 - 0.2, low, x2 + 0.2, high)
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
    center = COMPARATOR_WIDTH / 2
    clkc_x, clkcb_x, en_x = 49.38, 50.0, 51.26

    # BOTTOM SUPPLY
    pen.box("Metal3", 0, 0.5, COMPARATOR_WIDTH, 2.3)
    pen.pcell("ptap1", 3.0, 1.0, w=um(COMPARATOR_WIDTH - 6.0), l=um(0.8))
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
    # With equal buses the extracted dp still has about 0.1 fF more to ground than dn. The dn
    # buses are 0.045 um wider to make it up, the most the spacing to the landing pads allows.
    drains = CrossedBuses(pen, "dp", "dn", 14.7, 15.9, 15.3, 48.68, 49.56, 50.44, 0.045)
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
    for gate_x, top_metal in zip(poly, ("Metal4", "Metal3")):
        contact_y = gate_contact(pen, gate_x - 0.75, gate_x + 0.75, gate_x, 25.9, 1)
        strap(pen, gate_x, contact_y, 26.8)
        pen.stack(gate_x, 26.8, "Metal1", top_metal)
    for link_x in (36.8, 63.2):
        tracks.add("vss", 23.3, link_x, 0.4)
        pen.stack(link_x, 23.3, "Metal2", "Metal3")
        pen.box("Metal3", link_x - 0.15, 23.1, link_x + 0.15, 29.5)
        pen.stack(link_x, 29.3, "Metal3", "Metal4")

    # TAIL GATES
    # clkc and en rise on Metal4 in mirrored pairs clear of the bus crossings, so that dp and dn
    # see the same clock and enable coupling. The en jog runs on Metal3 under the clkc jog.
    for net, riser_x, tap_x, track_y, jog_y, jog_metal in (
            ("clkc", 44.0, clkc_x, 3.5, 24.6, "Metal4"), ("en", 48.05, en_x, 4.2, 24.0, "Metal3")):
        risers = (riser_x, COMPARATOR_WIDTH - riser_x)
        for position in risers:
            tracks.add(net, track_y, position)
            pen.stack(position, track_y, "Metal2", "Metal4")
            pen.box("Metal4", position - 0.15, track_y - 0.2, position + 0.15, jog_y + 0.15)
            if jog_metal != "Metal4":
                pen.stack(position, jog_y, jog_metal, "Metal4")
        pen.box(jog_metal, risers[0] - 0.15, jog_y - 0.15, risers[1] + 0.15, jog_y + 0.15)
        pen.box(jog_metal, tap_x - 0.15, jog_y - 0.15, tap_x + 0.15, 26.8)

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
    pen.box("Metal4", 0, 28.6, COMPARATOR_WIDTH, 30.0)
    pen.box("Metal4", 0, 46.8, COMPARATOR_WIDTH, 48.4)
    pen.box("Metal4", 0, 59.5, COMPARATOR_WIDTH, 60.9)
    pen.pcell("ptap1", 44.0, 28.9, w=um(12.0), l=um(0.8))
    pen.pcell("ntap1", 43.5, 47.1, w=um(13.0), l=um(1.0))
    pen.pcell("ptap1", 46.0, 59.6, w=um(8.0), l=um(0.8))
    for tap_x in (44.6, 47.0, 53.0, 55.4):
        pen.stack(tap_x, 29.3, "Metal1", "Metal4")
        pen.stack(tap_x, 47.6, "Metal1", "Metal4")
    for tap_x in (46.6, 53.4):
        pen.stack(tap_x, 60.0, "Metal1", "Metal4")
    pen.box("NWell", 43.0, 40.9, 57.0, 52.6)
    for end_x in (0.8, COMPARATOR_WIDTH - 0.8):
        pen.box("Metal3", end_x - 0.5, 0.5, end_x + 0.5, 60.9)
        pen.stack(end_x, 29.3, "Metal3", "Metal4", 2, 2)
        pen.stack(end_x, 60.2, "Metal3", "Metal4", 2, 2)

    # LATCH
    # Channel heights are given for the left half, and the right half takes the mirror net's
    # height. A latch node with taps on both halves has a spine on either side, so no channel
    # holds a crossing pair, and its two spines meet on one join track. The two join tracks
    # of a pair run between shields of a net that is static during a decision.
    ch1 = {"pp": 30.4, "xp": 31.0, "clkcb": 31.6}
    ch2n = {"xn": 35.2, "clkc": 35.8, "clkcb": 36.4}
    ch2p = {"clkcb": 38.2, "clkc": 38.8, "xn": 39.4, "dp": 40.0}
    ch3a = {"ts": 44.1, "pp": 44.7, "dp": 45.3, "xp": 45.9, "clkcb": 46.5}
    ch3b = {"outp": 48.8, "en": 49.4}
    ch4 = {"xn": 52.9, "xp": 53.5, "outn": 56.5}
    ch5 = {"en": 58.5, "outp": 59.1}
    joins = {"xp": 37.0, "xn": 37.6, "outp": 54.7, "outn": 55.3}
    shields = (("clkcb", 36.4, 41.9), ("clkcb", 38.2, 41.9),
               ("clkc", 54.1, 42.6), ("clkc", 55.9, 42.6))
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
        strip(pen, tracks, "pmos", x0, 50.0, finger, contacts, gates, -1, ch3b, ch4, vdd_mid)

    # SR latch and decision NOR NMOS
    strip(pen, tracks, "nmos", 48.32, 57.4, 0.5,
          ["vss", "outp", "vss", "en", "vss", "outn", "vss"],
          ["xn", "outn", "xp", "xn", "outp", "xp"], 1, ch5, ch4, vss_high)

    # JOIN SHIELDS
    for net, track_y, end_x in shields:
        for position in (end_x, COMPARATOR_WIDTH - end_x):
            tracks.add(net, track_y, position)

    # SPINES
    inner = {}
    for net, spine_x, levels, ends in (
            ("dp", 40.5, [40.0, 45.3], [37.0]),
            ("pp", 41.2, [30.4, 44.7], []),
            ("xp", 41.9, [31.0, 45.9, 53.5], []),
            ("outp", 42.6, [48.8, 59.1], [62.2]),
            ("xn", 43.3, [35.2, 39.4, 52.9], []),
            ("outn", 44.0, [56.5], [])):
        pair = (net, MIRROR[net])
        span = levels + ends + [joins[name] for name in pair if name in joins]
        for side_net, side_x in zip(pair, (spine_x, COMPARATOR_WIDTH - spine_x)):
            side_levels = levels + ([joins[side_net]] if side_net in joins else [])
            box = spine(pen, tracks, side_net, side_x, side_levels, max(span), min(span))
            if side_net in ("xp", "xn") and side_net not in inner:
                inner[side_net] = box
    spine(pen, tracks, "clkcb", clkcb_x, [31.6, 36.4, 38.2, 46.5])
    for offset in (-0.62, 0.62):
        spine(pen, tracks, "clkc", clkcb_x + offset, [28.2, 35.8, 38.8, 54.1, 55.9, 62.1],
              bottom=26.8)
    for offset in (-1.26, 1.26):
        inner["en"] = spine(pen, tracks, "en", clkcb_x + offset, [27.6, 49.4, 58.5], bottom=26.8)

    # dp and dn reach the latch through the top plates
    for stack_x, tab_x1, tab_x2 in ((40.5, 33.4, 41.32), (59.5, 58.68, 66.6)):
        pen.stack(stack_x, 37.0, "Metal3", "TopMetal1")
        pen.box("TopMetal1", tab_x1, 36.18, tab_x2, 37.82)

    # OUTPUT PINS
    # clkc's track and pin are repeated at the mirror position, so outp and outn see one clock
    for pin_x in (36.0, COMPARATOR_WIDTH - 36.0):
        tracks.add("clkc", 62.1, pin_x)
        pen.stack(pin_x, 62.1, "Metal2", "Metal4")
        pen.box("Metal4", pin_x - 0.5, 61.4, pin_x + 0.5, COMPARATOR_HEIGHT)
    for net, pin_x in (("clkc", 36.0), ("outp", 42.6), ("outn", 57.4)):
        if net != "clkc":
            pen.stack(pin_x, 62.2, "Metal3", "Metal4")
            pen.box("Metal4", pin_x - 0.5, 61.4, pin_x + 0.5, COMPARATOR_HEIGHT)
        pins[net] = ("Metal4", pen.dbox(pin_x - 0.5, COMPARATOR_HEIGHT - 2.3, pin_x + 0.5, COMPARATOR_HEIGHT))

    tracks.draw()
    bus_boxes = drains.draw()
    weighted.draw()
    main.draw()
    pins["vdd"] = ("Metal4", pen.dbox(0, 46.8, COMPARATOR_WIDTH, 48.4))
    pins["vss"] = ("Metal4", pen.dbox(0, 28.6, COMPARATOR_WIDTH, 30.0))
    pins["dp"] = ("Metal2", bus_boxes[("dp", "left")])
    pins["dn"] = ("Metal2", bus_boxes[("dn", "right")])
    for net, shape in inner.items():
        pins[net] = ("Metal3", shape)
    return pins


# INTEGRATOR PRIMITIVES
class MirrorPen:
    def __init__(self, layout, cell, x, y, axis=None):
        self.layout = layout
        self.cell = cell
        self.axis = axis
        self.trans = pya.DTrans(pya.DVector(x, y))
        if axis is not None:
            self.trans = self.trans * pya.DTrans(pya.DTrans.M90, pya.DVector(2 * axis, 0))

    def local(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def box(self, x1, y1, x2, y2):
        return self.trans * pya.DBox(x1, y1, x2, y2)

    def rect(self, layer, x1, y1, x2, y2):
        box = self.box(x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def device(self, name, params, x, y, rotation=0):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        local = pya.DTrans(rotation, False, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), self.trans * local))

    def via(self, bottom, top, x, y, columns=1, rows=1, pad=0.4):
        self.device("via_stack", {"b_layer": bottom, "t_layer": top,
                                  "vn_columns": columns, "vn_rows": rows}, x, y)
        first = PLATE_METALS.index(bottom) if bottom in PLATE_METALS else 0
        for layer in PLATE_METALS[first:PLATE_METALS.index(top) + 1]:
            if layer in ("TopMetal1", "TopMetal2") or pad == 0:
                continue
            self.rect(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def turned_mos(pen, kind, width, x, y, gate="left", straps=("bottom", "top")):
    # Turned a quarter, so the source and drain are bars along the bottom and top edges
    pen.device(kind, {"w": "%gu" % width, "l": "0.13u", "ng": "1"}, x + width, y, rotation=1)
    bars = {"bottom": (y, y + 0.30), "top": (y + 0.51, y + 0.81)}
    for name, (low, high) in bars.items():
        pen.rect("Metal1", x, low, x + width, high)
        if name in straps:
            columns = max(1, int((width + 0.12) / 0.41))
            pen.via("Metal1", "Metal2", x + width / 2, (low + high) / 2, columns=columns, pad=0)
            pen.rect("Metal2", x, low, x + width, high)

    gate_x = x - 0.5 if gate == "left" else x + width + 0.5
    gate_y = y + 0.405
    if gate == "left":
        pen.rect("GatPoly", gate_x - 0.2, y + 0.34, x - 0.1, y + 0.47)
    else:
        pen.rect("GatPoly", x + width + 0.1, y + 0.34, gate_x + 0.2, y + 0.47)
    pen.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                             "vn_columns": 1, "vn_rows": 1}, gate_x, gate_y)
    pen.rect("Metal1", gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
    return {"gate": (gate_x, gate_y), "bottom": bars["bottom"], "top": bars["top"]}


def wire(pen, layer, points, width):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = width / 2
        pen.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def draw_integrator(layout, cell, x, y):
    # C2 (p, n) AND C3 (P, N) UNITS, DUMMIES (D), TOP ROW FIRST
    grid = [
        "DDDDDD",
        "DPPNND",
        "DPpnND",
        "DNnpPD",
        "DNNPPD",
        "DDDDDD",
    ]
    unit_net = {"P": "intp", "N": "intn", "p": "c2p", "n": "c2n"}

    # Reset polarity of the preset dividers
    pull_up_gate = "rstb"
    pull_down_gate = "rst"

    unit = 27.43
    pitch = 31.0
    plate = (0.485, 26.945)         # TopMetal1 of a unit
    ring = 2.0
    gap = pitch - unit - 1.2        # between bottom plates
    array_x, array_y = 21.0, 5.5
    rows = len(grid)
    columns = len(grid[0])
    middle = array_x + ((columns - 1) * pitch + unit) / 2
    width = 2 * middle
    height = 250.0

    # The C2 tracks take the outer slots of a column. Coupling between c2p and c2n counts
    # twice in differential mode, and C2 is the smaller capacitor.
    slot = {"c2p": -7.7, "intp": -2.55, "intn": 2.55, "c2n": 7.7}
    pairs = [("intp", "intn", 190.5, 196.0), ("c2p", "c2n", 201.5, 207.0)]
    twist = 3.8

    # Tracks of the top zone
    vss_top = (235.0, 236.0)
    vdd_rail = (246.5, 248.0)
    track = {"vg0": 238.0, "rst": 239.0, "vg1": 241.0, "vref": 242.0, "vgc": 244.0, "rstb": 245.0}
    strip_track = {"rst": 7.0, "rstb": 8.0}
    pen = MirrorPen(layout, cell, x, y)
    mirror = MirrorPen(layout, cell, x, y, axis=middle)
    pins = {}

    def bus_y(net, at):
        for first, second, low, high in pairs:
            if net == first:
                return low if at < middle else high
            if net == second:
                return high if at < middle else low

    taps = {net: [] for net in slot}

    # UNIT ARRAY
    def unit_origin(row, column):
        return array_x + column * pitch, array_y + (rows - 1 - row) * pitch

    for row in range(rows):
        for column in range(columns):
            unit_x, unit_y = unit_origin(row, column)
            pen.device("cmim", {"w": "%gu" % unit, "l": "%gu" % unit}, unit_x, unit_y)
            centre_x, centre_y = unit_x + unit / 2, unit_y + unit / 2
            # bottom plate straps on every side
            pen.rect("Metal5", unit_x + unit, centre_y - 5, unit_x + pitch - 0.6, centre_y + 5)
            pen.rect("Metal5", unit_x - pitch + unit, centre_y - 5, unit_x, centre_y + 5)
            pen.rect("Metal5", centre_x - 5, unit_y + unit, centre_x + 5, unit_y + pitch - 0.6)
            pen.rect("Metal5", centre_x - 5, unit_y - pitch + unit, centre_x + 5, unit_y)

    left = array_x - 0.6 - gap - ring
    right = array_x + (columns - 1) * pitch + unit + 0.6 + gap + ring
    bottom = array_y - 0.6 - gap - ring
    top = array_y + (rows - 1) * pitch + unit + 0.6 + gap + ring
    pen.rect("Metal5", left, bottom, right, bottom + ring)
    pen.rect("Metal5", left, top - ring, right, top)
    pen.rect("Metal5", left, bottom, left + ring, top)
    pen.rect("Metal5", right - ring, bottom, right, top)

    # Dummy top plates
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] != "D":
                continue
            unit_x, unit_y = unit_origin(row, column)
            centre_x, centre_y = unit_x + unit / 2, unit_y + unit / 2
            if column + 1 < columns and grid[row][column + 1] == "D":
                pen.rect("TopMetal1", unit_x + plate[1] - 1, centre_y - 2, unit_x + pitch + plate[0] + 1, centre_y + 2)
                pen.via("Metal5", "TopMetal1", unit_x + (unit + pitch) / 2, centre_y, pad=0)
            if row + 1 < rows and grid[row + 1][column] == "D":
                pen.rect("TopMetal1", centre_x - 2, unit_y - pitch + plate[1] - 1, centre_x + 2, unit_y + plate[0] + 1)
                pen.via("Metal5", "TopMetal1", centre_x, unit_y - (pitch - unit) / 2, pad=0)

    # Signal top plates, one TopMetal2 track per net and column
    for column in range(columns):
        lowest = {}
        for row in range(rows):
            net = unit_net.get(grid[row][column])
            if net:
                lowest[net] = row
        for net, row in lowest.items():
            unit_x, unit_y = unit_origin(row, column)
            track_x = unit_x + unit / 2 + slot[net]
            level = bus_y(net, track_x)
            pen.rect("TopMetal2", track_x - 1, unit_y + unit / 2 - 1, track_x + 1, level + 1)
            pen.via("TopMetal1", "TopMetal2", track_x, level)
            taps[net].append(track_x)
            for upper in range(row + 1):
                if unit_net.get(grid[upper][column]) == net:
                    pen.via("TopMetal1", "TopMetal2", track_x, unit_origin(upper, column)[1] + unit / 2)

    # SUPPLY RAILS
    pen.rect("Metal3", 0, 0, width, 3.0)
    pen.rect("Metal4", 0, 0, width, 3.0)
    pen.rect("Metal3", 0, vss_top[0], width, vss_top[1])
    pen.rect("Metal3", 0, vdd_rail[0], width, vdd_rail[1])
    for step in range(int(width // 10)):
        pen.via("Metal3", "Metal4", 5.0 + 10 * step, 1.5, columns=4, rows=4, pad=0)
    for step in range(int((right - left - 4) // 10) + 1):
        pen.via("Metal4", "Metal5", left + 2.0 + 10 * step, bottom + ring / 2, columns=4, rows=2, pad=0)
    for side in (pen, mirror):
        side.rect("Metal3", 15.0, 0, 16.0, vss_top[1])
    pins["vss"] = ("Metal3", pen.box(0, 0, width, 3.0))
    pins["vdd"] = ("Metal3", pen.box(0, vdd_rail[0], width, vdd_rail[1]))

    # PRESET DIVIDERS AND SWITCHES, n SIDE AND MIRRORED p SIDE
    for side, suffix in ((pen, "n"), (mirror, "p")):
        int_net, c2_net = "int" + suffix, "c2" + suffix

        for net, resistor_x, gate_side, pmos_x in ((int_net, 3.0, "right", 0.5), (c2_net, 11.5, "left", 11.0)):
            centre = resistor_x + 0.5
            side.device("rppd", {"w": "1u", "l": "170u", "b": 0}, resistor_x, 9.0)
            side.device("rppd", {"w": "1u", "l": "49.5u", "b": 0}, resistor_x, 181.0)

            # node to the bus
            side.rect("Metal1", resistor_x + 0.02, 179.13, resistor_x + 0.98, 180.87)
            side.via("Metal1", "Metal2", centre, 180.0)
            level = bus_y(net, side.local(centre))
            side.rect("Metal2", centre - 0.15, 180.0, centre + 0.15, level)
            side.via("Metal2", "TopMetal1", centre, level, columns=2, rows=2, pad=0)
            taps[net].append(side.local(centre))

            # pull-down stack
            lower = turned_mos(side, "nmos", 1.0, resistor_x, 3.8, gate=gate_side, straps=("bottom",))
            upper = turned_mos(side, "nmos", 1.0, resistor_x, 5.0, gate=gate_side, straps=())
            side.rect("Metal1", resistor_x, 4.31, resistor_x + 1.0, 5.30)
            side.rect("Metal1", resistor_x + 0.02, 5.51, resistor_x + 0.98, 8.87)
            side.rect("Metal2", centre - 0.15, 2.0, centre + 0.15, 4.1)
            side.via("Metal2", "Metal3", centre, 2.0)
            tap_x = resistor_x + 1.2 if gate_side == "left" else resistor_x - 1.2
            side.device("ptap1", {"w": "1u", "l": "1u"}, tap_x, 0.8)
            side.via("Metal1", "Metal3", tap_x + 0.5, 1.3)
            for device in (lower, upper):
                gate_x, gate_y = device["gate"]
                wire(side, "Metal1", [(gate_x, gate_y), (strip_track[pull_down_gate], gate_y)], 0.3)
                side.via("Metal1", "Metal2", strip_track[pull_down_gate], gate_y)

            # pull-up
            pull_up = turned_mos(side, "pmos", 4.0, pmos_x, 232.0, gate="right" if gate_side == "right" else "left",
                          straps=("top",))
            side.rect("Metal1", resistor_x + 0.02, 230.63, resistor_x + 0.98, 232.3)
            gate_x, gate_y = pull_up["gate"]
            wire(side, "Metal1", [(gate_x, gate_y), (strip_track[pull_up_gate], gate_y)], 0.3)
            side.via("Metal1", "Metal2", strip_track[pull_up_gate], gate_y)
            vref_x = pmos_x + 3.5 if gate_side == "right" else pmos_x + 1.5
            side.rect("Metal2", vref_x - 0.15, 232.6, vref_x + 0.15, track["vref"])
            side.via("Metal2", "Metal3", vref_x, track["vref"])
            well_x = pmos_x + 0.5 if gate_side == "right" else pmos_x + 2.5
            side.device("ntap1", {"w": "1u", "l": "1u"}, well_x, 233.8)
            side.via("Metal1", "Metal2", well_x + 0.5, 234.3)
            side.rect("Metal2", well_x + 0.35, 234.3, well_x + 0.65, sum(vdd_rail) / 2)
            side.via("Metal2", "Metal3", well_x + 0.5, sum(vdd_rail) / 2)
        side.rect("NWell", 0.2, 231.4, 15.5, 235.3)

        # reset tracks past the dividers
        for name, track_x in strip_track.items():
            side.rect("Metal2", track_x - 0.2, 4.0, track_x + 0.2, track[name])
            side.via("Metal2", "Metal3", track_x, track[name])

        # int riser to its pin and to ns1
        riser = 3.5
        side.rect("TopMetal1", riser - 1, bus_y(int_net, side.local(riser)), riser + 1, 249.82)
        side.via("Metal4", "TopMetal1", riser, 249.0, pad=0)
        pins[int_net] = ("Metal4", side.rect("Metal4", riser - 1, 248.0, riser + 1, height))
        side.rect("TopMetal1", riser - 1, 225.0, 20.32, 227.0)
        side.via("Metal2", "TopMetal1", 19.5, 226.0, columns=2, rows=2, pad=0)

        # ns1: c2 to int
        switch = turned_mos(side, "nmos", 3.0, 22.0, 228.0, gate="right")
        wire(side, "Metal2", [(23.5, 226.0), (23.5, 228.15)], 0.3)
        wire(side, "Metal2", [(19.5, 226.0), (19.5, 228.66), (22.5, 228.66)], 0.3)
        gate_x, gate_y = switch["gate"]
        side.via("Metal1", "Metal2", gate_x, gate_y)
        wire(side, "Metal2", [(gate_x, gate_y), (gate_x, track["vg1"])], 0.3)
        side.via("Metal2", "Metal3", gate_x, track["vg1"])

        # ns0: top to c2
        switch = turned_mos(side, "nmos", 3.0, 28.0, 228.0, gate="left")
        wire(side, "Metal2", [(29.5, 226.0), (29.5, 228.15)], 0.3)
        gate_x, gate_y = switch["gate"]
        side.via("Metal1", "Metal2", gate_x, gate_y)
        wire(side, "Metal2", [(gate_x, gate_y), (gate_x, track["vg0"])], 0.3)
        side.via("Metal2", "Metal3", gate_x, track["vg0"])
        wire(side, "Metal2", [(30.5, 228.66), (30.5, 249.0)], 0.3)
        side.via("Metal2", "Metal4", 30.5, 249.0)
        pins["top" + suffix] = ("Metal4", side.rect("Metal4", 29.5, 248.0, 31.5, height))

        for stub in (23.5, 29.5):
            side.via("Metal2", "TopMetal1", stub, 226.0, columns=2, rows=2, pad=0)
            side.rect("TopMetal1", stub - 0.82, bus_y(c2_net, side.local(stub)), stub + 0.82, 226.0)
            taps[c2_net].append(side.local(stub))

        # switch row substrate tie
        side.device("ptap1", {"w": "1u", "l": "1u"}, 26.0, 229.5)
        side.via("Metal1", "Metal2", 26.5, 230.0)
        wire(side, "Metal2", [(26.5, 230.0), (26.5, sum(vss_top) / 2)], 0.3)
        side.via("Metal2", "Metal3", 26.5, sum(vss_top) / 2)

    # C2 CLEAR
    clear = turned_mos(pen, "nmos", 2.0, middle - 1.0, 228.0, gate="left")
    wire(pen, "Metal2", [(middle - 0.5, 228.15), (middle - 0.5, 226.0), (middle - 3.5, 226.0)], 0.3)
    wire(pen, "Metal2", [(middle - 0.8, 228.66), (middle + 1.5, 228.66), (middle + 1.5, 226.0),
                         (middle + 5.5, 226.0)], 0.3)
    for stub, net in ((middle - 3.5, "c2n"), (middle + 5.5, "c2p")):
        pen.via("Metal2", "TopMetal1", stub, 226.0, columns=2, rows=2, pad=0)
        pen.rect("TopMetal1", stub - 0.82, bus_y(net, stub), stub + 0.82, 226.0)
        taps[net].append(stub)
    gate_x, gate_y = clear["gate"]
    pen.via("Metal1", "Metal2", gate_x, gate_y)
    wire(pen, "Metal2", [(gate_x, gate_y), (gate_x, track["vgc"])], 0.3)
    pen.via("Metal2", "Metal3", gate_x, track["vgc"])
    pen.device("ptap1", {"w": "1u", "l": "1u"}, middle + 2.5, 229.5)
    pen.via("Metal1", "Metal2", middle + 3.0, 230.0)
    wire(pen, "Metal2", [(middle + 3.0, 230.0), (middle + 3.0, sum(vss_top) / 2)], 0.3)
    pen.via("Metal2", "Metal3", middle + 3.0, sum(vss_top) / 2)

    # RESET INVERTER
    inverter_x = middle + 38.0
    low = turned_mos(pen, "nmos", 0.5, inverter_x, 228.0, gate="left")
    high = turned_mos(pen, "pmos", 1.0, inverter_x + 4.0, 228.0, gate="left")
    for device, device_x, device_width, rail in ((low, inverter_x, 0.5, sum(vss_top) / 2),
                                                 (high, inverter_x + 4.0, 1.0, sum(vdd_rail) / 2)):
        gate_x, gate_y = device["gate"]
        pen.via("Metal1", "Metal2", gate_x, gate_y)
        wire(pen, "Metal2", [(gate_x, gate_y), (gate_x, track["rst"])], 0.3)
        pen.via("Metal2", "Metal3", gate_x, track["rst"])
        output_x = device_x + device_width / 2
        wire(pen, "Metal2", [(output_x, 228.66), (output_x, track["rstb"])], 0.3)
        pen.via("Metal2", "Metal3", output_x, track["rstb"])
        supply_x = device_x + device_width + 0.45
        wire(pen, "Metal2", [(device_x + 0.15, 228.15), (supply_x, 228.15), (supply_x, rail)], 0.3)
        pen.via("Metal2", "Metal3", supply_x, rail)
    pen.rect("NWell", inverter_x + 3.2, 227.4, inverter_x + 8.0, 231.6)
    pen.device("ntap1", {"w": "1u", "l": "1u"}, inverter_x + 6.2, 229.8)
    pen.via("Metal1", "Metal2", inverter_x + 6.7, 230.3)
    wire(pen, "Metal2", [(inverter_x + 6.7, 230.3), (inverter_x + 6.7, sum(vdd_rail) / 2)], 0.3)
    pen.via("Metal2", "Metal3", inverter_x + 6.7, sum(vdd_rail) / 2)
    pen.device("ptap1", {"w": "1u", "l": "1u"}, inverter_x - 2.5, 229.5)
    pen.via("Metal1", "Metal2", inverter_x - 2.0, 230.0)
    wire(pen, "Metal2", [(inverter_x - 2.0, 230.0), (inverter_x - 2.0, sum(vss_top) / 2)], 0.3)
    pen.via("Metal2", "Metal3", inverter_x - 2.0, sum(vss_top) / 2)

    # CONTROL TRACKS AND EDGE PINS
    spans = {
        "vg0": (0.0, width - 27.5),
        "vg1": (0.0, width - 25.5),
        "vgc": (0.0, middle - 1.5),
        "rst": (strip_track["rst"], width),
        "rstb": (strip_track["rstb"], width - strip_track["rstb"]),
        "vref": (4.0, width),
    }
    for name, (start, end) in spans.items():
        pen.rect("Metal3", max(start - 0.25, 0.0), track[name] - 0.25, min(end + 0.25, width), track[name] + 0.25)
    for name in ("vg0", "vg1", "vgc"):
        pen.via("Metal3", "Metal4", 1.0, track[name])
        pins[name] = ("Metal4", pen.rect("Metal4", 0.0, track[name] - 0.5, 2.0, track[name] + 0.5))
    for name in ("rst", "vref"):
        pen.via("Metal3", "Metal4", width - 1.0, track[name])
        pins[name] = ("Metal4", pen.rect("Metal4", width - 2.0, track[name] - 0.5, width, track[name] + 0.5))

    # BUSES
    # Each pair changes levels at the middle, so the p wiring mirrors the n wiring.
    for first, second, low, high in pairs:
        first_left = [tap for tap in taps[first] if tap < middle]
        first_right = [tap for tap in taps[first] if tap > middle]
        second_left = [tap for tap in taps[second] if tap < middle]
        second_right = [tap for tap in taps[second] if tap > middle]
        pen.rect("TopMetal1", min(first_left + [middle - twist]) - 1, low - 1, middle - twist + 1, low + 1)
        pen.rect("TopMetal1", middle + twist - 1, high - 1, max(first_right + [middle + twist]) + 1, high + 1)
        pen.rect("TopMetal1", min(second_left + [middle]) - 1, high - 1, middle + 1, high + 1)
        pen.rect("TopMetal1", middle - 1, low - 1, middle + 1, high + 1)
        pen.rect("TopMetal1", middle - 1, low - 1, max(second_right + [middle]) + 1, low + 1)
        pen.via("TopMetal1", "TopMetal2", middle - twist, low)
        pen.via("TopMetal1", "TopMetal2", middle + twist, high)
        pen.rect("TopMetal2", middle - twist - 1, low - 1, middle - twist + 1, high + 1)
        pen.rect("TopMetal2", middle - twist - 1, high - 1, middle + twist + 1, high + 1)

    for net in ("c2p", "c2n"):
        level = bus_y(net, middle - 6)
        pins[net] = ("TopMetal1", pen.box(middle - 8, level - 1, middle - 4, level + 1))

    return pins


# CORE
def draw_core(layout, cell):
    pins = draw_integrator(layout, cell, 0.0, 0.0)
    width = pins["vss"][1].right
    channel = (250.0, 262.0)
    left = (width - COMPARATOR_WIDTH) / 2
    upper = draw_comparator(layout, cell, left, channel[1])
    pen = Pen(layout, cell, 0.0, 0.0)

    # TOP PLATES AND C3 TO THE COMPARATOR
    # Both pairs of wires mirror each other, and the outer pair runs on the higher track, so
    # nothing crosses. The comparator's main input is topn over topp, and its integrator input
    # intn over intp, which sets the loop's sign.
    for lower, comparator_input, track in (("topn", "inp", 254.0), ("topp", "inn", 254.0),
                                           ("intn", "intp", 258.0), ("intp", "intn", 258.0)):
        start, end = pins[lower][1].center().x, upper[comparator_input][1].center().x
        pen.box("Metal4", start - 0.5, channel[0] - 0.5, start + 0.5, track + 0.5)
        pen.box("Metal3", min(start, end) - 0.5, track - 0.5, max(start, end) + 0.5, track + 0.5)
        pen.box("Metal4", end - 0.5, track - 0.5, end + 0.5, channel[1] + 0.5)
        for via_x in (start, end):
            pen.stack(via_x, track, "Metal3", "Metal4", 2, 2)

    # SUPPLIES
    # vdd straps run outside the vss straps, so the comparator's vss rail is reached first
    vdd_low, vdd_high = pins["vdd"][1].bottom, pins["vdd"][1].top
    for vdd_x, vss_x, edge in ((55.2, 59.2, left), (width - 55.2, width - 59.2, left + COMPARATOR_WIDTH)):
        pen.box("Metal4", vdd_x - 1.0, vdd_low, vdd_x + 1.0, upper["vdd"][1].top)
        pen.box("Metal4", min(vdd_x, edge), upper["vdd"][1].bottom, max(vdd_x, edge), upper["vdd"][1].top)
        pen.stack(vdd_x, (vdd_low + vdd_high) / 2, "Metal3", "Metal4", 3, 3)
        pen.box("Metal4", vss_x - 1.0, 235.0, vss_x + 1.0, upper["vss"][1].top)
        pen.box("Metal4", min(vss_x, edge), upper["vss"][1].bottom, max(vss_x, edge), upper["vss"][1].top)
        pen.stack(vss_x, 235.5, "Metal3", "Metal4", 3, 1)

    # LABELS
    names = {net: net for net in ("topp", "topn", "intp", "intn", "vg0", "vg1", "vgc", "rst", "vref", "vdd", "vss")}
    names.update({"c2p": "xint_c2p", "c2n": "xint_c2n"})
    labels = {names[net]: shape for net, shape in pins.items() if net in names}
    for net in ("clkc", "outp", "outn"):
        labels[net] = upper[net]
    for net in ("dp", "dn", "en", "xp", "xn"):
        labels["xcmp_" + net] = upper[net]
    for name, (layer, shape) in labels.items():
        cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(shape.center())))


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("core")
    draw_core(layout, top)
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/core.gds")
