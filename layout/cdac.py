import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}

# ARRAY
PITCH = 3.5
PLATE = 1.6             # half width of a unit's Metal5 plate
STRIP = 0.82            # half width of a TopMetal1 strip
COLUMNS = 32
ROWS = 32
# OFFSET PAIR
# A quarter unit is the difference of two capacitors 1.15 um wide (MIM.a). They sit side by
# side in the ring under their own columns' strips, so their wiring to the top plate (0.31 and
# 0.27 fF) cancels to 0.04 fF. A strip reaching down to the ring adds about 0.05 fF of fringe
# to the unit in row 0 above it, so the wide one is in column 14, where that unit is bit 9's.
# In column 16 it fell on bit 5 and took 0.01 LSB from the mid-scale step.
OFFSET_SIDE = 1.15
OFFSET_LENGTH = 2.025
OFFSETS = {14: ("botw", OFFSET_LENGTH), 15: ("boto", OFFSET_SIDE)}   # column of ring row -1
OFFSET_TRACK = -1.47    # from the column centre
# The strips of columns 0 and 31 reach 0.75 um further toward the ring over their own plates.
# An inner plate also takes fringe from its neighbour's strip, which the ring's vss strip does
# not give, and without it bit 9 lacked 2.1 fF in the extraction (mid-scale step 0.66 LSB).
EDGE_WIDEN = 0.75
RING_SPACE = 0.6        # extra space between ring and array, for TM1.b beside the wider strips

# Columns 0 to 14, mirrored into 31 to 17
LEFT_COLUMNS = [9, 8, 9, 7, 9, 8, 9, 6, 9, 8, 9, 7, 9, 8, 9]
# Column 15, rows 0 to 15; column 16 holds the same pattern turned half a circle
MIXED = [4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4, 0]

# Tracks under the two mixed columns, as offsets from the column centre
MIXED_TRACKS = {
    15: {4: -1.05, 3: -0.63, 2: -0.21, 1: 0.21, 0: 0.63, 5: 1.05},
    16: {4: -1.05, 3: -0.63, 2: -0.21, 1: 0.21, "d": 0.63, 5: 1.05},
}

# DRIVER ZONE HEIGHTS
VSS_RAIL = (0.8, 1.8)
N_TOP = 9.0             # gate edge of every NMOS
P_BOTTOM = 15.8         # gate edge of every PMOS
VDD_RAIL = (24.9, 25.9)
NWELL = (15.2, 27.2)
# Each pull-up sits in an N-well of its own at vref, two neighbouring slices' pull-ups sharing
# one. NW.b1 keeps 1.8 um of P-well between it and the vdd well, and its tap stays 1 um inside
# its edges (NBL.a), which sets the least island width.
ISLAND_TOP = 25.8
ISLAND_SPACE = 0.31 + 1.85 + 0.31
ISLAND_WIDTH = 3.6
ISLAND_STRIP = (23.5, 23.8)     # Metal1 joining the vref columns to the island's tap
LEVELS = {
    "nsd": {"vin": 2.6, "A": 3.2, "B": 3.8, "C": 4.4},
    "ngate": {"vg": 10.1, "L1": 10.7, "dn": 11.3, "sampb_n": 11.9, "samp_n": 12.5},
    "pgate": {"samp_p": 13.1, "sampb_p": 13.7, "dp": 14.3, "puc": 14.9},
    "psd": {"vref": 22.4, "A": 23.0, "B": 23.6, "C": 24.2},
}
GLOBAL_TRACKS = {("nsd", "vin"): "vin", ("ngate", "vg"): "vg", ("ngate", "sampb_n"): "sampb",
                 ("ngate", "samp_n"): "samp", ("pgate", "samp_p"): "samp",
                 ("pgate", "sampb_p"): "sampb", ("psd", "vref"): "vref"}
BUS_BOTTOM = 27.4
BUS_ORDER = ["boto", "botw", "botd", "bot0", "bot1", "bot2", "bot3", "bot4", "bot5", "bot6",
             "bot7", "bot8", "bot9"]
