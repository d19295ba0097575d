#!/usr/bin/env python3
"""MDAC capacitor array"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import LAYERS, PINS  # noqa: E402

# tile pitch and half sizes around each sub-unit centre (um)
PITCH = 21.0
CAPM = 7.825
BOTTOM = 8.725
RING3 = 9.175
TOP = 7.3
RING4 = 9.6

# capm.11 and capm.2b keep unrelated met3 1.34 um from capm, and the wide-metal
# spacing is 0.4 um, so the met3 ground starts 1.35 um out. The met4 top plate stays
# inside capm and far from its ring to keep the summing-node load low.
assert RING3 - CAPM >= 1.35 and RING3 - BOTTOM >= 0.45 and RING4 - TOP >= 0.45

# array with dummies in rows 0 and 3 and in the end columns
COLUMNS = 12
ROWS = 4
SIDES = {"p": 2, "n": 1}
ORDER = ["c1", "c2", "c3", "c4", "cf", "cf", "c4", "c3", "c2", "c1"]
NETS = {"c1": "b1", "c2": "b2", "c3": "b3", "c4": "b4", "cf": "out"}

# met1 tracks under each active row, with grounded lines between them
TRACKS = {"c1": -4.0, "c2": -2.0, "c3": 0.0, "c4": 2.0, "cf": 4.0}
SHIELDS = [-5.0, -3.0, -1.0, 1.0, 3.0, 5.0]
LINE = 0.5
BAND = 5.6
BAND_X = PITCH / 2 - CAPM + 0.1
STACK_X = -8.1
PORT = 1.0
STRIP_END = 1.3

WIDTH = COLUMNS * PITCH
HEIGHT = ROWS * PITCH


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def square(x, y, half):
    return box(x - half, y - half, x + half, y + half)


def unit(row, column):
    """Side and capacitor of a tile, or None for a dummy."""
    for side, active_row in SIDES.items():
        if row == active_row and 1 <= column <= len(ORDER):
            return side, ORDER[column - 1]
    return None


def draw(layout, top):
    shapes = {name: db.Region() for name in LAYERS}
    met3_keepout = db.Region()
    met4_keepout = db.Region()
    islands = db.Region()
    holes = db.Region()
    track_end = {}

    # place every tile, dummies alike
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = (column + 0.5) * PITCH, (row + 0.5) * PITCH
            shapes["capm"].insert(square(x, y, CAPM))
            shapes["met3"].insert(square(x, y, BOTTOM))
            met3_keepout.insert(square(x, y, RING3))
            # keep the middle rows of the MIM contacts clear for via4
            for i in range(24):
                for j in range(24):
                    if abs(j - 11.5) > 2:
                        shapes["via3"].insert(square(x - 6.9 + 0.6 * i, y - 6.9 + 0.6 * j, 0.1))

            # ground a dummy's bottom plate on the band; its top plate joins the met4 ground
            placed = unit(row, column)
            if placed is None:
                shapes["via2"].insert(square(x + STACK_X, y, 0.1))
                continue

            # draw the top plate in its own met4 ring and tap it from met5
            side, name = placed
            shapes["met4"].insert(square(x, y, TOP))
            met4_keepout.insert(square(x, y, RING4))
            for offset in (-4.8, 0.0, 4.8):
                shapes["via4"].insert(square(x + offset, y, 0.4))

            # drop the bottom plate to its track through a hole in the met2 band
            stack_y = y + TRACKS[name]
            shapes["via2"].insert(square(x + STACK_X, stack_y, 0.1))
            shapes["via"].insert(square(x + STACK_X, stack_y, 0.075))
            islands.insert(square(x + STACK_X, stack_y, 0.3))
            holes.insert(square(x + STACK_X, stack_y, 0.6))
            key = (side, name)
            track_end[key] = max(track_end.get(key, 0.0), x + STACK_X + 0.5)

    # fill the ground around the plates
    array = db.Region(box(0, 0, WIDTH, HEIGHT))
    shapes["met3"] += array - met3_keepout
    shapes["met4"] += array - met4_keepout

    # join the met3 and met4 grounds at every tile corner
    for column in range(1, COLUMNS):
        for row in range(1, ROWS):
            for dx in (-0.3, 0.3):
                for dy in (-0.3, 0.3):
                    shapes["via3"].insert(square(column * PITCH + dx, row * PITCH + dy, 0.1))

    # screen the tracks at the tile gaps with a met2 band grounded to the met3 ring
    band = db.Region()
    for row in range(ROWS):
        y = (row + 0.5) * PITCH
        for column in range(COLUMNS + 1):
            edge = column * PITCH
            band.insert(box(max(0, edge - BAND_X), y - BAND, min(WIDTH, edge + BAND_X), y + BAND))
        for column in range(COLUMNS + 1):
            edge = min(max(column * PITCH, 0.5), WIDTH - 0.5)
            for offset in TRACKS.values():
                shapes["via2"].insert(square(edge, y + offset, 0.1))
    shapes["met2"] = band - holes + islands

    # run the tracks between grounded met1 lines to the ports on the left edge
    for side, row in SIDES.items():
        y = (row + 0.5) * PITCH
        for offset in SHIELDS:
            shapes["met1"].insert(box(0, y + offset - LINE / 2, WIDTH, y + offset + LINE / 2))
            for column in range(1, COLUMNS):
                shapes["via"].insert(square(column * PITCH, y + offset, 0.075))
        for name, offset in TRACKS.items():
            net = NETS[name] + side
            track = box(-PORT, y + offset - LINE / 2, track_end[(side, name)], y + offset + LINE / 2)
            shapes["met1"].insert(track)
            label(top, layout, "met1", box(-PORT, y + offset - LINE / 2, -0.2, y + offset + LINE / 2), net)

        # run the summing node strip over the row
        start, end = PITCH - STRIP_END, WIDTH - PITCH + STRIP_END
        shapes["met5"].insert(box(start, y - 0.8, end, y + 0.8))
        label(top, layout, "met5", box(start, y - 0.8, start + 1.6, y + 0.8), "x" + side)

    label(top, layout, "met4", box(0.5, 0.5, 2.5, 2.5), "vss")

    for name, region in shapes.items():
        if not region.is_empty():
            top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())


def label(top, layout, metal, pin, net):
    pin_layer, label_layer = PINS[metal]
    top.shapes(layout.layer(*pin_layer)).insert(pin)
    top.shapes(layout.layer(*label_layer)).insert(db.Text(net, db.Trans(pin.center().x, pin.center().y)))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mdac_caps")
    draw(layout, top)
    layout.write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
