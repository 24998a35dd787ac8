#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# switch_row.py    draws the switch row and the output buses
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(ROOT / "layout"), str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

import unit_array as array

# ----------------------------------------------------------------------------
# Geometry, um, tile centre at x = 0 and the row's bottom edge at y = 0
# ----------------------------------------------------------------------------
# Each pair is one tile 3.66 um wide: the P switch left of the centre and the
# N switch right of it, both turned so that their fingers run across the tile
# and stack upwards. The cell's cascode lies under the pair, turned the same
# way, with its 2 um fingers across the whole tile. 38 tiles then fit the
# array's width in one line, under one pair of buses.

PITCH        = 3.66
VBC_Y        = 0.35    # cascode gate line, Metal1, along the row's bottom edge
VBC_WIDTH    = 0.3
CASCODE_Y    = 0.8     # bottom of the MSB cascode's active
CASCODE_BAR  = (1.10, 1.30)    # poly bar joining the cascode's fingers
CASCODE_STEP = 0.88    # cascode finger pitch
CELL_X       = -0.85   # cell-net strap over the cascode's sources
BAND         = 7.6     # the pair's band starts above the cascodes
ACTIVE       = 0.27    # inner edge of each side's active, 1 um wide
GATE_BAR     = (1.40, 1.585)
GATE_X       = 1.40    # gate contact
GATE_LINE_X  = 0.45
EDGE_POLY    = 0.13    # grounded poly between neighbouring gate bars
DRAIN_X      = 1.0
SOURCE_X     = 0.45
RUNG         = 0.595   # half length of a common-source rung
STRAP_WIDTH  = 0.22    # common-source strap from the cascode's drains
SWITCH_L     = 0.26
FINGER       = 0.38 + SWITCH_L    # switch finger pitch
STRIPE       = 0.15    # first source or drain stripe above the active's edge
POLY         = 0.34 + SWITCH_L / 2    # first finger's centre above the active's edge
MSB_FINGERS  = 4
DUMMY_FINGERS = 3
PORT_Y       = 0.3
TAP_Y        = BAND + 0.9
RAIL         = (BAND + 0.92, BAND + 1.18)
DEVICE_Y     = BAND + 1.8
GATE_VIA_Y   = BAND + 7.2     # gives the LSB and MSB gate stubs the same coupling to their drains
DRAIN_VIA_Y  = BAND + 6.54    # drains step up to Metal4, above the top drain stripe
STRAP        = (BAND + 22.6, BAND + 23.0)    # Metal4 VSS strap tying the shield lines
TRIM_X       = 2.21    # gate trims beside the next tiles' drain risers
TRIM_GP      = (BAND + 13.0, 0.75)    # bottom and length of the trim
TRIM_GN      = (BAND + 15.6, 0.75)
TIE_Y        = BAND + 14.46   # row ends' drain ties, between the buses
END          = 2.0     # bus overhang past the outer tiles, holding the VSS risers
VIA          = 0.19
PAD          = 0.38    # smallest square pad of Metal2 to Metal5 (0.144 um2)
TOP_VIA      = 0.42
TOP_PAD      = 1.64

# Buses, lower shield first
SHIELD       = 2.0
BUS_WIDTH    = 4.0
BUS_SPACE    = 1.64
BUS_Y        = BAND + 6.0

# TopMetal1 sheet resistance, RPSQ of TopMetal1 in the kit's
# libs.tech/parasitics/itf/sg13g2_typ.itf
TM1_OHM_SQ   = 0.018
BUS_LIMIT    = 2.0

LAYERS = {
    "poly": (5, 0),    "cont": (6, 0),   "m1": (8, 0),     "via1": (19, 0),  "m2": (10, 0),
    "via2": (29, 0),   "m3": (30, 0),    "via3": (49, 0),  "m4": (50, 0),    "via4": (66, 0),
    "m5": (67, 0),     "topvia1": (125, 0), "tm1": (126, 0),
    "m1_text": (8, 25), "m2_text": (10, 25), "m3_text": (30, 25), "m5_text": (67, 25), "tm1_text": (126, 25),
}

