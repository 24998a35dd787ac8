#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# unit_array.py    draws the 16 x 16 unit current sink array
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(ROOT / "layout"), str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

import gradient

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Top-left quadrant, MSB cell numbers; the other quadrants mirror it about
# both axes. The 62 places were sorted by distance from the array centre and
# the n-th nearest paired with the n-th farthest, so every cell's sum of
# squared distances lies between 81 and 115 square pitches (mean 88) and a
# bowl-shaped gradient moves all cells nearly alike. Cells are numbered so
# that each one's residual cancels the running sum of those below it, which
# keeps the INL of the thermometer order small.

QUADRANT = [
    "28 23 14  5  3  9 10  4",
    "19 11  1 22  6 13 16 17",
    " 8  7 25 31 18 13  6  4",
    " 2 21 30 16 30 10  9 21",
    "15 12 18 31 26  3  1  2",
    "20 24 29 27 20  5 14 23",
    "26 29 24 25 15 11 19 28",
    "27 17 12 22  7  8  .  .",
]

# LSB cells and the dummy on the 8 places nearest the centre, in the best
# of all 40,320 orders for the figures printed below
CENTRE = {
    (7, 7): "L1", (7, 8): "L2", (8, 7): "L3", (7, 6): "L4",
    (7, 9): "L5", (8, 6): "L6", (8, 9): "L7", (8, 8): "D",
}

# ----------------------------------------------------------------------------
# Geometry, um, in one unit's frame
# ----------------------------------------------------------------------------

PITCH_X        = 7.74    # nine tracks with their shields
PITCH_Y        = 7.0
DEVICE_X       = 1.0     # left edge of the sink's active
TAP_Y          = 0.2
RAIL           = (0.2, 0.7)
SINK_Y         = 1.2
SINK_GATE_Y    = 3.54
SINK_DRAIN_Y   = 5.65    # drain stripe of the turned sink
DRAIN_Y        = 6.3
TRACK_X        = 0.3     # first shield's centre
TRACK_PITCH    = 0.86    # a track and the shield beside it
TRACK_WIDTH    = 0.22
SHIELD_WIDTH   = 0.2
TRACKS         = 9       # most cell nets in one column
M2_WIDTH       = 0.36    # under 0.39, clear of the wide-metal spacing
BUS_PITCH      = 1.0
BUS_WIDTH      = 0.3
VIA            = 0.19

LAYERS = {
    "poly": (5, 0),  "cont": (6, 0),  "m1": (8, 0),   "via1": (19, 0),  "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0),   "via3": (49, 0), "m4": (50, 0),
    "m1_text": (8, 25), "m3_text": (30, 25), "m4_text": (50, 25),
}


def placement():
    quadrant = [row.split() for row in QUADRANT]
    table = [[None] * 16 for _ in range(16)]
    for r in range(8):
        for c in range(8):
            if quadrant[r][c] != ".":
                for row, column in ((r, c), (r, 15 - c), (15 - r, c), (15 - r, 15 - c)):
                    table[row][column] = "M" + quadrant[r][c]
    for (row, column), label in CENTRE.items():
        table[row][column] = label
    return table


def net_of(label):
    return None if label == "D" else "C" + label


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(name, x, y))

    def place(self, device, x, y, rotation=0):
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, False, x, y)))


def unit(canvas, devices, x, y, dummy):
    sink, tap = devices
    left = x + DEVICE_X

    # device and gate contact
    canvas.place(tap, left, y + TAP_Y)
    canvas.place(sink, left + 2.5, y + SINK_Y, 1)
    canvas.box("poly", left - 0.55, y + SINK_GATE_Y - 0.15, left - 0.10, y + SINK_GATE_Y + 0.15)
    canvas.square("cont", left - 0.4, y + SINK_GATE_Y, 0.16)
    canvas.box("m1", left - 0.58, y + SINK_GATE_Y - 0.30, left - 0.22, y + SINK_GATE_Y + 0.30)

    # source to rail, drain tab
    canvas.box("m1", left, y + RAIL[0], left + 2.5, y + SINK_Y + 0.23)
    canvas.box("m1", left + 0.8, y + SINK_DRAIN_Y, left + 1.2, y + DRAIN_Y + 0.2)

    # A dummy gets one Metal1 plate from its rail to the next one up. It ties
    # every terminal to VSS, and down the ring columns it joins the rails.
    if dummy:
        canvas.box("m1", left - 0.58, y + RAIL[0], left + 2.5, y + PITCH_Y + RAIL[0])
        return
    canvas.square("via1", left - 0.4, y + SINK_GATE_Y)
    canvas.square("via1", left + 1.0, y + DRAIN_Y)


def xs(column):
    return column * PITCH_X


def ys(row):
    return (15 - row) * PITCH_Y


def shield_x(column, place):
    return xs(column) + TRACK_X + place * TRACK_PITCH


def track_x(column, track):
    return shield_x(column, track) + TRACK_PITCH / 2


