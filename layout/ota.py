#!/usr/bin/env python3
"""Folded-cascode OTA"""

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import LAYERS, PINS  # noqa: E402

# device sizes from the schematic: model, W and L in um, fingers
# Every finger is a device of its own in the extracted netlist that each stage run simulates, so the
# main devices have wide fingers (7 to 25 um): 236 narrow ones made the OTA the largest share of every transient.
DEVICES = {
    "XM1": ("pfet_01v8_lvt", 300, 0.5, 24),
    "XM2": ("pfet_01v8_lvt", 300, 0.5, 24),
    "XM3": ("pfet_01v8", 597, 1, 24),
    "XM4": ("pfet_01v8", 106, 1, 8),
    "XM5": ("pfet_01v8", 106, 1, 8),
    "XM6": ("pfet_01v8", 75, 0.5, 8),
    "XM7": ("pfet_01v8", 75, 0.5, 8),
    "XM8": ("nfet_01v8_lvt", 40, 0.5, 4),
    "XM9": ("nfet_01v8_lvt", 40, 0.5, 4),
    "XM10": ("nfet_01v8", 29.5, 1.5, 4),
    "XM11": ("nfet_01v8", 29.5, 1.5, 4),
    "XM12": ("nfet_01v8", 29.5, 1.5, 4),
    "XM13": ("nfet_01v8", 29.5, 1.5, 4),
    "XM14": ("pfet_01v8_lvt", 1, 0.35, 1),
    "XM15": ("pfet_01v8_lvt", 1, 0.35, 1),
    "XM16": ("nfet_01v8_lvt", 1, 0.15, 1),
    "XM17": ("nfet_01v8_lvt", 1, 0.15, 1),
    "XM18": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XM19": ("pfet_01v8_lvt", 1, 0.35, 1),
    "XM20": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XM21": ("pfet_01v8_lvt", 1, 0.35, 1),
    "XM22": ("nfet_01v8_lvt", 1, 0.15, 1),
    "XM23": ("nfet_01v8_lvt", 1, 0.15, 1),
    "XA1": ("pfet_01v8", 36, 1, 4),
    "XA2": ("pfet_01v8", 24, 0.5, 4),
    "XA3": ("pfet_01v8", 24, 0.5, 4),
    "XA4": ("nfet_01v8", 2, 2, 2),
    "XA5": ("nfet_01v8", 2, 2, 2),
    "XK1": ("nfet_01v8", 6.5, 4, 2),
    "XA6": ("pfet_01v8", 36, 1, 4),
    "XA7": ("pfet_01v8", 24, 0.5, 4),
    "XA8": ("pfet_01v8", 24, 0.5, 4),
    "XA9": ("nfet_01v8", 2, 2, 2),
    "XA10": ("nfet_01v8", 2, 2, 2),
    "XK2": ("nfet_01v8", 6.5, 4, 2),
}

# MIM capacitors: W and L in um
CAPACITORS = {
    "XC1": (3, 3),
    "XC2": (3, 3),
    "XC3": (6.1, 6.1),
    "XC4": (6.1, 6.1),
}

# drain, gate, source of each device; top plate and bottom plate of each capacitor
NETS = {
    "XM1": ("foldn", "inp", "tail"),
    "XM2": ("foldp", "inn", "tail"),
    "XM3": ("tail", "vbp", "vdd"),
    "XM4": ("topp", "vbp", "vdd"),
    "XM5": ("topn", "vbp", "vdd"),
    "XM6": ("outp", "vcp", "topp"),
    "XM7": ("outn", "vcp", "topn"),
    "XM8": ("outp", "gbp", "foldp"),
    "XM9": ("outn", "gbn", "foldn"),
    "XM10": ("foldp", "vbn", "vss"),
    "XM11": ("foldn", "vbn", "vss"),
    "XM12": ("foldp", "cmgate", "vss"),
    "XM13": ("foldn", "cmgate", "vss"),
    "XM14": ("sharep", "ph1b", "vcm"),
    "XM15": ("sharen", "ph1b", "vcm"),
    "XM16": ("shareb_p", "ph1", "vbn"),
    "XM17": ("shareb_n", "ph1", "vbn"),
    "XM18": ("sharep", "ph2", "outp"),
    "XM19": ("sharep", "ph2b", "outp"),
    "XM20": ("sharen", "ph2", "outn"),
    "XM21": ("sharen", "ph2b", "outn"),
    "XM22": ("shareb_p", "ph2", "cmfb"),
    "XM23": ("shareb_n", "ph2", "cmfb"),
    "XA1": ("atp", "vbp", "vdd"),
    "XA2": ("gbp", "foldp", "atp"),
    "XA3": ("adp", "vfold", "atp"),
    "XA4": ("adp", "adp", "vss"),
    "XA5": ("gbp", "adp", "vss"),
    "XK1": ("vss", "gbp", "vss"),
    "XA6": ("atn", "vbp", "vdd"),
    "XA7": ("gbn", "foldn", "atn"),
    "XA8": ("adn", "vfold", "atn"),
    "XA9": ("adn", "adn", "vss"),
    "XA10": ("gbn", "adn", "vss"),
    "XK2": ("vss", "gbn", "vss"),
    "XC1": ("outp", "cmfb"),
    "XC2": ("outn", "cmfb"),
    "XC3": ("sharep", "shareb_p"),
    "XC4": ("sharen", "shareb_n"),
}