LSB_CELLS, MSB_CELLS = 7, 31


def bands():
    """Bottom and top of the lower shield, IOUTP, IOUTN and the upper shield."""
    edges, y = [], BUS_Y
    for width in (SHIELD, BUS_WIDTH, BUS_WIDTH, SHIELD):
        edges.append((y, y + width))
        y += width + BUS_SPACE
    return edges


LOW_SHIELD, IOUTP_BAND, IOUTN_BAND, HIGH_SHIELD = bands()
TOP = HIGH_SHIELD[1] + 1.0


def centre(band):
    return (band[0] + band[1]) / 2


class Canvas(array.Canvas):
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}


# ----------------------------------------------------------------------------
# Order along the row
# ----------------------------------------------------------------------------

def cell_nets():
    return [f"CL{k}" for k in range(1, LSB_CELLS + 1)] + [f"CM{k}" for k in range(1, MSB_CELLS + 1)]


def array_spans():
    """x span of each cell net's Metal4 bus above the array."""
    nets = [[array.net_of(label) for label in row] for row in array.placement()]
    spans = {}
    for column in range(16):
        owners = []
        for row in range(16):
            if nets[row][column] and nets[row][column] not in owners:
                owners.append(nets[row][column])
        for track, net in enumerate(owners):
            x = array.track_x(column, track)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    return {net: (low - 0.4, high + 0.4) for net, (low, high) in spans.items()}


def jog(span, x):
    """How far a port at x lies outside its bus, allowing for the port's width."""
    return max(span[0] + 0.3 - x, x - span[1] + 0.3, 0.0)


def row_order(places):
    # Narrowest bus first, each to the free place nearest its bus, so the
    # widest buses take the places past the array's outer tracks.
    spans, free, order = array_spans(), list(range(len(places))), {}
    for net in sorted(cell_nets(), key=lambda n: spans[n][1] - spans[n][0]):
        middle = sum(spans[net]) / 2
        slot = min(free, key=lambda k: (round(jog(spans[net], places[k]), 3), abs(places[k] - middle)))
        order[slot] = net
        free.remove(slot)

    # swaps that shorten the longest jogs
    def cost(net, slot):
        return jog(spans[net], places[slot]) ** 2

    swapped = True
    while swapped:
        swapped = False
        for a in range(len(places)):
            for b in range(a + 1, len(places)):
                now = cost(order[a], a) + cost(order[b], b)
                if cost(order[a], b) + cost(order[b], a) < now - 1e-6:
                    order[a], order[b] = order[b], order[a]
                    swapped = True
    return [order[k] for k in range(len(places))], spans


def names(net):
    """Gate, source, drain and label names of one pair."""
    kind, k = net[1], int(net[2:])
    n = k if kind == "L" else LSB_CELLS + k
    return {"cell": net, "cs": f"CS{kind}{k}", "gp": f"GP{kind}{k}", "gn": f"GN{kind}{k}", "outp": f"OUTP{n}", "outn": f"OUTN{n}"}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def pad(canvas, layer, x, y, size=PAD):
    canvas.square(layer, x, y, size)


def stack(canvas, x, y, top):
    """Vias from Metal2 at (x, y) up to Metal5 or TopMetal1."""
    for via, metal in (("via2", "m3"), ("via3", "m4"), ("via4", "m5")):
        canvas.square(via, x, y)
        pad(canvas, metal, x, y, 0.62 if metal == "m5" and top == "tm1" else PAD)
    if top == "tm1":
        canvas.square("topvia1", x, y, TOP_VIA)
        pad(canvas, "tm1", x, y, TOP_PAD)


def pieces(kind):
    """Devices of one side from the bottom up: name, fingers, y of the active."""
    if kind == "M":
        return [("switch_msb", MSB_FINGERS, DEVICE_Y)]
    return [("dummy_lsb", DUMMY_FINGERS, DEVICE_Y), ("switch_lsb", 1, DEVICE_Y + DUMMY_FINGERS * FINGER + 0.3 + 0.21)]


