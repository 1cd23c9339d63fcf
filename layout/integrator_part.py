import os

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


# PRIMITIVES
class Pen:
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
        first = METALS.index(bottom) if bottom in METALS else 0
        for layer in METALS[first:METALS.index(top) + 1]:
            if layer in ("TopMetal1", "TopMetal2") or pad == 0:
                continue
            self.rect(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def mos(pen, kind, width, x, y, gate="left", straps=("bottom", "top")):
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
    pen = Pen(layout, cell, x, y)
    mirror = Pen(layout, cell, x, y, axis=middle)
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
            lower = mos(side, "nmos", 1.0, resistor_x, 3.8, gate=gate_side, straps=("bottom",))
            upper = mos(side, "nmos", 1.0, resistor_x, 5.0, gate=gate_side, straps=())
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
            pull_up = mos(side, "pmos", 4.0, pmos_x, 232.0, gate="right" if gate_side == "right" else "left",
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
        switch = mos(side, "nmos", 3.0, 22.0, 228.0, gate="right")
        wire(side, "Metal2", [(23.5, 226.0), (23.5, 228.15)], 0.3)
        wire(side, "Metal2", [(19.5, 226.0), (19.5, 228.66), (22.5, 228.66)], 0.3)
        gate_x, gate_y = switch["gate"]
        side.via("Metal1", "Metal2", gate_x, gate_y)
        wire(side, "Metal2", [(gate_x, gate_y), (gate_x, track["vg1"])], 0.3)
        side.via("Metal2", "Metal3", gate_x, track["vg1"])

        # ns0: top to c2
        switch = mos(side, "nmos", 3.0, 28.0, 228.0, gate="left")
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
    clear = mos(pen, "nmos", 2.0, middle - 1.0, 228.0, gate="left")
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
    low = mos(pen, "nmos", 0.5, inverter_x, 228.0, gate="left")
    high = mos(pen, "pmos", 1.0, inverter_x + 4.0, 228.0, gate="left")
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


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("integrator")
    pins = draw_integrator(layout, top, 0.0, 0.0)
    text_layer = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
                  "TopMetal1": 126, "TopMetal2": 134}
    for net, (layer, box) in pins.items():
        top.shapes(layout.layer(text_layer[layer], 25)).insert(pya.DText(net, box.center().x, box.center().y))
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/integrator.gds")