PORTS = "inp inn outp outn vcm vbp vcp vfold vbn cmfb cmgate ph1 ph1b ph2 ph2b vdd vss".split()

# vertical trunks outside the capacitor columns, from the centre outwards
LEFT = ["foldp", "topp", "inn", "vdd", "tail", "vbp", "vcp", "ph1b", "ph2b"]
RIGHT = ["foldn", "topn", "inp", "vss", "vbn", "vfold", "vcm", "ph1", "ph2"]

# booster trunks between the sense and share capacitor columns
# They end above the capacitors, whose bottom plates take this room on met3 further down.
INNER_LEFT = ["gbp", "adp", "atp"]
INNER_RIGHT = ["gbn", "adn", "atn"]

# finger geometry (um)
GRID = 0.005
CONTACT = 0.17
CONTACT_GATE = 0.08
STRIP = CONTACT + 2 * CONTACT_GATE
ISLAND_GAP = 0.6
LICON_PITCH = 0.34
MCON_PITCH = 0.36
ENDCAP = 0.15
PAD_LICON = 0.3
PAD_WIDTH = 0.27
M1_STRIP = 0.26

# routing (um)
BUS_FIRST = 0.95
BUS_PITCH = 0.6
BUS_WIDTH = 0.3
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.4
TRUNK_PITCH = 1.2
TRUNK_WIDTH = 0.6
STACK = 0.45

# wells and rings (um)
RING_WIDTH = 0.5
RING_MARGIN = 0.6
IMPLANT = 0.125
WELL = 0.2
LVT = 0.18
GROUP_GAP = 2.5
ROW_LIMIT = 40