BUS_WIDTH = {"bot9": 0.8, "bot8": 0.6}


def snap(value):
    return round(value / 0.005) * 0.005


class Pen:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        return shape

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, bottom, top, pad=0.29):
        for lower, upper in zip(METALS[METALS.index(bottom):METALS.index(top)],
                                METALS[METALS.index(bottom) + 1:METALS.index(top) + 1]):
            self.square(CUTS[(lower, upper)], x, y, 0.19)
            self.square(lower, x, y, pad)
            self.square(upper, x, y, pad)

    def cut(self, lower, upper, x, y):
        self.square(CUTS[(lower, upper)], x, y, 0.19)

    def pcell(self, name, x, y, **params):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError("PCell %s not found (KLAYOUT_PATH and technology sg13g2 needed)" % name)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def um(value):
    return "%gu" % round(value, 4)


# DEVICES
class Mos:
    """A PCell transistor of 0.13 um fingers with its gate edge at a given height."""

    def __init__(self, kind, width, fingers, columns, gates, joined=False, well=None):
        self.kind = kind
        self.well = well            # net of an N-well of its own
        self.width = width
        self.fingers = fingers
        self.columns = columns      # net of each contact column, None for an inner node
        self.gates = gates          # net of each finger
        self.joined = joined        # all fingers on one poly bar
        self.height = width / fingers
        self.span = 0.51 * fingers + 0.3

    def draw(self, pen, x, edge, tracks, zone, gate_zone):
        up = self.kind == "nmos"
        y = edge - self.height if up else edge
        pen.pcell(self.kind, x, y, w=um(self.width), l="0.13u", ng=self.fingers)
        columns = [x + 0.15 + 0.51 * k for k in range(self.fingers + 1)]
        gates = [x + 0.405 + 0.51 * k for k in range(self.fingers)]
        side = 1 if up else -1

        # gate heads into the channel
        heads = [(gates[0], gates[-1], self.gates[0])] if self.joined else \
            [(gate, gate, net) for gate, net in zip(gates, self.gates)]
        for first, last, net in heads:
            pen.box("GatPoly", first - 0.15, edge + side * 0.14, last + 0.15, edge + side * 0.54)
            contact = edge + side * 0.34
            pen.square("Cont", first, contact, 0.16)
            level = tracks.level(gate_zone, net)
            pen.box("Metal1", first - 0.08, contact - side * 0.13, first + 0.08, level)
            pen.stack(first, level, "Metal1", "Metal2")
            tracks.tap(gate_zone, net, first)

        # source and drain columns away from the channel
        far = edge - side * self.height
        for column, net in zip(columns, self.columns):
            if net is None:
                # an inner node of a short stack is below the Metal1 area minimum
                pen.box("Metal1", column - 0.08, far, column + 0.08, far - side * 0.35)
                continue
            level = tracks.level(zone, net)
            pen.box("Metal1", column - 0.08, far, column + 0.08, level)
            if net == self.well:
                pen.box("Metal1", column - 0.08, level, column + 0.08, ISLAND_STRIP[1])
            if not tracks.is_rail(net):
                pen.stack(column, level, "Metal1", "Metal2")
                tracks.tap(zone, net, column)


class Tracks:
    """Metal2 tracks of the driver zone: global ones across the zone, local ones per slice."""

    def __init__(self, pen):
        self.pen = pen
        self.slots = {}
        self.segments = {}

    def start(self, slots):
        self.slots = slots

    def is_rail(self, net):
        return net in ("vss", "vdd")

    def level(self, zone, net):
        if net == "vss":
            return sum(VSS_RAIL) / 2
        if net == "vdd":
            return sum(VDD_RAIL) / 2
        return LEVELS[zone][self.slots[zone][net]]

    def key(self, zone, net):
        slot = self.slots[zone][net]
        if (zone, slot) in GLOBAL_TRACKS:
            return ("global", zone, slot)
        return (id(self.slots), zone, slot)

    def tap(self, zone, net, x):
        self.segments.setdefault(self.key(zone, net), []).append(x)

    def draw(self, left, right):
        for key, taps in self.segments.items():
            y = LEVELS[key[1]][key[2]]
            if key[0] == "global":
                self.pen.box("Metal2", left, y - 0.15, right, y + 0.15)
            else:
                # a riser can land on its only column, so keep the Metal2 area (M2.d)
                middle = (min(taps) + max(taps)) / 2
                half = max((max(taps) - min(taps)) / 2 + 0.2, 0.3)
                self.pen.box("Metal2", middle - half, y - 0.15, middle + half, y + 0.15)