def draw(nets, devices, canvas):
    # tracks of each column
    tracks = []
    for column in range(16):
        owners = []
        for row in range(16):
            if nets[row][column] and nets[row][column] not in owners:
                owners.append(nets[row][column])
        tracks.append(owners)

    # dummy ring and rails
    for row in range(-1, 17):
        for column in range(-1, 17):
            core = 0 <= row < 16 and 0 <= column < 16
            unit(canvas, devices, xs(column), ys(row), not core or nets[row][column] is None)
        canvas.box("m1", xs(-1), ys(row) + RAIL[0], xs(17), ys(row) + RAIL[1])
    canvas.text("m1_text", "VSS", xs(-1) + 0.5, ys(16) + sum(RAIL) / 2)

    # gate rows and spine
    spine = xs(-1) - 1.4
    for row in range(16):
        vbn = ys(row) + SINK_GATE_Y
        canvas.box("m2", spine, vbn - M2_WIDTH / 2, xs(15) + DEVICE_X, vbn + M2_WIDTH / 2)
        canvas.square("via2", spine + 0.4, vbn)
    canvas.box("m3", spine, ys(15), spine + 0.8, ys(0) + PITCH_Y)
    canvas.text("m3_text", "VBN", spine + 0.4, ys(0) + PITCH_Y - 0.5)

    # drains onto their column tracks
    lowest = {}
    for row in range(16):
        for column in range(16):
            net = nets[row][column]
            if not net:
                continue
            x, y = track_x(column, tracks[column].index(net)), ys(row) + DRAIN_Y
            tab = xs(column) + DEVICE_X + 1.0
            canvas.box("m2", min(x, tab) - 0.25, y - M2_WIDTH / 2, max(x, tab) + 0.25, y + M2_WIDTH / 2)
            canvas.square("via2", x, y)
            lowest[net, column] = y

    # buses above the array, one per cell net
    ports = [f"CL{k}" for k in range(1, 8)] + [f"CM{k}" for k in range(1, 32)]
    for index, net in enumerate(ports):
        bus_y = ys(-1) + PITCH_Y + 1.5 + index * BUS_PITCH
        columns = [column for column in range(16) if net in tracks[column]]
        places = [track_x(column, tracks[column].index(net)) for column in columns]
        for column, x in zip(columns, places):
            canvas.box("m3", x - TRACK_WIDTH / 2, lowest[net, column] - 0.2, x + TRACK_WIDTH / 2, bus_y + 0.2)
            canvas.square("via3", x, bus_y)
        canvas.box("m4", min(places) - 0.4, bus_y - BUS_WIDTH / 2, max(places) + 0.4, bus_y + BUS_WIDTH / 2)
        canvas.text("m4_text", net, min(places), bus_y)

    # VSS shields between the column tracks
    # Neighbouring cell nets coupled by up to 90 fF, so a switching cell's
    # common source kicked the idle cells beside it and tripled the glitch
    # area. Each track now runs between two grounded Metal3 lines, tied to
    # every rail. The last shield of a column is the first of the next.
    top = ys(-1) + PITCH_Y + 1.5 + len(ports) * BUS_PITCH
    for column in range(16):
        for place in range(TRACKS + (column == 15)):
            x = shield_x(column, place)
            canvas.box("m3", x - SHIELD_WIDTH / 2, ys(16) + RAIL[0], x + SHIELD_WIDTH / 2, top)
            for row in range(-1, 17):
                y = ys(row) + sum(RAIL) / 2
                canvas.box("m2", x - 0.13, y - 0.28, x + 0.13, y + 0.28)
                canvas.square("via1", x, y)
                canvas.square("via2", x, y)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def report(table):
    print("centroid offset from the array centre, unit pitches")
    offsets = gradient.centroids(gradient.read_table(table))
    for first in range(0, len(offsets), 6):
        names = list(offsets)[first:first + 6]
        print("  " + "  ".join(f"{name:>3} {offsets[name][0]:+5.2f} {offsets[name][1]:+5.2f}" for name in names))
    worst = max(max(abs(x), abs(y)) for name, (x, y) in offsets.items() if name.startswith("M"))
    print(f"largest MSB centroid offset {worst:.3f}")
    print("1 % gradients, this placement")
    gradient.report(table)
    print("1 % gradients, each MSB cell in one 2 x 4 block")
    gradient.report(gradient.blocked())


def write_gds(layout, top, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    box = top.dbbox()
    print(f"wrote {path}, {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


def draw_picture(gds, png, width, height):
    """A PNG of the drawn layout, without PCell texts and pins."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    for layer in view.each_layer():
        layer.visible = layer.source_layer not in (40, 51, 63) and layer.source_datatype != 2
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    output = Path(argv[1] if len(argv) > 1 else "build/gds/unit_array.gds")
    picture = argv[2] if len(argv) > 2 else None
    table = placement()
    nets = [[net_of(label) for label in row] for row in table]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit_array")
    sink = layout.create_cell("nmos", "SG13_dev", {"w": "2.5u", "l": "4u", "ng": 1})
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "2.5u", "l": "0.5u"})
    draw(nets, (sink, tap), Canvas(layout, top))

    write_gds(layout, top, output)

    if picture:
        draw_picture(output, picture, 480, 860)

    report(table)


if __name__ == "__main__":
    main(sys.argv)