# capacitors (um)
PLATE = 0.14
PLATE_RISE = 1.0
CAP_GAP = 1.2
PLATE_GAP = 2.0
LANDING = 0.6
CUT = 0.2
CUT_PITCH = 0.6
CUT_INSET = 0.5


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ota")
        self.regions = defaultdict(db.Region)
        self.contacts = defaultdict(list)
        self.bounds = db.Box()

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))
        for value in (shape.left, shape.bottom, shape.right, shape.top):
            assert value % 5 == 0, f"{layer} off grid at {value} nm"
        self.regions[layer].insert(shape)
        self.bounds += shape

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, x, y, size):
        pin, text = PINS["met3"]
        x, y, half = round(x * 1000), round(y * 1000), round(size * 500)
        self.top.shapes(self.layout.layer(*pin)).insert(db.Box(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layout.layer(*text)).insert(db.Text(net, x, y))

    def connect(self, net, y, layer):
        self.contacts[net].append((y, layer))

    def write(self, path):
        for name, region in self.regions.items():
            self.top.shapes(self.layout.layer(*LAYERS[name])).insert(region.merged())
        self.layout.write(path)


def trunk_positions():
    """Trunk x of every net, with the capacitor columns in the middle."""
    positions = {}
    side = CAPACITORS["XC1"][0]
    positions["outp"] = -snap(CAP_GAP / 2 + side / 2)
    positions["cmfb"] = 0.0
    positions["cmgate"] = snap(TRUNK_PITCH * 0.875)
    positions["outn"] = -positions["outp"]
    share = CAPACITORS["XC3"][0]
    centre = snap(CAP_GAP / 2 + side + 2 * PLATE + PLATE_GAP + share / 2)
    positions["sharep"] = -centre - TRUNK_PITCH / 2
    positions["shareb_p"] = -centre + TRUNK_PITCH / 2
    positions["shareb_n"] = centre - TRUNK_PITCH / 2
    positions["sharen"] = centre + TRUNK_PITCH / 2
    inner = snap(positions["outn"] + TRUNK_PITCH)
    for index, (left, right) in enumerate(zip(INNER_LEFT, INNER_RIGHT)):
        positions[left] = -inner - index * TRUNK_PITCH
        positions[right] = inner + index * TRUNK_PITCH
    assert positions[INNER_RIGHT[-1]] + TRUNK_PITCH <= positions["shareb_n"]
    first = snap(max(centre + share / 2 + PLATE, positions["sharen"]) + TRUNK_PITCH)
    for index, (left, right) in enumerate(zip(LEFT, RIGHT)):
        positions[left] = -first - index * TRUNK_PITCH
        positions[right] = first + index * TRUNK_PITCH
    return positions


TRUNKS = trunk_positions()


def finger_width(name):
    model, width, length, fingers = DEVICES[name]
    return snap(width / fingers)


def kind(names):
    """Model and length shared by every device of a row."""
    kinds = {(DEVICES[name][0], DEVICES[name][2]) for name in names}
    assert len(kinds) == 1, f"{names} differ in model or length"
    return kinds.pop()


def units(name):
    """Two-finger units of a device, each around its own drain."""
    fingers = DEVICES[name][3]
    assert fingers % 2 == 0, f"{name} needs an even finger count"
    return fingers // 2


def centroid(names, per_row, mirror=False):
    """Unit order ABBA (or ABCDDCBA) repeated, reversed on a mirrored row."""
    assert per_row % 2 == 0, f"{names} need an even unit count on each row"
    pattern = list(names) + list(reversed(names))
    if mirror:
        pattern = list(reversed(names)) + list(names)
    return pattern * (per_row // 2)


def shared_row(order, rail):
    """One diffusion with end dummies, every unit sharing the rail source."""
    strips, gates = [rail, rail], [rail]
    for name in order:
        drain, gate, source = NETS[name]
        assert source == rail
        strips += [drain, rail]
        gates += [gate, gate]
    strips.append(rail)
    gates.append(rail)
    width = finger_width(order[0])
    assert all(finger_width(name) == width for name in order)
    return (*kind(order), [(strips, gates, width)])


def island_row(order, rail):
    """A diffusion for each unit, drain in the middle, dummy fingers at the ends."""
    width = finger_width(order[0])
    dummy = ([rail] * 2, [rail], width)
    islands = [dummy]
    for name in order:
        drain, gate, source = NETS[name]
        assert finger_width(name) == width
        islands.append(([source, drain, source], [gate, gate], width))
    islands.append(dummy)
    return (*kind(order), islands)


def switch_row(order):
    islands = []
    for name, flip in order:
        drain, gate, source = NETS[name]
        strips = [source, drain] if flip else [drain, source]
        islands.append((strips, [gate], finger_width(name)))
    return (*kind([name for name, _ in order]), islands)


def twin_row(left, right):
    """The P-side and N-side copies of a booster row side by side, as one row."""
    assert left[:2] == right[:2]
    return (*left[:2], left[2] + right[2])


def split_rows(name, rail):
    """A single device in rows of at most ROW_LIMIT, each a shared diffusion."""
    count = units(name)
    pitch = 2 * (DEVICES[name][2] + STRIP)
    rows = next(n for n in range(1, count + 1) if count % n == 0 and count // n * pitch <= ROW_LIMIT)
    return [shared_row([name] * (count // rows), rail) for _ in range(rows)]


def sink_rows():
    """Folding sinks in one row when all four match, else a row for each half."""
    names = ["XM10", "XM11", "XM12", "XM13"]
    if len({(DEVICES[name][2], finger_width(name)) for name in names}) == 1:
        return [shared_row(centroid(names, units("XM10")), "vss")]
    return [shared_row(centroid(pair, units(pair[0])), "vss") for pair in (names[:2], names[2:])]


def spread(first, last, pitch, size):
    """Cut centres along a span, centred."""
    count = max(1, int((last - first - size) / pitch + 1e-9) + 1)
    start = snap((first + last - (count - 1) * pitch) / 2)
    return [start + index * pitch for index in range(count)]


def span(points, extra):
    return snap(min(points) - extra), snap(max(points) + extra)


def draw_row(drawing, model, length, islands, rail, y_top):
    """Draw one row of fingers below y_top; return the row's lowest y."""
    lvt = model.endswith("lvt")
    nmos = model.startswith("nfet")
    gate_nets = list(dict.fromkeys(net for _, gates, _ in islands for net in gates))
    strip_nets = list(dict.fromkeys(net for strips, _, _ in islands for net in strips))

    # shield the signal buses from each other with the dummy rail between them
    if rail in gate_nets and len(gate_nets) > 2:
        gate_nets.remove(rail)
        gate_nets.insert(1, rail)

    # stack the gate buses above the diffusion
    bus_y = {net: snap(y_top - BUS_WIDTH / 2 - index * BUS_PITCH) for index, net in enumerate(gate_nets)}
    diff_top = snap(min(bus_y.values()) - BUS_FIRST)
    tallest = max(width for _, _, width in islands)
    uniform = all(width == tallest for _, _, width in islands)

    # put the tracks over the diffusion where they fit, else in a channel below it
    if uniform and len(strip_nets) * TRACK_PITCH + 0.5 <= tallest:
        track_y = {net: snap(diff_top - tallest + 0.5 + index * TRACK_PITCH) for index, net in enumerate(strip_nets)}
        bottom = diff_top - tallest - max(ENDCAP, LVT if lvt else IMPLANT)
    else:
        track_y = {net: snap(diff_top - tallest - 0.65 - index * TRACK_PITCH) for index, net in enumerate(strip_nets)}
        bottom = min(track_y.values()) - TRACK_WIDTH / 2

    # place the islands side by side around x = 0
    widths = [len(strips) * STRIP + len(gates) * length for strips, gates, _ in islands]
    x = snap(-(sum(widths) + ISLAND_GAP * (len(islands) - 1)) / 2)
    strip_x = defaultdict(list)
    gate_x = defaultdict(list)
    diffs = []
    for (strips, gates, width), island_width in zip(islands, widths):
        diff_bottom = diff_top - width
        drawing.box("diff", x, diff_bottom, x + island_width, diff_top)
        diffs.append((x, diff_bottom, x + island_width, diff_top))
        licons = spread(diff_bottom + 0.12, diff_top - 0.12, LICON_PITCH, CONTACT)
        for index, net in enumerate(strips):
            centre = snap(x + index * (STRIP + length) + STRIP / 2)
            strip_x[net].append(centre)
            for y in licons:
                drawing.square("licon", centre, y, CONTACT)
            li_bottom = licons[0] - CONTACT / 2 - 0.09
            li_top = licons[-1] + CONTACT / 2 + 0.09
            drawing.box("li1", centre - CONTACT / 2, li_bottom, centre + CONTACT / 2, li_top)
            for y in spread(li_bottom, li_top, MCON_PITCH, CONTACT):
                drawing.square("mcon", centre, y, CONTACT)
            low = min(diff_bottom, track_y[net] - TRACK_WIDTH / 2)
            drawing.box("met1", centre - M1_STRIP / 2, low, centre + M1_STRIP / 2, diff_top)
            drawing.square("via", centre, track_y[net], 0.15)

        # draw each gate with its contact and its li1 lead up to the bus
        for index, net in enumerate(gates):
            left = snap(x + STRIP + index * (STRIP + length))
            centre = snap(left + length / 2)
            gate_x[net].append(centre)
            drawing.box("poly", left, diff_bottom - ENDCAP, left + length, diff_top + PAD_LICON + CONTACT + 0.08)
            pad = max(length, PAD_WIDTH)
            drawing.box("poly", centre - pad / 2, diff_top + PAD_LICON - 0.08, centre + pad / 2,
                        diff_top + PAD_LICON + CONTACT + 0.08)
            drawing.box("licon", centre - CONTACT / 2, diff_top + PAD_LICON, centre + CONTACT / 2,
                        diff_top + PAD_LICON + CONTACT)
            drawing.box("li1", centre - CONTACT / 2, diff_top + PAD_LICON - 0.08, centre + CONTACT / 2,
                        bus_y[net] + CONTACT / 2)
            drawing.square("mcon", centre, bus_y[net], CONTACT)
        x = snap(x + island_width + ISLAND_GAP)

    # mark the poly contacts, implant the diffusion, set the threshold
    all_gates = [value for values in gate_x.values() for value in values]
    low, high = span(all_gates, 0.235)
    drawing.box("npc", low, diff_top + PAD_LICON - 0.1, high, diff_top + PAD_LICON + CONTACT + 0.1)
    left = min(box[0] for box in diffs)
    right = max(box[2] for box in diffs)
    lowest = min(box[1] for box in diffs)
    drawing.box("nsdm" if nmos else "psdm", left - IMPLANT, lowest - IMPLANT, right + IMPLANT, diff_top + IMPLANT)
    if lvt:
        drawing.box("lvtn", left - LVT, lowest - LVT, right + LVT, diff_top + LVT)

    # run met1 buses over the gate leads and met2 tracks over the strips, out to the trunks
    for net, y in bus_y.items():
        low, high = span(gate_x[net] + [TRUNKS[net]], 0.3)
        drawing.box("met1", low, y - BUS_WIDTH / 2, high, y + BUS_WIDTH / 2)
        drawing.connect(net, y, "met1")
    for net, y in track_y.items():
        low, high = span(strip_x[net] + [TRUNKS[net]], 0.3)
        drawing.box("met2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        drawing.connect(net, y, "met2")
    return snap(bottom)


def draw_tap(drawing, sides, well):
    """Contacted tap strips with their implant, li1 and met1."""
    for x1, y1, x2, y2 in sides:
        drawing.box("tap", x1, y1, x2, y2)
        drawing.box("nsdm" if well else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        drawing.box("li1", x1, y1, x2, y2)
        drawing.box("met1", x1, y1, x2, y2)
        horizontal = x2 - x1 > y2 - y1
        middle = snap((y1 + y2) / 2) if horizontal else snap((x1 + x2) / 2)
        first, last = (x1, x2) if horizontal else (y1, y2)
        for along in spread(first + 0.6, last - 0.6, LICON_PITCH, CONTACT):
            drawing.square("licon", *((along, middle) if horizontal else (middle, along)), CONTACT)
        for along in spread(first + 0.6, last - 0.6, MCON_PITCH, CONTACT):
            drawing.square("mcon", *((along, middle) if horizontal else (middle, along)), CONTACT)


def draw_ring(drawing, inner, stripes, net, well):
    """Tap ring around a group of rows, with a tap stripe between rows, tied to its net on met1."""
    left, bottom, right, top = inner
    outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]
    sides += [(left, y - RING_WIDTH / 2, right, y + RING_WIDTH / 2) for y in stripes]
    draw_tap(drawing, sides, well)
    for y in stripes:
        drawing.connect(net, y, "met1")
    if well:
        drawing.box("nwell", outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL)
    drawing.connect(net, snap(bottom - RING_WIDTH / 2), "met1")
    drawing.connect(net, snap(top + RING_WIDTH / 2), "met1")
    return snap(outer[1] - (WELL if well else IMPLANT))


def draw_group(drawing, rows, net, well, y_top):
    """Rows of one well inside their tap ring; return the group's lowest y."""
    drawing.bounds = db.Box()
    y = y_top - RING_WIDTH - RING_MARGIN - (WELL if well else 0)
    stripes = []
    for model, length, islands in rows:
        y = draw_row(drawing, model, length, islands, net, y)
        stripes.append(snap(y - RING_MARGIN - RING_WIDTH / 2))
        y -= 2 * RING_MARGIN + RING_WIDTH
    inner = drawing.bounds
    ring = (snap(inner.left / 1000 - RING_MARGIN), snap(inner.bottom / 1000 - RING_MARGIN),
            snap(inner.right / 1000 + RING_MARGIN), snap(y_top - RING_WIDTH - (WELL if well else 0)))
    return draw_ring(drawing, ring, stripes[:-1], net, well)


def draw_capacitor(drawing, name, centre_x, top):
    """Top plate of a MIM capacitor below y = top, with its contacts and met4."""
    width, length = CAPACITORS[name]
    x1, x2 = snap(centre_x - width / 2), snap(centre_x + width / 2)
    y2 = top
    y1 = snap(top - length)
    drawing.box("capm", x1, y1, x2, y2)
    cuts_x = spread(x1 + CUT_INSET, x2 - CUT_INSET, CUT_PITCH, CUT)
    cuts_y = spread(y1 + CUT_INSET, y2 - CUT_INSET, CUT_PITCH, CUT)
    for x in cuts_x:
        for y in cuts_y:
            drawing.square("via3", x, y, CUT)
    drawing.box("met4", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    return x1, y1, x2, y2


def draw_capacitors(drawing, y_top):
    """Sense capacitors on one shared plate, share capacitors on either side."""
    top = snap(y_top - 1.5 - PLATE_RISE - LANDING)
    plate_top = snap(top + PLATE + PLATE_RISE)
    landing = snap(plate_top + 0.4 + LANDING / 2)
    side = CAPACITORS["XC1"][0]
    sense = [
        draw_capacitor(drawing, "XC1", TRUNKS["outp"], top),
        draw_capacitor(drawing, "XC2", TRUNKS["outn"], top),
    ]
    assert sense[1][0] - sense[0][2] >= 0.84
    x1 = min(box[0] for box in sense) - PLATE
    x2 = max(box[2] for box in sense) + PLATE
    y1 = min(box[1] for box in sense) - PLATE
    drawing.box("met3", x1, y1, x2, plate_top)
    share_x = snap(CAP_GAP / 2 + side + 2 * PLATE + PLATE_GAP + CAPACITORS["XC3"][0] / 2)
    for name, centre in (("XC3", -share_x), ("XC4", share_x)):
        box = draw_capacitor(drawing, name, centre, top)
        drawing.box("met3", box[0] - PLATE, box[1] - PLATE, box[2] + PLATE, plate_top)

    # lift each top plate in met4 to a met3 landing above the bottom plates
    for name in CAPACITORS:
        top_net, bottom_net = NETS[name]
        x = TRUNKS[top_net]
        drawing.box("met4", x - LANDING / 2, top - 1.0, x + LANDING / 2, landing + LANDING / 2)
        drawing.square("met3", x, landing, LANDING)
        drawing.square("via3", x, landing, CUT)
        drawing.connect(top_net, landing, "met3")
        drawing.connect(bottom_net, plate_top - 0.3, "met3")


def draw_trunks(drawing):
    """Vertical met3 trunk of every net, with vias to its buses, tracks and rings."""
    for net, points in drawing.contacts.items():
        x = TRUNKS[net]
        heights = [y for y, _ in points]
        low, high = min(heights) - 0.3, max(heights) + 0.3
        high = max(high, low + 2.0)
        drawing.box("met3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        for y, layer in points:
            if layer == "met1":
                drawing.square("via", x, y, 0.15)
                drawing.square("met2", x, y, STACK)
            if layer in ("met1", "met2"):
                drawing.square("via2", x, y, 0.2)

        # label the ports at the top of their trunks
        if net in PORTS:
            drawing.label(net, x, high - TRUNK_WIDTH / 2, TRUNK_WIDTH)


def main(path):
    drawing = Drawing()

    # supply side: PMOS sources, cascodes and the tail source in one well
    supply = [
        shared_row(centroid(["XM4", "XM5"], units("XM4")), "vdd"),
        island_row(centroid(["XM6", "XM7"], units("XM6")), "vdd"),
        *split_rows("XM3", "vdd"),
    ]
    y = draw_group(drawing, supply, "vdd", True, 0.0) - GROUP_GAP

    # input pair in its own well, two mirrored rows
    per_row = units("XM1") // 2
    pair = [
        shared_row(centroid(["XM1", "XM2"], per_row), "tail"),
        shared_row(centroid(["XM1", "XM2"], per_row, True), "tail"),
    ]
    y = draw_group(drawing, pair, "tail", True, y) - GROUP_GAP

    # NMOS cascodes, folding sinks, booster mirrors and capacitors, CMFB switches over the substrate
    switches = [("XM22", True), ("XM16", True), ("XM18", False), ("XM20", True), ("XM17", False), ("XM23", False)]
    ground = [
        island_row(centroid(["XM8", "XM9"], units("XM8")), "vss"),
        *sink_rows(),
        shared_row(["XA4", "XA5", "XA10", "XA9"], "vss"),
        shared_row(["XK1", "XK2"], "vss"),
        switch_row(switches),
    ]
    y = draw_group(drawing, ground, "vss", False, y) - GROUP_GAP

    # booster pairs, booster tails and PMOS CMFB switches in one well on vdd
    switches = [("XM19", True), ("XM14", False), ("XM15", True), ("XM21", False)]
    well = [
        twin_row(shared_row(centroid(["XA2", "XA3"], units("XA2")), "atp"),
                 shared_row(centroid(["XA7", "XA8"], units("XA7")), "atn")),
        shared_row(["XA1"] * units("XA1") + ["XA6"] * units("XA6"), "vdd"),
        switch_row(switches),
    ]
    y = draw_group(drawing, well, "vdd", True, y)

    draw_capacitors(drawing, y)
    draw_trunks(drawing)
    drawing.write(path)
    box = drawing.top.bbox()
    print(f"ota: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {box.area() / 1e6:.0f} um2, written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