def cascode(canvas, devices, x, kind, pins):
    """The cell's cascode under its pair, sources to the cell-net port; returns its lowest drain stripe."""
    fingers = 8 if kind == "M" else 1

    # The LSB cascode sits at the top of the band, so its drain lies next to
    # the pair and the common source stays short.
    bottom = CASCODE_Y + (8 - fingers) * CASCODE_STEP
    canvas.place(devices["cascode_msb" if kind == "M" else "cascode_lsb"], x + 1.0, bottom, 1)
    stripes = [bottom + STRIPE + CASCODE_STEP * i for i in range(fingers + 1)]
    for i, stripe in enumerate(stripes):
        spot = x + CELL_X if i % 2 == 0 else x
        pad(canvas, "m1", spot, stripe, 0.29)
        canvas.square("via1", spot, stripe)

    # gate bar down to the VBC line
    top_gate = bottom + 0.84 + CASCODE_STEP * (fingers - 1)
    canvas.box("poly", x + CASCODE_BAR[0], VBC_Y - 0.15, x + CASCODE_BAR[1], top_gate)
    canvas.square("poly", x + sum(CASCODE_BAR) / 2, VBC_Y, 0.30)
    canvas.square("cont", x + sum(CASCODE_BAR) / 2, VBC_Y, 0.16)

    # cell net from its port to the sources
    top_source = stripes[fingers - fingers % 2]
    pad(canvas, "m2", x, PORT_Y)
    stack(canvas, x, PORT_Y, "m5")
    canvas.box("m5", x - 0.3, 0.0, x + 0.3, 0.6)
    canvas.text("m5_text", pins["cell"], x, PORT_Y)
    canvas.box("m2", x + CELL_X - 0.11, PORT_Y - 0.11, x, PORT_Y + 0.11)
    canvas.box("m2", x + CELL_X - 0.11, PORT_Y - 0.11, x + CELL_X + 0.11, top_source + 0.145)
    return stripes[1]