def bit_slice(bit, sizes, up_last=False):
    switch, (up, up_fingers), down, pmos, nand_n, nor_n = sizes
    suffix = str(bit)
    bot, pu, pd, d = "bot" + suffix, "pu" + suffix, "pd" + suffix, "d" + suffix
    nmos = [
        Mos("nmos", switch, 1, ["vin", bot], ["vg"]),
        Mos("nmos", down, 1, [bot, "vss"], [pd]),
        Mos("nmos", 2 * nand_n, 2, [pu, None, "vss"], [d, "sampb"]),
        Mos("nmos", 2 * nor_n, 2, ["vss", pd, "vss"], [d, "samp"]),
    ]
    up_columns = ["vref" if k % 2 == 0 else bot for k in range(up_fingers + 1)]
    pull_up = Mos("pmos", up, up_fingers, up_columns, [pu] * up_fingers, joined=True, well="vref")
    pmos_row = [
        Mos("pmos", 2 * pmos, 2, ["vdd", pu, "vdd"], [d, "sampb"]),
        Mos("pmos", 2 * pmos, 2, ["vdd", None, pd], ["samp", d]),
    ]
    pmos_row = pmos_row + [pull_up] if up_last else [pull_up] + pmos_row
    slots = {
        "nsd": {"vin": "vin", bot: "A", pu: "B", pd: "C"},
        "ngate": {"vg": "vg", pd: "L1", d: "dn", "sampb": "sampb_n", "samp": "samp_n"},
        "pgate": {"samp": "samp_p", "sampb": "sampb_p", d: "dp", pu: "puc"},
        "psd": {"vref": "vref", bot: "A", pu: "B", pd: "C"},
    }
    risers = [
        (bot, [("nsd", bot), ("psd", bot)], "bus"),
        (pu, [("nsd", pu), ("psd", pu), ("pgate", pu)], None),
        (pd, [("nsd", pd), ("psd", pd), ("ngate", pd)], None),
        (d, [("ngate", d), ("pgate", d)], "pin"),
    ]
    return nmos, pmos_row, slots, risers


def offset_slice(suffix, up_last=False):
    bot, pu, d = "bot" + suffix, "pu" + suffix, "d" + suffix
    nmos = [
        Mos("nmos", 0.3, 1, [bot, "vss"], [pu]),
        Mos("nmos", 0.6, 2, [pu, None, "vss"], [d, "sampb"]),
    ]
    pull_up = Mos("pmos", 0.5, 1, ["vref", bot], [pu], well="vref")
    pmos_row = [Mos("pmos", 0.6, 2, ["vdd", pu, "vdd"], [d, "sampb"])]
    pmos_row = pmos_row + [pull_up] if up_last else [pull_up] + pmos_row
    slots = {
        "nsd": {bot: "A", pu: "B"},
        "ngate": {pu: "L1", d: "dn", "sampb": "sampb_n"},
        "pgate": {"sampb": "sampb_p", d: "dp", pu: "puc"},
        "psd": {"vref": "vref", bot: "A", pu: "B"},
    }
    risers = [
        (bot, [("nsd", bot), ("psd", bot)], "bus"),
        (pu, [("nsd", pu), ("psd", pu), ("ngate", pu), ("pgate", pu)], None),
        (d, [("ngate", d), ("pgate", d)], "pin"),
    ]
    return nmos, pmos_row, slots, risers


