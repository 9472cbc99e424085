# Layout of lna60_core from the kit's PCells, with straight wires and vias drawn here

import os
from collections import defaultdict

import pya

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, space and enclosure
CUT_RULES = [(0.19, 0.29, 0.05)] * 4 + [(0.42, 0.42, 0.42), (0.9, 1.06, 0.5)]
MIN_AREA = 0.16

STDCELL_GDS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
SUPPLIES = ("vdd", "vss")
WIDTH = 310.5

# sense and divider unit, 880 ohm at tt
UNIT = 6.545

# The RF devices and their bias sit this far above the ground bus, leaving room for the bypass block.
LIFT = 28.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def metal(self, level, x1, y1, x2, y2):
        self.rect(METALS[level - 1], x1, y1, x2, y2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        step = round(GRID * 1000)
        size, pitch = round(size * 1000), round((size + space) * 1000)
        low_x, low_y, high_x, high_y = (round(value * 1000) for value in (x1, y1, x2, y2))
        columns = max(1, (high_x - low_x - size) // pitch + 1)
        rows = max(1, (high_y - low_y - size) // pitch + 1)
        left = ((low_x + high_x - (columns - 1) * pitch - size) // 2) // step * step
        bottom = ((low_y + high_y - (rows - 1) * pitch - size) // 2) // step * step
        shapes = self.cell.shapes(self.index[layer])
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                shapes.insert(pya.Box(x, y, x + size, y + size))

    def via(self, low, high, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for level in range(low, high + 1):
            grow = 0.0
            if low < level < high and (x2 - x1) * (y2 - y1) < MIN_AREA:
                grow = max(0.0, (0.4 - min(x2 - x1, y2 - y1)) / 2)
            self.metal(level, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        for level in range(low, high):
            size, space, margin = CUT_RULES[level - 1]
            self.cuts(CUTS[level - 1], x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

    def hwire(self, level, x1, x2, y, width):
        self.metal(level, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, level, x, y1, y2, width):
        self.metal(level, x - width / 2, y1, x + width / 2, y2)

    def label(self, level, text, box):
        number = LAYERS[METALS[level - 1]][0]
        self.metal(level, *box)
        self.cell.shapes(self.layout.layer(number, 2)).insert(pya.DBox(*box))
        centre = pya.DBox(*box).center()
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, centre.x, centre.y))

    def pcell(self, name, params, x, y, turn=0, mirror=False):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.DCplxTrans(1, turn, mirror, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
        return variant, trans

    def boxes(self, variant, trans, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        found = set()
        if index is None:
            return []
        shapes = variant.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                box = shape.dbbox().transformed(shapes.dtrans()).transformed(trans)
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            shapes.next()
        return sorted(found)


class Part:
    def __init__(self, pins, right, top):
        self.pins, self.right, self.top = pins, right, top


def transistor(sheet, kind, x, y, finger, length, strips, gate, rail, rail_top):
    """A kit MOS whose source and drain strips carry the nets given, left to right. Strips on the
    rail's net run down to it, the others and the gate strap get a via for a drop upwards."""
    fingers = len(strips) - 1
    params = {"w": f"{finger * fingers:.6g}u", "l": f"{length:.6g}u", "ng": str(fingers)}
    variant, trans = sheet.pcell(kind, params, x, y)
    active = max(sheet.boxes(variant, trans, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    left, bottom, right, top = active
    metal = [box for box in sheet.boxes(variant, trans, "Metal1") if box[1] >= bottom - 1e-6]
    gates = sheet.boxes(variant, trans, "GatPoly")
    assert len(metal) == fingers + 1 and len(gates) == fingers, (kind, params)
    pins = []

    # gate strap with its contact row
    end = right + 0.75
    for box in gates:
        sheet.rect("GatPoly", box[0], top, box[2], top + 0.3)
    sheet.rect("GatPoly", gates[0][0], top + 0.25, end, top + 0.55)
    sheet.cuts("Cont", gates[0][0] + 0.07, top + 0.32, end - 0.07, top + 0.48, 0.16, 0.2)
    sheet.rect("Metal1", gates[0][0], top + 0.27, end, top + 0.53)
    sheet.rect("Via1", end - 0.24, top + 0.305, end - 0.05, top + 0.495)
    pins.append((gate, end - 0.145, top + 0.4))

    # strips
    for box, net in zip(metal, strips):
        centre = (box[0] + box[2]) / 2
        if net == rail:
            sheet.rect("Metal1", box[0], rail_top, box[2], bottom)
        else:
            sheet.rect("Metal1", centre - 0.105, top - 0.345, centre + 0.105, top - 0.055)
            sheet.rect("Via1", centre - 0.095, top - 0.295, centre + 0.095, top - 0.105)
            pins.append((net, centre, top - 0.2))
    return Part(pins, end, top + 0.53)


def inverter(sheet, cell, x, y, source, output):
    sheet.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    sheet.rect("Via1", x + 0.37, y + 1.59, x + 0.56, y + 1.78)
    sheet.rect("Via1", x + 0.875, y + 2.805, x + 1.065, y + 2.995)
    return Part([(source, x + 0.465, y + 1.685), (output, x + 0.97, y + 2.9)], x + 1.44, y + 4.17)


def resistor(sheet, x, y, upper, lower):
    sheet.pcell("rppd", {"w": "2u", "l": f"{UNIT:.6g}u"}, x, y)
    sheet.rect("Via1", x + 0.405, y + UNIT + 0.185, x + 0.595, y + UNIT + 0.375)
    sheet.rect("Via1", x + 1.405, y - 0.375, x + 1.595, y - 0.185)
    return Part([(upper, x + 0.5, y + UNIT + 0.28), (lower, x + 1.5, y - 0.28)], x + 2.2, y + UNIT + 0.61)


def folded(sheet, x, y, upper, lower, length, segments):
    """A narrow rppd of the given length as a chain of segments, both ends at the top."""
    first, last = rppd_chain(sheet, x, y, 0.5, length, segments, 1.5)
    pins = []
    for net, box in ((upper, first), (lower, last)):
        centre = (box[0] + box[2]) / 2
        sheet.rect("Via1", centre - 0.095, box[1] + 0.055, centre + 0.095, box[1] + 0.245)
        pins.append((net, centre, box[1] + 0.15))
    return Part(pins, x + 1.5 * (segments - 1) + 0.5, last[3])


def alternate(outer, inner, fingers):
    return [outer if index % 2 == 0 else inner for index in range(fingers + 1)]


def interleave(outer, inner, fingers):
    strips = []
    for index in range(fingers + 1):
        strips.append(outer if index % 2 == 0 else inner[index // 2])
    return strips


class Channel:
    """Metal3 tracks over a device row. Pins drop to their net's track on Metal2, and spines
    (Metal4) or supply stripes (Metal2) meet the track where it is linked."""

    PITCH = 0.6

    def __init__(self, pins):
        self.pins = pins
        self.links = []

    def nets(self):
        return {net for net, _, _ in self.pins}

    def link(self, net, x, level):
        self.links.append((net, x, level))

    def tracks(self):
        spans = {}
        for net, x, *_ in self.pins + self.links:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        ends, chosen = [], {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            for index, end in enumerate(ends):
                if end + 1.0 < low:
                    break
            else:
                index = len(ends)
                ends.append(None)
            ends[index] = high
            chosen[net] = (index, low, high)
        return chosen, len(ends)

    def height(self):
        return 0.5 + self.tracks()[1] * self.PITCH

    def draw(self, sheet, bottom):
        chosen, _ = self.tracks()
        heights = {}
        for net, (index, low, high) in chosen.items():
            heights[net] = bottom + 0.45 + index * self.PITCH
            sheet.hwire(3, low - 0.25, high + 0.25, heights[net], 0.3)
        for net, x, y in self.pins:
            sheet.vwire(2, x, y - 0.145, heights[net] + 0.145, 0.22)
            sheet.rect("Via2", x - 0.095, heights[net] - 0.095, x + 0.095, heights[net] + 0.095)
        for net, x, level in self.links:
            cut = "Via3" if level == 4 else "Via2"
            sheet.rect(cut, x - 0.095, heights[net] - 0.095, x + 0.095, heights[net] + 0.095)
        return heights


class Column:
    """The low-frequency area: rows of devices, each with a channel above it, built from the
    south edge up. Nets that leave a channel run on Metal4 spines in a corridor on the west
    side, and the supplies on two Metal2 stripes west of that."""

    STRIPES = {"vss": (0.0, 2.0), "vdd": (3.0, 5.0)}
    CORRIDOR = 6.0

    def __init__(self, sheet, inverter_cell, rows, pins, spines=None):
        self.sheet, self.inverter_cell, self.rows = sheet, inverter_cell, rows
        self.pins = pins
        self.spine_x = dict(spines or {})
        self.spine_y = defaultdict(list)
        self.well_top = None

        # corridor slots, shared by spines whose rows do not overlap
        rows_of = defaultdict(list)
        for index, (kind, devices) in enumerate(rows):
            for net in self.row_nets(kind, devices):
                rows_of[net].append(index)
        for net in pins:
            rows_of[net].append(-1)
        wanted = [net for net in rows_of if len(rows_of[net]) > 1 and net not in SUPPLIES and net not in self.spine_x]
        slots = []
        for net in sorted(wanted, key=lambda net: (min(rows_of[net]), net)):
            first, last = min(rows_of[net]), max(rows_of[net])
            for index, end in enumerate(slots):
                if end < first:
                    break
            else:
                index = len(slots)
                slots.append(None)
            slots[index] = last
            self.spine_x[net] = self.CORRIDOR + 0.3 + index * 0.6
        self.start = snap(self.CORRIDOR + len(slots) * 0.6 + 1.5)

    @staticmethod
    def rail_of(kind):
        return {"n": "vss", "p": "vdd"}.get(kind)

    def row_nets(self, kind, devices):
        nets = set()
        for device in devices:
            if device[0] == "mos":
                nets.update(net for net in device[3] if net != self.rail_of(kind))
                nets.add(device[4])
            else:
                nets.update(device[1:3])
        return nets

    def rail(self, net, y1, y2, right):
        stripe = self.STRIPES[net]
        self.sheet.rect("Metal1", stripe[0], y1, right, y2)
        self.sheet.via(1, 2, stripe[0] + 0.1, y1, stripe[1] - 0.1, y2)

    def row(self, kind, devices, y):
        sheet, parts, x = self.sheet, [], self.start
        active = y + (1.0 if kind in ("res", "inv") else 1.8)
        for device in devices:
            x = snap(x)
            if device[0] == "mos":
                _, finger, length, strips, gate = device
                part = transistor(sheet, {"n": "nmos", "p": "pmos"}[kind], x, active, finger, length, strips, gate,
                                  self.rail_of(kind), y + 1.0)
                x = part.right + 1.0
            elif device[0] == "inv":
                part = inverter(sheet, self.inverter_cell, x, y + 0.5, device[1], device[2])
                x = part.right
            elif device[0] == "chain":
                part = folded(sheet, x, active, *device[1:])
                x = part.right + 0.8
            else:
                part = resistor(sheet, x, active, device[1], device[2])
                x = part.right + 0.8
            parts.append(part)
        right = max(part.right for part in parts) + 0.5
        top = max(part.top for part in parts)

        # rails, taps and wells
        if kind == "n":
            sheet.pcell("ptap1", {"w": f"{right - self.start + 0.5:.6g}u", "l": "1u"}, self.start - 0.5, y)
            self.rail("vss", y, y + 1.0, right)
        elif kind == "p":
            sheet.pcell("ntap1", {"w": f"{right - self.start + 0.5:.6g}u", "l": "1u"}, self.start - 0.5, y)
            self.rail("vdd", y, y + 1.0, right)
            # The tap keeps 1.3 um inside the well, so that its nBuLay lies within the one the deck
            # derives from a wide well. A tap near the well's corner trips NBL.a.
            bottom = self.well_top if self.well_top is not None else y - 1.3
            sheet.rect("NWell", self.start - 1.8, bottom, right + 1.3, top + 0.3)
            sheet.rect("pSD", self.start - 0.2, active - 0.3, right, top + 0.3)
        elif kind == "inv":
            self.rail("vss", y + 0.28, y + 0.72, self.start)
            self.rail("vdd", y + 4.06, y + 4.5, self.start)
        self.well_top = top + 0.3 if kind == "p" else None
        return [pin for part in parts for pin in part.pins], top, right

    def build(self, y):
        sheet = self.sheet
        self.right = 0.0
        for kind, devices in self.rows:
            pins, top, right = self.row(kind, devices, y)
            self.right = max(self.right, right)
            channel = Channel(pins)
            for net in channel.nets():
                if net in self.spine_x:
                    channel.link(net, self.spine_x[net], 4)
                elif net in SUPPLIES:
                    channel.link(net, sum(self.STRIPES[net]) / 2, 2)
            heights = channel.draw(sheet, top + 0.4)
            for net, height in heights.items():
                self.spine_y[net].append(height)
            y = top + 0.4 + channel.height() + 0.5
        self.top = y
        return y

    def spines(self, ends):
        for net, x in self.spine_x.items():
            heights = self.spine_y[net] + ([ends[net]] if net in ends else [])
            assert heights, net
            self.sheet.vwire(4, x, min(heights) - 0.2, max(heights) + 0.2, 0.3)


def mos(finger, length, strips, gate):
    return ("mos", finger, length, strips, gate)


def dealt(count, chosen, special, other):
    return [special if index in chosen else other for index in range(count)]


def sense_rows(stage, layout):
    diode, mirror = f"tst{stage}", f"sink{stage}"
    rows = []
    for fingers, chosen in layout:
        odd = (fingers + 1) // 2
        rows.append(("n", [mos(1.0, 8.0, interleave("vss", dealt(odd, chosen, mirror, diode), fingers), diode)]))
    return rows


def resistor_array():
    strings = {
        "divider": ["vdd", "da", "db", "dc", "edge_lo", "de", "edge_hi"],
        "sense1": ["vdd", "r1a", "r1b", "r1c", "r1d", "sense1"],
        "sense2": ["vdd", "r2a", "r2b", "r2c", "r2d", "sense2"],
        "sense3": ["vdd", "r3a", "r3b", "r3c", "r3d", "sense3"],
    }
    pattern = ["divider", "sense1", "sense2", "sense3", "divider", "sense1", "sense2", "sense3", "divider",
               "sense1", "sense2", "sense3", "divider", "sense3", "sense2", "sense1", "divider", "sense3", "sense2",
               "sense1", "divider"]
    used = defaultdict(int)
    units = [("res", "vss", "vss")]
    for name in pattern:
        chain = strings[name]
        step = used[name]
        units.append(("res", chain[step], chain[step + 1]))
        used[name] += 1
    units.append(("res", "vss", "vss"))
    assert all(used[name] == len(chain) - 1 for name, chain in strings.items())

    # Units under the taps only set the mirrors' drains, so they sit outside the matched array.
    for chain in (["edge_hi", "dg", "sinkc"], ["sense1", "r1f", "r1g", "sink1"], ["sense2", "r2f", "r2g", "sink2"],
                  ["sense3", "r3f", "r3g", "sink3"]):
        units += [("res", upper, lower) for upper, lower in zip(chain, chain[1:])]

    # test switch gate bias
    units.append(("chain", "testbias", "testb", 62.0, 10))
    return units


def low_frequency_rows():
    small = 0.13
    rows = []

    # kit inverters
    rows.append(("inv", [("inv", "sel0", "sel0b"), ("inv", "sel1", "sel1b"), ("inv", "sel2", "sel2b"),
                         ("inv", "sel_hi", "sel_hib"), ("inv", "pd", "pdb"), ("inv", "test_en", "testb"),
                         ("inv", "second", "cmp")]))

    # NMOS switches and two sinks
    rows.append(("n", [
        mos(1.0, small, ["plus", "sense1"], "sel0"), mos(1.0, small, ["plus", "sense2"], "sel1"),
        mos(1.0, small, ["plus", "sense3"], "sel2"), mos(1.0, small, ["minus", "edge_hi"], "sel_hi"),
        mos(1.0, small, ["minus", "edge_lo"], "sel_hib"),
        mos(1.0, small, ["vss", "tst1"], "testb"), mos(1.0, small, ["vss", "tst2"], "testb"),
        mos(1.0, small, ["vss", "tst3"], "testb"), mos(1.0, small, ["vss", "icmp"], "testb"),
        mos(2.0, small, ["vss", "iref"], "pd"),
        mos(10.0, small, ["on1", "gate1"], "vdd"), mos(10.0, small, ["on2", "gate2"], "vdd"),
        mos(10.0, small, ["on3", "gate3"], "vdd"), mos(10.0, small, ["enable", "gatec"], "test_en"),
        mos(2.0, 4.0, alternate("vss", "on3", 5), "iref"), mos(2.0, 4.0, alternate("vss", "enable", 5), "iref"),
    ]))

    # PMOS switches, pull-ups and loads
    rows.append(("p", [
        mos(2.0, small, ["plus", "sense1"], "sel0b"), mos(2.0, small, ["plus", "sense2"], "sel1b"),
        mos(2.0, small, ["plus", "sense3"], "sel2b"), mos(2.0, small, ["minus", "edge_hi"], "sel_hib"),
        mos(2.0, small, ["minus", "edge_lo"], "sel_hi"),
        mos(1.0, small, ["vdd", "plus"], "test_en"), mos(1.0, small, ["vdd", "first"], "test_en"),
        mos(1.0, small, ["vdd", "second"], "test_en"),
        mos(2.0, small, ["vdd", "gate1"], "pdb"), mos(2.0, small, ["vdd", "gate2"], "pdb"),
        mos(2.0, small, ["vdd", "gate3"], "pdb"), mos(2.0, small, ["vdd", "gatec"], "pdb"),
        mos(2.0, small, ["vdd", "gatec"], "test_en"),
        mos(10.0, 1.0, interleave("vdd", ["load", "first", "first", "load"], 8), "load"),
        mos(10.0, 1.0, alternate("vdd", "second", 8), "first"),
    ]))

    # input pair and reference diode
    dummy = mos(4.0, 2.0, ["vss", "vss"], "vss")
    plus, minus = mos(4.0, 2.0, ["tail", "load"], "plus"), mos(4.0, 2.0, ["tail", "first"], "minus")
    rows.append(("n", [dummy, plus, minus, minus, plus, dummy,
                       mos(2.0, 4.0, alternate("vss", "on1", 5), "iref"),
                       mos(2.0, 4.0, alternate("vss", "iref", 5), "iref"),
                       mos(2.0, 4.0, alternate("vss", "on2", 5), "iref")]))

    # comparator current mirrors
    for first, second in (("icmp", "sinkc"), ("tail", "second")):
        rows.append(("n", [mos(1.0, 8.0, interleave("vss", [first, second] * 2 + [first], 10), "icmp")]))
        rows.append(("n", [mos(1.0, 8.0, interleave("vss", [second, first] * 2 + [second], 10), "icmp")]))

    # sense diodes with their mirrors
    rows += sense_rows(1, [(14, set()), (14, {1, 5}), (14, {3}), (14, {1, 5}), (13, set())])
    rows += sense_rows(2, [(15, set()), (15, {1, 5}), (15, {3}), (15, {1, 5}), (14, set())])
    rows += sense_rows(3, [(15, {3}), (15, {1, 5}), (15, {3}), (14, {3})])

    # sense and divider resistors
    rows.append(("res", resistor_array()))

    # stage diodes and legs
    def stage(gate, leg, fingers, chosen):
        return mos(16.0, 2.0, interleave("vdd", dealt((fingers + 1) // 2, chosen, gate, leg), fingers), gate)

    rows.append(("p", [stage("gate2", "leg2", 37, {3, 9, 15, 18})]))
    rows.append(("p", [stage("gate2", "leg2", 38, {5, 12})]))
    rows.append(("p", [stage("gate1", "leg1", 35, {3, 9, 15})]))
    rows.append(("p", [stage("gate1", "leg1", 35, {5, 11, 17})]))
    rows.append(("p", [stage("gate3", "leg3", 31, {2, 7, 12, 15}), stage("gatec", "legc", 21, {0, 3, 5, 6, 9, 10}),
                       mos(16.0, 2.0, ["vdd", "testbias", "vdd"], "gatec")]))

    # normal and test steering
    rows.append(("p", [stage("gate3", "leg3", 29, {4, 10}),
                       mos(10.0, small, alternate("leg1", "ref1", 12), "test_en"),
                       mos(10.0, small, alternate("leg1", "tst1", 12), "testbias"),
                       mos(10.0, small, alternate("leg2", "ref2", 12), "test_en"),
                       mos(10.0, small, alternate("leg2", "tst2", 12), "testbias"),
                       mos(10.0, small, alternate("leg3", "ref3", 12), "test_en"),
                       mos(10.0, small, alternate("leg3", "tst3", 12), "testbias"),
                       mos(10.0, small, alternate("legc", "icmp", 2), "testb")]))
    return rows


LOW_PINS = ["iref", "pd", "test_en", "sel0", "sel1", "sel2", "sel_hi", "cmp"]


class Hbt:
    """A kit npn13G2 with its substrate ring contacted on the left and right. The upper and lower
    sides are left bare, so that the collector and the base comb can leave across them."""

    def __init__(self, sheet, x, y, emitters):
        self.sheet, self.x, self.y = sheet, x, y
        variant, trans = sheet.pcell("npn13G2", {"Nx": str(emitters)}, x, y)
        bars = [box for box in sheet.boxes(variant, trans, "Metal1") if box[2] - box[0] > 1.0]
        self.collector = max(bars, key=lambda box: box[1])
        self.base = min(bars, key=lambda box: box[1])
        self.emitter = sheet.boxes(variant, trans, "Metal2")[0]
        span = (emitters - 1) * 1.85
        self.left, self.right = x - 3.15, x + span + 3.15
        self.bottom, self.top = y - 3.13, y + 3.58
        self.centre = x + span / 2

        # ring contacts
        for x1, x2 in ((self.left, self.left + 0.5), (self.right - 0.5, self.right)):
            sheet.cuts("Cont", x1 + 0.17, self.bottom + 0.17, x2 - 0.17, self.top - 0.17, 0.16, 0.2)
            sheet.rect("Metal1", x1, self.bottom, x2, self.top)

    def collector_strap(self):
        left, bottom, right, top = self.collector
        self.sheet.cuts("Via1", left + 0.1, bottom + 0.025, right - 0.1, bottom + 0.215, 0.19, 0.29)
        high = max(top, bottom + 0.47)
        self.sheet.metal(2, left, bottom + 0.02, right, high)
        return (left, bottom + 0.02, right, high)

    def teeth(self):
        count = max(1, round((self.collector[2] - self.collector[0]) / 1.85))
        step = (self.collector[2] - self.collector[0]) / count
        return [self.collector[0] + (index + 0.5) * step for index in range(count)]

    def collector_teeth(self):
        """Metal2 teeth from the collector bar up to a Metal2 bar along the ring's upper side.
        Teeth rather than a full strap keep the collector's metal away from the emitter's."""
        left, bottom, right, top = self.collector
        sheet = self.sheet
        for centre in self.teeth():
            sheet.rect("Via1", centre - 0.095, bottom + 0.025, centre + 0.095, bottom + 0.215)
            sheet.metal(2, centre - 0.3, bottom + 0.02, centre + 0.3, self.top)
        sheet.metal(2, left, self.top - 0.5, right, self.top)
        return (left, self.top - 0.5, right, self.top)

    def collector_stack(self, level):
        strap = self.collector_strap()
        if level > 2:
            self.sheet.via(2, level, *strap)
        return strap

    def base_comb(self):
        left, bottom, right, top = self.base
        sheet = self.sheet
        for centre in self.teeth():
            sheet.rect("Via1", centre - 0.095, bottom + 0.025, centre + 0.095, bottom + 0.215)
            sheet.metal(2, centre - 0.3, self.bottom, centre + 0.3, top - 0.02)
        comb = (left, self.bottom, right, self.bottom + 0.5)
        sheet.metal(2, *comb)
        return comb


class RfMim:
    """A kit cap_rfcmim with a square plate, placed by the lower left corner of its ground frame.
    Its boxes (frame, PLUS pin on TopMetal1, MINUS pin on Metal5) are in the cell's coordinates."""

    RING = 5.6

    def __init__(self, sheet, x, y, width, feed, turn=0, mirror=False):
        params = {"w": f"{width:.6g}u", "l": f"{width:.6g}u", "wfeed": f"{feed:.6g}u"}
        offset = (width - feed) / 2
        outer = width + self.RING
        local = {
            "frame": (-self.RING, -self.RING, outer, outer),
            "plus": (-self.RING, offset, -self.RING + 2.0, offset + feed),
            "minus": (outer - 2.0, offset, outer, offset + feed),
        }
        turned = pya.DCplxTrans(1, turn, mirror, 0, 0)
        boxes = {name: pya.DBox(*box).transformed(turned) for name, box in local.items()}
        shift = pya.DVector(x - boxes["frame"].left, y - boxes["frame"].bottom)
        sheet.pcell("rfcmim", params, shift.x, shift.y, turn, mirror)
        for name, box in boxes.items():
            moved = box.moved(shift)
            setattr(self, name, tuple(snap(value) for value in (moved.left, moved.bottom, moved.right, moved.top)))


def rppd(sheet, x, y, width, length):
    sheet.pcell("rppd", {"w": f"{width:.6g}u", "l": f"{length:.6g}u"}, x, y)
    lower = (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
    upper = (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)
    return lower, upper


def rppd_chain(sheet, x, y, width, length, segments, pitch):
    """An rppd split into an even number of equal segments in series, both ends at the top."""
    piece = length / segments
    ends = []
    for index in range(segments):
        lower, upper = rppd(sheet, x + index * pitch, y, width, piece)
        ends.append((lower, upper))
    for index in range(segments - 1):
        side = 0 if index % 2 == 0 else 1
        a, b = ends[index][side], ends[index + 1][side]
        sheet.rect("Metal1", a[0], a[1], b[2], a[3])
    return ends[0][1], ends[-1][1]


def stage_bias(sheet, reference, feed_x, base_top, chain_x, chain_length, bottom, ref_level):
    """Base feed up to the RF device's base comb, and the reference's base resistor chain."""
    lower, upper = rppd(sheet, feed_x, bottom + 25.5, 0.5, 7.6)
    sheet.via(1, 2, upper[0], upper[1], upper[2], upper[3])
    sheet.metal(2, upper[0], upper[1], upper[2], base_top)
    sheet.via(1, 3, lower[0], lower[1], lower[2], lower[3])
    sheet.metal(3, lower[0], ref_level - 0.25, lower[2], lower[3])

    first, last = rppd_chain(sheet, chain_x, ref_level - 0.4 - chain_length / 4, 0.5, chain_length, 4, 1.5)
    sheet.via(1, 3, first[0], first[1], first[2], first[3])
    sheet.metal(3, feed_x, ref_level - 0.25, first[2], ref_level + 0.25)

    drop = reference.collector_stack(3)
    sheet.metal(3, reference.x - 0.75, ref_level - 0.25, reference.x - 0.25, drop[3])
    comb = reference.base_comb()
    route_up(sheet, (reference.x + 0.35, comb[1]), last, bottom + 31.5)


def radio_row(sheet, bottom, width):
    """Returns where each reference node waits for its Metal4 spine, as (x, y)."""
    base = bottom + LIFT
    yh, north = base + 40.0, base + 52.65
    low_in, high_in = base + 34.6, base + 36.24
    ref_level = base + 24.0
    landings = {}

    # ground bus with its substrate tie
    sheet.pcell("ptap1", {"w": f"{width - 2.0:.6g}u", "l": "1u"}, 1.0, bottom + 1.0)
    sheet.via(1, 2, 0.0, bottom + 0.5, width, bottom + 2.5)

    # Columns start their cuts above the bus, since two cut arrays on different pitches merge into
    # odd shapes where they overlap.
    def column(x1, x2, top=yh + 3.58):
        sheet.metal(1, x1, bottom + 0.5, x2, top)
        sheet.via(1, 2, x1, bottom + 2.8, x2, top)
        sheet.metal(2, x1, bottom + 0.5, x2, top)

    # A row of one-emitter devices 7.85 um apart, emitters to ground on one Metal2 strap. Between
    # two rings Metal1 runs up from the bus, and Metal2 stops short of the row's base bar.
    def grounded_row(x, count):
        row = [Hbt(sheet, x + 7.85 * index, yh, 1) for index in range(count)]
        for device, neighbour in zip(row, row[1:]):
            x1, x2 = device.right - 0.5, neighbour.left + 0.5
            sheet.metal(1, x1, bottom + 0.5, x2, device.top)
            sheet.via(1, 2, x1, bottom + 2.8, x2, device.bottom - 0.3)
            sheet.via(1, 2, x1, device.emitter[1], x2, device.emitter[3])
        sheet.metal(2, row[0].left, row[0].emitter[1], row[-1].right, row[0].emitter[3])
        return row

    # Collectors on a Metal2 bar along the rings' upper sides, and one via stack up from the bar
    # outside the rings. A stack from every device added about 6 fF at Q3's collector.
    def collector_bar(row, x, level, stack_width):
        for device in row:
            device.collector_teeth()
        top = row[0].top
        sheet.metal(2, row[0].collector[0], top - 0.5, row[-1].collector[2], top + 0.5)
        sheet.via(2, level, x - stack_width / 2, top + 0.4, x + stack_width / 2, top + 2.4)
        return top + 0.4

    # bases on a Metal2 bar along the rings' lower sides
    def base_bar(row):
        combs = [device.base_comb() for device in row]
        sheet.metal(2, combs[0][0], combs[0][1], combs[-1][2], combs[0][3])
        return combs[0][3]

    # Main stage, Cf hung under the input line with its feed on it. The frame sits 0.05 um in from
    # the west edge, because its pSD ring reaches 0.03 um past the frame.
    cf = RfMim(sheet, 0.05, high_in - 23.2, 12.0, 12.0, turn=270)
    sheet.metal(5, 0.0, cf.minus[1], cf.minus[2], cf.minus[3])
    sheet.label(5, "fb", (0.0, cf.minus[1], 0.6, cf.minus[3]))
    q1 = grounded_row(cf.frame[2] + 6.05, 10)
    qref1 = Hbt(sheet, q1[-1].right + 4.7, yh, 1)
    column(cf.frame[2], q1[0].left + 0.5)
    column(q1[-1].right - 0.5, qref1.left + 0.5)
    column(qref1.right - 0.5, qref1.right + 1.7)
    sheet.metal(2, qref1.left, qref1.emitter[1], qref1.right, qref1.emitter[3])

    # x leaves from the middle of the bar, between the fifth and sixth devices
    middle = (q1[4].x + q1[5].x) / 2
    stack = collector_bar(q1, middle, 5, 3.0)
    sheet.metal(5, middle - 1.5, stack, middle + 1.5, north)
    sheet.label(5, "x", (middle - 1.5, north - 0.6, middle + 1.5, north))

    # Two drops from the input line, each in the middle of five devices, hold the base bar's
    # series resistance near the single device's, about 0.3 ohm. One drop in the middle reads
    # 1.1 fF less at in but about 1.2 ohm, worth 0.08 dB of NF at tt, which the
    # capacitance-only extraction does not show.
    base_top = base_bar(q1)
    for device in (q1[2], q1[7]):
        sheet.via(2, 6, device.x - 1.0, low_in, device.x + 1.0, base_top)

    stage_bias(sheet, qref1, q1[-1].right - 4.0, base_top, qref1.right + 2.2, 78.5, base, ref_level)
    landings["ref1"] = (q1[-1].right + 0.75, ref_level)

    # input line
    ca = RfMim(sheet, qref1.right + 7.7, base + 27.4, 14.0, 14.0)
    sheet.metal(6, 0.0, low_in, ca.plus[2], high_in)
    sheet.label(6, "in", (0.0, low_in, 1.64, high_in))

    # aux stage
    q2 = grounded_row(ca.frame[2] + 6.15, 6)
    qref2 = Hbt(sheet, q2[-1].right + 4.7, yh, 1)
    column(ca.frame[2], q2[0].left + 0.5)
    column(q2[-1].right - 0.5, qref2.left + 0.5)
    column(qref2.right - 0.5, qref2.right + 1.7)
    sheet.metal(2, qref2.left, qref2.emitter[1], qref2.right, qref2.emitter[3])

    # Ca's strap drops onto the bar at the third device rather than at the west end. That holds
    # the bar's series resistance near the single device's (0.7 ohm against 2.1, or 0.04 dB of
    # NF at tt) for 1.3 fF more at the base.
    base_top = base_bar(q2)
    third_device = q2[2]
    sheet.via(2, 5, third_device.x - 1.0, base + 35.0, third_device.x + 1.0, base_top)
    sheet.metal(5, ca.minus[0], base + 35.0, third_device.x + 1.0, base + 37.0)

    stage_bias(sheet, qref2, q2[-1].base[2] - 1.5, base_top, qref2.right + 2.3, 47.0, base, ref_level)
    landings["ref2"] = (q2[-1].right + 0.75, ref_level)

    # summing caps, mirrored so that their lower plates meet between them
    cy = RfMim(sheet, qref2.right + 7.8, base + 27.4, 14.0, 14.0)
    cx = RfMim(sheet, cy.frame[2], base + 27.4, 14.0, 14.0, turn=180, mirror=True)
    sheet.metal(1, qref2.right + 1.7, yh, cy.frame[0], yh + 1.0)  # frames to ground

    # y leaves from the east end of its bar, nearest Cy, to keep the TopMetal1 run short
    east = q2[-1].x
    collector_bar(q2, east, 6, 2.0)
    sheet.metal(6, east - 1.0, base + 44.6, cy.plus[2], base + 46.24)
    sheet.metal(6, east - 1.0, base + 44.6, east + 1.0, north)
    sheet.label(6, "y", (east - 1.0, north - 1.64, east + 1.0, north))
    sheet.metal(6, cx.plus[0], cx.plus[3], cx.plus[2], north)
    sheet.label(6, "xs", (cx.plus[0], north - 1.64, cx.plus[2], north))

    # Summing stage. Q3 is a row of five one-emitter devices, so that the kit's area draw
    # averages over five instances. The Metal1 between rings grounds them and stops below the
    # emitter strap, to keep s off vss.
    qref3 = Hbt(sheet, cx.frame[2] + 7.1, yh, 1)
    q3 = [Hbt(sheet, qref3.right + 4.7 + 7.85 * index, yh, 1) for index in range(5)]
    assert q3[-1].right <= width - 2.5, q3[-1].right
    block_top = bottom + 2.5 + 2 * 20.4
    sheet.metal(1, qref3.right - 0.5, block_top - 2.0, q3[0].left + 0.5, yh + 3.58)
    for device, neighbour in zip(q3, q3[1:]):
        sheet.metal(1, device.right - 0.5, block_top - 2.0, neighbour.left + 0.5, neighbour.bottom + 1.0)

    # collectors on a Metal2 bar that runs on to the east edge
    bars = [device.collector_teeth() for device in q3]
    sheet.metal(2, bars[0][0], bars[0][1], width, bars[0][3] + 0.5)
    sheet.label(2, "o", (width - 0.6, bars[0][1], width, bars[0][3] + 0.5))

    # emitters to s
    emitter = q3[0].emitter
    sheet.metal(2, qref3.right, emitter[1], width, emitter[3])
    sheet.label(2, "s", (width - 0.6, emitter[1], width, emitter[3]))
    sheet.via(2, 4, qref3.right + 0.1, emitter[1], q3[0].left - 0.1, emitter[3])
    joint = cy.minus[2]
    sheet.metal(4, joint - 1.5, emitter[1], q3[0].left - 0.1, emitter[3])
    sheet.via(4, 5, joint - 1.5, emitter[1], joint + 1.5, emitter[3])

    # Bases on one Metal2 bar, dropped from the bypass plane at every device but the first,
    # whose comb carries the base feed.
    combs = [device.base_comb() for device in q3]
    sheet.metal(2, combs[0][0], combs[0][1], combs[-1][2], combs[0][3])
    for device in q3[1:]:
        sheet.via(2, 7, device.centre - 1.2, base + 33.0, device.centre + 1.2, combs[0][3])
    comb = combs[0]
    comb_top = comb[3]

    third = base + 32.45
    feed_x = comb[0] + 0.3
    lower, upper = rppd(sheet, feed_x, base + 33.28, 0.5, 1.69)
    sheet.via(1, 2, upper[0], upper[1], upper[2], upper[3])
    sheet.metal(2, upper[0], upper[1], upper[2], comb[3])
    sheet.via(1, 3, lower[0], lower[1], lower[2], lower[3])
    sheet.metal(3, lower[0], third - 0.25, lower[2], lower[3])

    first, last = rppd_chain(sheet, qref3.x - 1.55, third - 1.0 - 7.74, 0.5, 15.48, 2, 1.5)
    sheet.via(1, 3, first[0], first[1], first[2], first[3])
    sheet.metal(3, first[0], first[1], first[2], third)
    sheet.metal(3, qref3.x - 4.35, third - 0.25, feed_x + 0.5, third + 0.25)
    drop = qref3.collector_stack(3)
    sheet.metal(3, qref3.x - 0.75, third - 0.25, qref3.x - 0.25, drop[3])
    comb = qref3.base_comb()
    sheet.via(1, 2, last[0], last[1], last[2], last[3])
    sheet.metal(2, last[0], last[1], last[2], comb[3])

    # ref3 comes up west of the bypass block and runs east above it
    spine, level = qref3.x - 56.95, block_top + 1.3
    sheet.metal(3, spine - 0.25, level - 0.25, qref3.x - 3.85, level + 0.25)
    sheet.metal(3, qref3.x - 4.35, level - 0.25, qref3.x - 3.85, third)
    landings["ref3"] = (spine, level)

    # reference emitter resistor
    left = qref3.left - 12.4
    lower, upper = rppd(sheet, left, base + 16.5, 10.0, 8.05)
    tap = left + 9.2
    sheet.metal(2, tap, qref3.emitter[1], qref3.emitter[2], qref3.emitter[3])
    sheet.via(1, 2, tap, upper[1], tap + 0.5, upper[3])
    sheet.metal(2, tap, upper[1], tap + 0.5, qref3.emitter[3])
    sheet.metal(1, lower[0], block_top - 1.0, lower[0] + 1.0, lower[3])

    # Base bypass: two rows of four under Q3, every PLUS feed up to a TopMetal2 plane whose
    # strips drop onto the base bar, every MINUS feed down to its own frame. The PCell leaves a
    # gap in the frame under MINUS, which the stack's Metal1 fills. Strips rather than one plate
    # keep the merged TopMetal2 under the kit's 30 um width limit without slits.
    west = width - 2.5 - 4 * 20.4
    for row in range(2):
        for index in range(4):
            cap = RfMim(sheet, west + 20.4 * index, bottom + 2.5 + 20.4 * row, 9.2, 8.0, turn=270)
            sheet.via(1, 5, *cap.minus)
            x1, y1, x2, y2 = cap.plus
            sheet.cuts("TopVia2", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, 0.9, 1.06)
    sheet.metal(7, west, bottom + 2.5 + 18.4, width - 2.5, block_top)
    for device in q3[1:]:
        sheet.metal(7, device.centre - 2.5, block_top - 1.0, device.centre + 2.5, comb_top)
    return landings


def route_up(sheet, start, terminal, level):
    x, y = start
    centre = (terminal[0] + terminal[2]) / 2
    sheet.metal(2, x - 0.25, level - 0.25, x + 0.25, y + 0.5)
    sheet.via(2, 3, x - 0.25, level - 0.25, x + 0.25, level + 0.25)
    sheet.metal(3, x - 0.25, level - 0.25, centre + 0.25, level + 0.25)
    sheet.via(1, 3, terminal[0], terminal[1], terminal[2], terminal[3])
    sheet.metal(3, centre - 0.25, terminal[1], centre + 0.25, level + 0.25)


def build(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("lna60_core")
    sheet = Sheet(layout, top)

    # kit inverter from the standard-cell GDS
    kit = pya.Layout()
    kit.read(os.path.expandvars(STDCELL_GDS))
    inverter_cell = layout.create_cell("sg13g2_inv_1")
    inverter_cell.copy_tree(kit.cell("sg13g2_inv_1"))

    # low-frequency area
    width = WIDTH
    spines = {"ref1": 103.85, "ref2": 193.15, "ref3": 208.6}
    column = Column(sheet, inverter_cell, low_frequency_rows(), LOW_PINS, spines)
    bottom = column.build(1.0) + 1.0
    assert column.right <= width, column.right

    landings = radio_row(sheet, bottom, width)
    ends = {net: 0.2 for net in LOW_PINS}
    for net, (x, y) in landings.items():
        assert abs(column.spine_x[net] - x) < 1e-6, net
        ends[net] = y
        sheet.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        sheet.metal(3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    column.spines(ends)

    # pins on the south edge
    for net in LOW_PINS:
        x = column.spine_x[net]
        sheet.label(4, net, (x - 0.15, 0.0, x + 0.15, 0.6))
    for net, (left, right) in Column.STRIPES.items():
        sheet.metal(2, left, 0.0, right, bottom + 2.5 if net == "vss" else column.top)
        sheet.label(2, net, (left, 0.0, right, 0.6))

    layout.write(path)


if __name__ == "__main__":
    build(out)