def pair(canvas, devices, x, net, drain_labels=True):
    kind, pins = net[1], names(net)
    canvas.place(devices["tap"], x - 1.5, TAP_Y)
    cascode_drain = cascode(canvas, devices, x, kind, pins)

    # The common source is a ladder: a rung on each source stripe of the
    # switches and one narrow strap from the cascode's drains up the middle.
    # A plate across the tile lay over the drain stripes and coupled 1.7 fF
    # into each output.
    low_source, top_source = None, 0.0
    for name, fingers, y in pieces(kind):
        if name.startswith("switch"):
            low_source = y + STRIPE
            for i in range(0, fingers + 1, 2):
                canvas.box("m2", x - RUNG, y + STRIPE + FINGER * i - 0.145, x + RUNG, y + STRIPE + FINGER * i + 0.145)
            top_source = max(top_source, y + STRIPE + FINGER * 2 * (fingers // 2) + 0.145)
    canvas.box("m2", x - STRAP_WIDTH / 2, cascode_drain - 0.145, x + STRAP_WIDTH / 2, top_source)
    canvas.text("m2_text", pins["cs"], x, (cascode_drain + low_source) / 2)

    # shield between the pair's gate lines, and grounded poly between its
    # gate bars and the neighbours'
    canvas.box("m2", x - 0.1, top_source + 0.275, x + 0.1, STRAP[1])

    # The shield reaches down past the gate stubs, with a grounded Metal1
    # piece between them, because the open gap there coupled the two gates
    # by about 0.015 fF.
    canvas.box("m1", x - 0.105, GATE_VIA_Y - 0.45, x + 0.105, GATE_VIA_Y + 0.3)
    canvas.square("via1", x, GATE_VIA_Y - 0.25)
    for via, metal in (("via2", "m3"), ("via3", None)):
        canvas.square(via, x, sum(STRAP) / 2)
        if metal:
            pad(canvas, metal, x, sum(STRAP) / 2)
    for edge in (x - PITCH / 2, x + PITCH / 2):
        edge_shield(canvas, edge)

    for sign, gate, drain, band in ((-1, pins["gp"], pins["outp"], IOUTP_BAND), (1, pins["gn"], pins["outn"], IOUTN_BAND)):
        side = (lambda offset: x + sign * offset)
        gates, lowest_drain = [], None

        # devices, fingers across the tile
        for name, fingers, y in pieces(kind):
            canvas.place(devices[name], x - ACTIVE if sign < 0 else x + ACTIVE + 1.0, y, 1)
            gates += [y + POLY + FINGER * i for i in range(fingers)]
            for i in range(fingers + 1):
                stripe = y + STRIPE + FINGER * i
                if name.startswith("dummy"):
                    canvas.box("m1", side(0.30), stripe - 0.08, x, stripe + 0.08)
                elif i % 2 == 0:
                    pad(canvas, "m1", side(SOURCE_X), stripe, 0.29)
                    canvas.square("via1", side(SOURCE_X), stripe)
                else:
                    pad(canvas, "m1", side(DRAIN_X), stripe, 0.29)
                    canvas.square("via1", side(DRAIN_X), stripe)
                    lowest_drain = stripe if lowest_drain is None else min(lowest_drain, stripe)

        # The poly bar alone carries the gate up to one contact above the
        # devices, and a Metal1 stub takes it under the drain riser to the
        # gate line. The bar's resistance, about 200 ohm by its drawn size,
        # is not extracted (capacitance only); into the gate's 10 fF it would
        # add about 2 ps.
        gate_contact(canvas, side(GATE_X), side(GATE_BAR[0]), side(GATE_BAR[1]), gates[0] - 0.15)
        canvas.box("m1", side(GATE_LINE_X), GATE_VIA_Y - 0.1, side(GATE_X), GATE_VIA_Y + 0.1)
        pad(canvas, "m1", side(GATE_LINE_X), GATE_VIA_Y, 0.29)
        canvas.square("via1", side(GATE_LINE_X), GATE_VIA_Y)

        # The gate line runs in Metal2 beside a grounded line in the middle
        # of the tile, which it shares with the partner gate, and the drain
        # rises in Metal4, two levels above it. Side by side in Metal3 and
        # Metal2 the lines coupled about 1 fF into the partner and 0.5 fF
        # into the drain.
        canvas.box("m2", side(GATE_LINE_X) - 0.1, GATE_VIA_Y - 0.25, side(GATE_LINE_X) + 0.1, TOP)
        canvas.square("via2", side(GATE_LINE_X), TOP - 0.3)
        pad(canvas, "m3", side(GATE_LINE_X), TOP - 0.3)
        canvas.text("m3_text", gate, side(GATE_LINE_X), TOP - 0.3)

        # Each gate line also runs a short way beside the next tile's riser
        # of the other output. That coupling matches the one to its own
        # drain at the devices, so a switching pair puts no net charge into
        # either output.
        trim(canvas, side(GATE_LINE_X), side(TRIM_X), TRIM_GP if sign < 0 else TRIM_GN)

        # Both drain lines run under both buses to the top of IOUTN, so the
        # two sides carry the same wire whichever bus they join.
        canvas.box("m2", side(DRAIN_X) - 0.13, lowest_drain - 0.145, side(DRAIN_X) + 0.13, DRAIN_VIA_Y + 0.145)
        pad(canvas, "m2", side(DRAIN_X), DRAIN_VIA_Y)
        for via, metal in (("via2", "m3"), ("via3", "m4")):
            canvas.square(via, side(DRAIN_X), DRAIN_VIA_Y)
            pad(canvas, metal, side(DRAIN_X), DRAIN_VIA_Y)
        canvas.box("m4", side(DRAIN_X) - 0.13, DRAIN_VIA_Y, side(DRAIN_X) + 0.13, IOUTN_BAND[1])
        canvas.square("via4", side(DRAIN_X), centre(band))
        pad(canvas, "m5", side(DRAIN_X), centre(band), 0.62)
        canvas.square("topvia1", side(DRAIN_X), centre(band), TOP_VIA)
        pad(canvas, "tm1", side(DRAIN_X), centre(band), TOP_PAD)
        if drain_labels:
            canvas.text("tm1_text", drain, side(DRAIN_X), centre(band))

    # dummies' sources and drains to the rail
    if kind == "L":
        stripes = [DEVICE_Y + STRIPE + FINGER * i for i in range(DUMMY_FINGERS + 1)]
        canvas.box("m1", x - 0.08, RAIL[0], x + 0.08, stripes[-1] + 0.08)


def trim(canvas, line, x, span):
    """Metal4 run of a gate line beside the neighbouring tile's drain riser."""
    y = span[0]
    canvas.square("via2", line, y)
    canvas.box("m3", min(line, x) - 0.145, y - 0.1, max(line, x) + 0.145, y + 0.1)
    canvas.square("via3", x, y)
    canvas.box("m4", x - 0.1, y - 0.145, x + 0.1, y + span[1])


def tie(canvas, x, outward, span):
    """Drain riser stub past an outer pair, for its outer gate line's trim."""
    drain, stub = x - outward * DRAIN_X, x + outward * (PITCH - DRAIN_X)
    canvas.box("m4", stub - 0.13, min(TIE_Y, span[0] - 1.0) - 0.13, stub + 0.13, max(TIE_Y, span[0] + span[1] + 1.0))

    # The step in Metal4 keeps the via clear of the shields' Metal5 join
    # in the bus cell.
    step = x + outward * (PITCH / 2 + 0.3)
    canvas.box("m4", min(stub, step) - 0.13, TIE_Y - 0.13, max(stub, step) + 0.13, TIE_Y + 0.13)
    canvas.box("m5", min(drain, step) - 0.15, TIE_Y - 0.15, max(drain, step) + 0.15, TIE_Y + 0.15)
    pad(canvas, "m4", step, TIE_Y)
    for point in (drain, step):
        canvas.square("via4", point, TIE_Y)


def gate_contact(canvas, x, bar_low, bar_high, bottom):
    """Gate bar from its lowest finger to one contact, which lies on its inner edge."""
    canvas.box("poly", bar_low, bottom, bar_high, GATE_VIA_Y - 0.15)
    canvas.square("poly", x, GATE_VIA_Y, 0.30)
    canvas.square("cont", x, GATE_VIA_Y, 0.16)
    pad(canvas, "m1", x, GATE_VIA_Y, 0.31)


def edge_shield(canvas, x):
    """Grounded poly on a tile's edge, contacted on the rail."""
    canvas.box("poly", x - EDGE_POLY / 2, RAIL[0], x + EDGE_POLY / 2, GATE_VIA_Y + 0.3)
    canvas.square("poly", x, sum(RAIL) / 2, 0.30)
    canvas.square("cont", x, sum(RAIL) / 2, 0.16)


def riser(canvas, x, inward):
    """VSS from the rail up to both shields and the strap."""
    pad(canvas, "m1", x, sum(RAIL) / 2, 0.29)
    canvas.square("via1", x, sum(RAIL) / 2)
    canvas.box("m2", x - 0.13, sum(RAIL) / 2 - 0.145, x + 0.13, sum(STRAP) / 2 + 0.145)
    for band in (LOW_SHIELD, HIGH_SHIELD):
        stack(canvas, x, centre(band), "tm1")
    canvas.square("via2", x, sum(STRAP) / 2)
    pad(canvas, "m3", x, sum(STRAP) / 2)
    canvas.square("via3", x, sum(STRAP) / 2)

    # A grounded gate bar where the next pair's would be gives the outer
    # pairs' gates the same neighbour as the others.
    edge = x + inward * END / 2
    contact = edge - inward * (PITCH / 2 - GATE_X)
    bar = [edge - inward * (PITCH / 2 - end) for end in GATE_BAR]
    gate_contact(canvas, contact, min(bar), max(bar), DEVICE_Y + POLY - 0.15)
    canvas.box("m1", x, GATE_VIA_Y - 0.1, contact, GATE_VIA_Y + 0.1)
    pad(canvas, "m1", x, GATE_VIA_Y, 0.29)
    canvas.square("via1", x, GATE_VIA_Y)


def row_extent():
    left = array.xs(-1) + (array.xs(17) - array.xs(-1) - (LSB_CELLS + MSB_CELLS) * PITCH) / 2
    left = round(left / 0.01) * 0.01
    return left, left + (LSB_CELLS + MSB_CELLS) * PITCH


def draw_row(canvas, devices, order, drain_labels=True):
    left, right = row_extent()
    for slot, net in enumerate(order):
        pair(canvas, devices, left + PITCH * (slot + 0.5), net, drain_labels)
    canvas.box("m1", left - END, RAIL[0], right + END, RAIL[1])
    canvas.text("m1_text", "VSS", left - END + 0.3, sum(RAIL) / 2)
    canvas.box("m1", left - END, VBC_Y - VBC_WIDTH / 2, right + END, VBC_Y + VBC_WIDTH / 2)
    for x in (left - END + 0.3, right + END - 0.3):
        canvas.text("m1_text", "VBC", x, VBC_Y)
    canvas.box("m4", left - END / 2 - 0.19, STRAP[0], right + END / 2 + 0.19, STRAP[1])
    for x, inward in ((left - END / 2, 1), (right + END / 2, -1)):
        riser(canvas, x, inward)
    tie(canvas, left + PITCH / 2, -1, TRIM_GP)
    tie(canvas, right - PITCH / 2, 1, TRIM_GN)


def draw_bus(canvas):
    left, right = row_extent()
    start, end = left - END, right + END
    for band in bands():
        canvas.box("tm1", start, band[0], end, band[1])

    # shields joined under both ends of the buses
    for x in (left - END / 2, right + END / 2):
        canvas.box("m5", x - 0.31, centre(LOW_SHIELD) - 0.31, x + 0.31, centre(HIGH_SHIELD) + 0.31)
        for band in (LOW_SHIELD, HIGH_SHIELD):
            canvas.square("topvia1", x, centre(band), TOP_VIA)
    canvas.text("tm1_text", "IOUTP", start + 1.0, centre(IOUTP_BAND))
    canvas.text("tm1_text", "IOUTN", start + 1.0, centre(IOUTN_BAND))
    canvas.text("tm1_text", "VSS", start + 3.0, centre(LOW_SHIELD))
    return end - start


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def bus_resistance(length):
    worst = 0.0
    for name in ("IOUTP", "IOUTN"):
        ohms = TM1_OHM_SQ * length / BUS_WIDTH
        worst = max(worst, ohms)
        print(f"{name} bus  TopMetal1  {BUS_WIDTH:.2f} x {length:.2f} um  {ohms:.3f} ohm  "
              f"{ohms * 1.02:.3f} mV at 1.02 mA")
    return worst


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text.strip().lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def capacitors(path):
    """Every C element of a netlist as (net, net, fF), nets in upper case."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = []
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower().startswith("c"):
            found.append((fields[1].upper(), fields[2].upper(), value(fields[3].split("=")[-1]) * 1e15))
    return found


def wiring(elements):
    """Total capacitance of every net, fF."""
    total = {}
    for first, second, femto in elements:
        for net in (first, second):
            total[net] = total.get(net, 0.0) + femto
    return total


def net_class(net):
    for prefix, name in (("GP", "GP"), ("GN", "GN"), ("OUTP", "OUTP"), ("OUTN", "OUTN"),
                         ("CL", "cell"), ("CM", "cell"), ("CS", "CS"), ("VBC", "VBC"), ("VSS", "VSS")):
        if net.startswith(prefix):
            return name
    return None


COUPLING = [("GP", "GN"), ("GP", "OUTP"), ("GN", "OUTN"), ("GP", "OUTN"), ("GN", "OUTP"),
            ("GP", "cell"), ("GN", "cell"), ("GP", "CS"), ("GN", "CS"), ("GP", "VBC"), ("GN", "VBC"),
            ("GP", "VSS"), ("GN", "VSS"), ("cell", "OUTP"), ("cell", "OUTN"), ("CS", "OUTP"), ("CS", "OUTN"),
            ("CS", "cell"), ("CS", "CS"), ("CS", "VBC"), ("CS", "VSS"), ("cell", "VBC"),
            ("OUTP", "OUTN"), ("OUTP", "VSS"), ("OUTN", "VSS")]


def coupling(elements):
    lines = LSB_CELLS + MSB_CELLS
    total, each = {}, {}
    for first, second, femto in elements:
        classes = (net_class(first), net_class(second))
        for key in COUPLING:
            if classes == key or classes[::-1] == key:
                total[key] = total.get(key, 0.0) + femto
                net = first if classes[0] == key[0] else second
                each[key, net] = each.get((key, net), 0.0) + femto
    partner = [femto for first, second, femto in elements
               if {net_class(first), net_class(second)} == {"GP", "GN"} and first[2:] == second[2:]]
    print("coupling by class, fF, summed over the row, per line of the first class and its largest line")
    print(f"  partner GP to GN  {sum(partner):7.2f}  {sum(partner) / lines:6.3f}  {max(partner, default=0.0):6.3f}")
    for key in COUPLING:
        largest = max((femto for (name, _), femto in each.items() if name == key), default=0.0)
        print(f"  {key[0]:>4} to {key[1]:<4}  {total.get(key, 0.0):7.2f}  {total.get(key, 0.0) / lines:6.3f}  {largest:6.3f}")


def balance(elements):
    """Each gate line's coupling to the two outputs, its cell net and its common source."""
    between = {}
    for first, second, femto in elements:
        for one, other in ((first, second), (second, first)):
            key = (one, net_class(other) if net_class(other) in ("OUTP", "OUTN") else other)
            between[key] = between.get(key, 0.0) + femto
    print("gate-line balance, fF: a to its own output, b to the other, c to its cell net, d to its common source")
    print(f"  {'pair':>5}  {'a GP':>6} {'b GP':>6} {'a-b GP':>7}  {'a GN':>6} {'b GN':>6} {'a-b GN':>7}"
          f"  {'c_p':>6} {'c_n':>6} {'c_p-c_n':>7}  {'d_p':>6} {'d_n':>6} {'d_p-d_n':>7}")
    worst = [0.0, 0.0, 0.0]
    for net in cell_nets():
        pins = names(net)
        a_p, b_p = between.get((pins["gp"], "OUTP"), 0.0), between.get((pins["gp"], "OUTN"), 0.0)
        a_n, b_n = between.get((pins["gn"], "OUTN"), 0.0), between.get((pins["gn"], "OUTP"), 0.0)
        c_p, c_n = between.get((pins["gp"], net), 0.0), between.get((pins["gn"], net), 0.0)
        d_p, d_n = between.get((pins["gp"], pins["cs"]), 0.0), between.get((pins["gn"], pins["cs"]), 0.0)
        worst = [max(worst[0], abs(a_p - b_p), abs(a_n - b_n)), max(worst[1], abs(c_p - c_n)), max(worst[2], abs(d_p - d_n))]
        print(f"  {net:>5}  {a_p:6.3f} {b_p:6.3f} {a_p - b_p:7.3f}  {a_n:6.3f} {b_n:6.3f} {a_n - b_n:7.3f}"
              f"  {c_p:6.3f} {c_n:6.3f} {c_p - c_n:7.3f}  {d_p:6.3f} {d_n:6.3f} {d_p - d_n:7.3f}")
    print(f"  largest |a-b| {worst[0]:.3f} fF, largest |c_p-c_n| {worst[1]:.3f} fF, largest |d_p-d_n| {worst[2]:.3f} fF")


def spread(title, figures, nets):
    print(title)
    for first in range(0, len(nets), 8):
        print("  " + "  ".join(f"{net:>5} {figures.get(net, 0.0):6.2f}" for net in nets[first:first + 8]))
    msb = [figures.get(net, 0.0) for net in nets if "M" in net]
    mean = sum(msb) / len(msb)
    print(f"  MSB  mean {mean:.2f}  least {min(msb):.2f}  largest {max(msb):.2f}  "
          f"spread {max(msb) - min(msb):.2f} fF ({(max(msb) - min(msb)) / mean * 100:.1f} %)")


def report(path):
    elements = capacitors(path)
    figures = wiring(elements)
    spread(f"cell-net wiring capacitance, fF, {path}", figures, cell_nets())
    spread("common-source wiring capacitance, fF", figures, [names(net)["cs"] for net in cell_nets()])
    for side in ("GP", "GN"):
        nets = [f"{side}L{k}" for k in range(1, LSB_CELLS + 1)] + [f"{side}M{k}" for k in range(1, MSB_CELLS + 1)]
        spread(f"{side} line wiring capacitance, fF", figures, nets)
    coupling(elements)
    balance(elements)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def build(name, folder, order, row=False, bus=False, drain_labels=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    devices = {} if not row else {
        "switch_msb": layout.create_cell("nmos", "SG13_dev", {"w": f"{MSB_FINGERS}u", "l": f"{SWITCH_L}u", "ng": MSB_FINGERS}),
        "switch_lsb": layout.create_cell("nmos", "SG13_dev", {"w": "1u", "l": f"{SWITCH_L}u", "ng": 1}),
        "dummy_lsb":  layout.create_cell("nmos", "SG13_dev", {"w": f"{DUMMY_FINGERS}u", "l": f"{SWITCH_L}u", "ng": DUMMY_FINGERS}),
        "cascode_msb": layout.create_cell("nmos", "SG13_dev", {"w": "16u", "l": "0.5u", "ng": 8}),
        "cascode_lsb": layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.5u", "ng": 1}),
        "tap":        layout.create_cell("ptap1", "SG13_dev", {"w": "3u", "l": "0.3u"}),
    }
    canvas = Canvas(layout, top)
    length = None
    if row:
        draw_row(canvas, devices, order, drain_labels)
    if bus:
        length = draw_bus(canvas)
    path = folder / f"{name}.gds"
    array.write_gds(layout, top, path)
    return path, length


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("picture", nargs="?")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--report", action="store_true")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / "switch_row.spice"))
    options = parser.parse_args()

    if options.report:
        report(options.extracted)
        return 0

    folder = Path(options.gds)
    left, right = row_extent()
    places = [left + PITCH * (slot + 0.5) for slot in range(LSB_CELLS + MSB_CELLS)]
    order, spans = row_order(places)

    build("switch_row", folder, order, row=True)
    _, length = build("output_bus", folder, order, bus=True)
    joined, _ = build("switch_row_bus", folder, order, row=True, bus=True, drain_labels=False)

    # place, net and distance of the port from its bus in the array
    print("row order, pair centre x, um, and jog to the array's bus")
    for first in range(0, len(order), 6):
        print("  " + "  ".join(f"{net:>4} {places[k]:7.2f} {jog(spans[net], places[k]):4.1f}"
                               for k, net in enumerate(order) if first <= k < first + 6))
    print(f"{sum(jog(spans[net], places[k]) > 0 for k, net in enumerate(order))} ports need a jog")

    worst = bus_resistance(length)
    if options.picture:
        array.draw_picture(joined, options.picture, 480, 90)
    if worst > BUS_LIMIT:
        print(f"bus resistance {worst:.3f} ohm over {BUS_LIMIT} ohm")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