def inverter_slice():
    nmos = [Mos("nmos", 1.0, 1, ["sampb", "vss"], ["samp"])]
    pmos_row = [Mos("pmos", 2.0, 1, ["sampb", "vdd"], ["samp"])]
    slots = {
        "nsd": {"sampb": "A"},
        "ngate": {"samp": "samp_n", "sampb": "sampb_n"},
        "pgate": {"samp": "samp_p", "sampb": "sampb_p"},
        "psd": {"sampb": "A"},
    }
    risers = [
        ("sampb", [("nsd", "sampb"), ("psd", "sampb"), ("ngate", "sampb"), ("pgate", "sampb")], None),
        ("samp", [("ngate", "samp"), ("pgate", "samp")], None),
    ]
    return nmos, pmos_row, slots, risers


# switch, pull-up (w, fingers), pull-down, NAND and NOR PMOS, NAND NMOS, NOR NMOS
BIT_SIZES = {
    9: (2.4, (24.0, 4), 4.0, 1.0, 1.0, 0.5),
    8: (1.2, (12.0, 2), 2.0, 1.0, 1.0, 0.5),
    7: (0.6, (6.0, 1), 1.0, 0.5, 0.5, 0.5),
    6: (0.3, (3.0, 1), 0.5, 0.3, 0.3, 0.3),
    5: (0.3, (1.5, 1), 0.3, 0.3, 0.3, 0.3),
    4: (0.3, (0.75, 1), 0.3, 0.3, 0.3, 0.3),
}
SMALL = (0.3, (0.5, 1), 0.3, 0.3, 0.3, 0.3)


class Cdac:
    def __init__(self, layout, cell):
        self.pen = Pen(layout, cell)
        self.x0 = 2.1                   # centre of ring column -1
        self.y0 = 41.1                  # centre of ring row -1
        self.taps = {}                  # bus net -> [(x, top, width)] of array tracks
        self.column_tracks = []         # x of every Metal3 track leaving the array

    def cx(self, column):
        x = self.x0 + PITCH * (column + 1)
        return x + RING_SPACE * ((column >= 0) + (column >= COLUMNS))

    def cy(self, row):
        return self.y0 + PITCH * (row + 1)

    def net(self, column, row):
        if row < 0 or row >= ROWS or column < 0 or column >= COLUMNS:
            return None
        if column < 15:
            return "bot%d" % LEFT_COLUMNS[column]
        if column > 16:
            return "bot%d" % LEFT_COLUMNS[31 - column]
        if column == 15:
            return "bot5" if row >= 16 else "bot%d" % MIXED[row]
        if row < 16:
            return "bot5"
        bit = MIXED[31 - row]
        return "botd" if bit == 0 else "bot%d" % bit

    # UNIT ARRAY
    # Every unit has a plate of its own, its own via to its track and a Metal4 shield under
    # each gap, so every unit couples to the top plate alike. Plates of one bit joined into
    # a Metal5 strip took 0.02 fF a unit more than units alone, 0.07 LSB at mid-scale.
    def draw_array(self):
        pen = self.pen
        for row in range(-1, ROWS + 1):
            for column in range(-1, COLUMNS + 1):
                x, y = self.cx(column), self.cy(row)
                if row == -1 and column in OFFSETS:
                    length = OFFSETS[column][1]
                    pen.pcell("cmim", x - OFFSET_SIDE / 2, y - length / 2, w=um(OFFSET_SIDE), l=um(length))
                else:
                    pen.pcell("cmim", x - 1.0, y - 1.0, w="2u", l="2u")
                pen.box("Metal5", x - PLATE, y - PLATE, x + PLATE, y + PLATE)

        # TOP PLATE
        # One TopMetal1 strip over each column, joined by a spine over row 31, so the top
        # plate lies over unit plates and their gaps only. The strips of columns 15 and 16
        # reach down over the offset pair alike.
        for column in range(COLUMNS):
            x = self.cx(column)
            low = self.cy(-1 if column in OFFSETS else 0) - STRIP
            left, right = x - STRIP, x + STRIP
            if column == 0:
                left -= EDGE_WIDEN
            if column == COLUMNS - 1:
                right += EDGE_WIDEN
            pen.box("TopMetal1", left, low, right, self.cy(ROWS - 1) + STRIP)
        pen.box("TopMetal1", self.cx(0) - STRIP, self.cy(ROWS - 1) - STRIP,
                self.cx(COLUMNS - 1) + STRIP, self.cy(ROWS - 1) + STRIP)
        self.centre = (self.cx(15) + self.cx(16)) / 2

        # BOTTOM PLATE TRACKS
        for column in range(COLUMNS):
            x = self.cx(column)
            if column in MIXED_TRACKS:
                offsets = {}
                for key, offset in MIXED_TRACKS[column].items():
                    offsets["bot%s" % key] = offset
            else:
                nets = sorted({self.net(column, row) for row in range(ROWS)})
                offsets = {net: 0.42 * (k - (len(nets) - 1) / 2) for k, net in enumerate(nets)}
            width = 0.2 if len(offsets) > 1 else 0.3
            if column in OFFSETS:
                offsets[OFFSETS[column][0]] = OFFSET_TRACK
            tops = {}
            for row in range(-1, ROWS):
                if row == -1 and column in OFFSETS:
                    net = OFFSETS[column][0]
                elif row < 0:
                    continue
                else:
                    net = self.net(column, row)
                island_y = self.cy(row) - PLATE + 0.46
                self.island(x + offsets[net], island_y)
                tops[net] = island_y
            for net, top in tops.items():
                self.track(net, x + offsets[net], top + 0.15, width)

    def island(self, x, y):
        self.pen.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.pen.square("Via4", x, y, 0.19)
        self.pen.square("Via3", x, y, 0.19)

    def track(self, net, x, top, width):
        """A Metal3 track from the array down to its bus; the bus zone draws the rest."""
        self.taps.setdefault(net, []).append((x, top, width))
        self.column_tracks.append((x, width))

    # SHIELD
    # A Metal4 vss mesh under every gap between plates, tied to the ring's Metal5 at its
    # ends, keeps the tracks under the plates out of the top plate's sight.
    def draw_shield(self):
        pen = self.pen
        left, right = self.cx(-1), self.cx(COLUMNS)
        for row in range(-1, ROWS):
            gap = self.cy(row) + PLATE + 0.15
            pen.box("Metal4", left - 0.4, gap - 0.18, right + 0.4, gap + 0.18)
            pen.square("Via4", left, gap, 0.19)
        low, high = self.cy(-1) + PLATE - 0.03, self.cy(ROWS) - 1.0
        for column in range(-1, COLUMNS):
            x = (self.cx(column) + self.cx(column + 1)) / 2
            pen.box("Metal4", x - 0.1, low, x + 0.1, high)
            pen.square("Via4", x, high - 0.3, 0.19)

    # DUMMY RING
    def draw_ring(self):
        pen = self.pen
        ring = [(c, -1) for c in range(-1, COLUMNS + 1)] + [(c, ROWS) for c in range(-1, COLUMNS + 1)]
        ring += [(-1, r) for r in range(ROWS)] + [(COLUMNS, r) for r in range(ROWS)]
        ring = set(ring) - {(column, -1) for column in OFFSETS}
        for column, row in ring:
            for step_c, step_r in ((1, 0), (0, 1)):
                if (column + step_c, row + step_r) not in ring:
                    continue
                x, y = self.cx(column), self.cy(row)
                if step_c:
                    next_x = self.cx(column + 1)
                    pen.box("Metal5", x + PLATE, y - PLATE, next_x - PLATE, y + PLATE)
                    pen.square("TopVia1", (x + next_x) / 2, y, 0.42)
                else:
                    pen.box("Metal5", x - PLATE, y + PLATE, x + PLATE, y + PITCH - PLATE)
                    pen.square("TopVia1", x, y + PITCH / 2, 0.42)

        # dummy tops to vss through the ring's own Metal5
        low, high = self.cy(-1), self.cy(ROWS)
        left, right = self.cx(-1), self.cx(COLUMNS)
        pen.box("TopMetal1", left - STRIP, high - STRIP, right + STRIP, high + STRIP)
        pen.box("TopMetal1", left - STRIP, low - STRIP, left + STRIP, high + STRIP)
        pen.box("TopMetal1", right - STRIP, low - STRIP, right + STRIP, high + STRIP)
        pen.box("TopMetal1", left - STRIP, low - STRIP, self.cx(min(OFFSETS)) - 2.5, low + STRIP)
        pen.box("TopMetal1", self.cx(max(OFFSETS)) + 2.5, low - STRIP, right + STRIP, low + STRIP)

    # DRIVERS
    def draw_drivers(self):
        pen = self.pen
        tracks = Tracks(pen)
        # pull-ups alternate between the end and the start of their slices, so that
        # neighbouring slices share an island
        slices = [inverter_slice()]
        slices += [bit_slice(bit, BIT_SIZES.get(bit, SMALL), up_last=bit % 2 == 1) for bit in range(9, -1, -1)]
        slices.append(bit_slice("d", SMALL, up_last=True))
        slices += [offset_slice("o"), offset_slice("w")]

        # bus risers may not land on a column track
        blocked = [(x - width / 2 - 0.5, x + width / 2 + 0.5) for x, width in self.column_tracks]

        def free(x):
            return all(not (low < x < high) for low, high in blocked)

        self.risers = []
        x = 4.6
        ptaps = []
        islands = []
        island = None
        vdd_end = 0.0
        for nmos, pmos_row, slots, risers in slices:
            tracks.start(slots)
            start = x
            for device in nmos:
                device.draw(pen, x, N_TOP, tracks, "nsd", "ngate")
                x += device.span + 0.8
            n_end = x
            x = start
            for device in pmos_row:
                if device.well and island is None:
                    x = max(x, vdd_end + ISLAND_SPACE)
                    island = [x - 0.31, x]
                elif not device.well and island is not None:
                    island[1] = max(island[1] + 0.31, island[0] + ISLAND_WIDTH)
                    islands.append(island)
                    x = max(x, island[1] + ISLAND_SPACE - 0.31)
                    island = None
                device.draw(pen, x, P_BOTTOM, tracks, "psd", "pgate")
                if device.well:
                    island[1] = x + device.span
                else:
                    vdd_end = x + device.span
                x += device.span + 0.8
            end = max(x, n_end) - 0.5
            # risers on a 0.7 um grid, the bus riser on a free place
            places = [start + 0.3 + 0.7 * k for k in range(int((end - start) / 0.7) + 1)]
            bus_places = [p for p in places if free(p)]
            used = []
            for net, taps, kind in risers:
                if kind == "bus":
                    while not bus_places:
                        end += 0.7
                        places.append(start + 0.3 + 0.7 * len(places))
                        bus_places = [p for p in places if free(p)]
                    place = bus_places[len(bus_places) // 2]
                else:
                    place = [p for p in places if all(abs(p - u) > 0.6 for u in used)][0]
                used.append(place)
                levels = [tracks.level(zone, tap_net) for zone, tap_net in taps]
                for zone, tap_net in taps:
                    tracks.tap(zone, tap_net, place)
                    pen.cut("Metal2", "Metal3", place, tracks.level(zone, tap_net))
                if kind == "pin":
                    pen.box("Metal3", place - 0.15, 0.0, place + 0.15, max(levels) + 0.2)
                    pen.label("Metal3", net, place, 0.3)
                elif kind == "bus":
                    self.risers.append((net, place, min(levels) - 0.2))
                else:
                    pen.box("Metal3", place - 0.15, min(levels) - 0.2, place + 0.15, max(levels) + 0.2)
            ptaps.append((start + end) / 2)
            x = end + 1.2
        self.driver_right = x
        left, right = 0.6, self.cx(COLUMNS) + 1.0
        tracks.draw(left, right)

        # RAILS AND TAPS
        for layer in ("Metal1", "Metal2"):
            pen.box(layer, left, VSS_RAIL[0], right, VSS_RAIL[1])
            pen.box(layer, left, VDD_RAIL[0], right, VDD_RAIL[1])
        step = 1.0
        via_x = left + 0.5
        while via_x < right - 0.4:
            for rail in (VSS_RAIL, VDD_RAIL):
                pen.cut("Metal1", "Metal2", via_x, sum(rail) / 2)
            via_x += step
        # The well generates a buried layer 1 um inside its edge; each tap's own buried layer
        # stays inside that one, so the two leave no sliver (NBL.a).
        for tap_x in [6.0 + 8.0 * k for k in range(int((right - 9.0) / 8.0) + 1)]:
            pen.pcell("ptap1", tap_x - 0.5, VSS_RAIL[0], w="1u", l="1u")

        # vref islands
        for low, high in islands:
            pen.box("NWell", low, NWELL[0], high, ISLAND_TOP)
            pen.box("Metal1", low + 0.31, ISLAND_STRIP[0], high - 0.31, ISLAND_STRIP[1])
            tap = min(high - low - 2.5, 2.0)
            pen.pcell("ntap1", (low + high - tap) / 2, ISLAND_STRIP[0], w=um(tap), l="1u")

        # vdd well between the islands
        edges = [left + 2.0] + [edge for low, high in islands for edge in (low - 1.85, high + 1.85)]
        edges.append(right - 0.4)
        for low, high in zip(edges[0::2], edges[1::2]):
            pen.box("NWell", low, NWELL[0], high, NWELL[1])
            count = max(1, int((high - low - 3.5) / 8.0) + 1)
            for k in range(count):
                tap_x = low + 1.75 + (high - low - 3.5) * (k + 0.5) / count
                pen.pcell("ntap1", tap_x - 0.5, VDD_RAIL[0], w="1u", l="1u")
        self.islands = islands

        # port labels at the left end
        for net, y in (("vin", LEVELS["nsd"]["vin"]), ("vg", LEVELS["ngate"]["vg"]),
                       ("samp", LEVELS["ngate"]["samp_n"]), ("vref", LEVELS["psd"]["vref"]),
                       ("vss", sum(VSS_RAIL) / 2), ("vdd", sum(VDD_RAIL) / 2)):
            pen.label("Metal2", net, left + 0.3, y)

    # BUSES
    def draw_buses(self):
        pen = self.pen
        y = BUS_BOTTOM
        for net in BUS_ORDER:
            width = BUS_WIDTH.get(net, 0.4)
            level = y + width / 2
            xs = [x for x, _, _ in self.taps[net]]
            for riser_net, place, bottom in self.risers:
                if riser_net == net:
                    xs.append(place)
                    pen.box("Metal3", place - 0.15, bottom, place + 0.15, level + 0.2)
                    pen.cut("Metal2", "Metal3", place, level)
            for x, top, track_width in self.taps[net]:
                pen.box("Metal3", x - track_width / 2, level - 0.2, x + track_width / 2, top)
                pen.cut("Metal2", "Metal3", x, level)
            pen.box("Metal2", min(xs) - 0.3, level - width / 2, max(xs) + 0.3, level + width / 2)
            pen.label("Metal2", net, min(xs), level)
            y += width + 0.4
        assert y < self.cy(-1) - PLATE - 1.0, "buses reach the ring"

    # SIDE ROUTES
    def draw_sides(self):
        pen = self.pen
        # vss from the driver rail up the right ring column, under its Metal5
        x = self.cx(COLUMNS)
        pen.box("Metal4", x - 0.8, VSS_RAIL[0], x + 0.8, self.cy(ROWS) + 1.0)
        rail = sum(VSS_RAIL) / 2
        pen.box("Metal3", x - 0.7, rail - 0.3, x + 0.7, rail + 0.3)
        for offset in (-0.45, 0.0, 0.45):
            pen.cut("Metal2", "Metal3", x + offset, rail)
            pen.cut("Metal3", "Metal4", x + offset, rail)
        for row in range(-1, ROWS):
            pen.square("Via4", x - 0.4, self.cy(row) + PITCH / 2, 0.19)
            pen.square("Via4", x + 0.4, self.cy(row) + PITCH / 2, 0.19)

    # TOP-PLATE SWITCH
    def draw_top_switch(self):
        pen = self.pen
        ring_top = self.cy(ROWS)
        base = ring_top + 3.0                      # gate edge of xtps
        top_level, vref_level, vgtop_level = base + 5.6, base + 6.2, base - 1.0
        xc = self.centre
        switch = 10.0
        device_x = xc - 6.0
        pen.pcell("nmos", device_x, base, w=um(switch), l="0.13u", ng=2)
        columns = [device_x + 0.15 + 0.51 * k for k in range(3)]
        gates = [device_x + 0.405 + 0.51 * k for k in range(2)]
        height = switch / 2
        pen.box("GatPoly", gates[0] - 0.15, base - 0.54, gates[1] + 0.15, base - 0.14)
        pen.square("Cont", gates[0], base - 0.34, 0.16)
        pen.box("Metal1", gates[0] - 0.08, base - 0.21, gates[0] + 0.08, vgtop_level)
        pen.stack(gates[0], vgtop_level, "Metal1", "Metal2")
        pen.box("Metal2", xc - 12.0, vgtop_level - 0.15, gates[0] + 0.2, vgtop_level + 0.15)
        pen.label("Metal2", "vgtop", xc - 11.7, vgtop_level)
        for column, level in zip(columns, (vref_level, top_level, vref_level)):
            pen.box("Metal1", column - 0.08, base + height, column + 0.08, level)
            pen.stack(column, level, "Metal1", "Metal2")

        # top plate down to the switch
        pen.box("Metal2", columns[1] - 0.2, top_level - 0.15, xc + 0.2, top_level + 0.15)
        pen.stack(xc, top_level, "Metal2", "Metal5", pad=0.4)
        pen.square("Metal5", xc, top_level, 1.0)
        pen.square("TopVia1", xc, top_level, 0.42)
        pen.box("TopMetal1", xc - 1.0, top_level - 2.5, xc + 1.0, top_level + 0.82)
        for level in (self.cy(ROWS - 1), top_level - 1.5):
            pen.square("TopVia2", xc, level, 0.9)
            pen.square("TopMetal1", xc, level, 2.0)
        self.top_edge = top_level + 3.0
        pen.box("TopMetal2", xc - 1.0, self.cy(ROWS - 1) - 1.0, xc + 1.0, self.top_edge)
        pen.label("TopMetal1", "top", xc - 6.0, self.cy(ROWS - 1))

        # vref from the driver zone, under the left ring column
        left = self.cx(-1) - 0.8
        pen.box("Metal2", left - 0.2, vref_level - 0.15, columns[2] + 0.2, vref_level + 0.15)
        pen.box("Metal2", left - 0.2, LEVELS["psd"]["vref"] - 0.15, left + 0.2, LEVELS["psd"]["vref"] + 0.15)
        pen.box("Metal3", left - 0.15, LEVELS["psd"]["vref"] - 0.2, left + 0.15, vref_level + 0.2)
        pen.cut("Metal2", "Metal3", left, LEVELS["psd"]["vref"])
        pen.cut("Metal2", "Metal3", left, vref_level)

        # substrate tap beside the switch, to the ring's Metal5
        tap_x, tap_y = xc - 9.0, base + 2.0
        pen.pcell("ptap1", tap_x - 0.5, tap_y - 0.5, w="1u", l="1u")
        pen.stack(tap_x, tap_y, "Metal1", "Metal5", pad=0.4)
        pen.box("Metal5", tap_x - 0.5, ring_top + PLATE - 0.1, tap_x + 0.5, tap_y + 0.5)


def draw_cdac(layout, cell):
    cdac = Cdac(layout, cell)
    cdac.draw_array()
    cdac.draw_shield()
    cdac.draw_ring()
    cdac.draw_drivers()
    cdac.draw_buses()
    cdac.draw_sides()
    cdac.draw_top_switch()
    return cdac


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cdac")
    draw_cdac(layout, top)
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/cdac.gds")
