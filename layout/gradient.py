#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gradient.py    centroids and gradient INL and DNL of a placement
# ----------------------------------------------------------------------------
import re
import sys

import numpy as np

LABEL = re.compile(r"^(?:([LM])([1-9]\d*)|D)$")


class PlacementError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Placement table
# ----------------------------------------------------------------------------

# Rows top first, of labels L1..Ln (one-unit LSB cells), M1..Mm (MSB cells
# of n + 1 units each) and D (dummy)
def read_table(rows):
    if rows is None or len(rows) == 0:
        raise PlacementError("the placement table is missing or empty")
    try:
        table = [[str(label).strip() for label in row] for row in rows]
    except TypeError:
        raise PlacementError("a row of the placement table is not a list of labels")
    width = len(table[0])
    if width == 0 or any(len(row) != width for row in table):
        raise PlacementError("the placement table is not rectangular")

    units = {}
    for r, row in enumerate(table):
        for c, label in enumerate(row):
            if not LABEL.match(label):
                raise PlacementError(f"unknown label {label!r} at row {r}, column {c}")
            units[label] = units.get(label, 0) + 1

    lsb = sorted((int(name[1:]) for name in units if name[0] == "L"))
    msb = sorted((int(name[1:]) for name in units if name[0] == "M"))
    if lsb != list(range(1, len(lsb) + 1)) or msb != list(range(1, len(msb) + 1)):
        raise PlacementError("cells are not numbered 1, 2, 3 and on without a gap")
    if not msb:
        raise PlacementError("the placement holds no MSB cell")
    size = len(lsb) + 1
    if size & (size - 1):
        raise PlacementError(f"{len(lsb)} LSB cells do not make whole bits")
    for k in lsb:
        if units[f"L{k}"] != 1:
            raise PlacementError(f"LSB cell {k} holds {units[f'L{k}']} units, not 1")
    for k in msb:
        if units[f"M{k}"] != size:
            raise PlacementError(f"MSB cell {k} holds {units[f'M{k}']} units, not {size}")
    return np.array(table)


# unit pitches from the centre, x to the right and y up
def positions(table):
    rows, columns = table.shape
    y, x = np.mgrid[0:rows, 0:columns].astype(float)
    return x - (columns - 1) / 2, (rows - 1) / 2 - y


def cells(table):
    lsb = sum(1 for label in np.unique(table) if label.startswith("L"))
    msb = sum(1 for label in np.unique(table) if label.startswith("M"))
    return [f"L{k}" for k in range(1, lsb + 1)], [f"M{k}" for k in range(1, msb + 1)]


def centroids(table):
    x, y = positions(table)
    lsb, msb = cells(table)
    return {name: (float(x[table == name].mean()), float(y[table == name].mean())) for name in lsb + msb}


# ----------------------------------------------------------------------------
# Gradients and linearity
# ----------------------------------------------------------------------------

# outermost columns, or rows, differ by size
def linear(table, size, axis):
    x, y = positions(table)
    along = x if axis == "x" else y
    span = along.max() - along.min()
    return 1 + size * along / span if span else np.ones_like(along)


# a bowl about the centre, rising by size to the corner places
def quadratic(table, size):
    x, y = positions(table)
    square = x ** 2 + y ** 2
    return 1 + size * square / square.max()


# endpoint INL and DNL in LSB; MSB cell k is on from code k (n + 1)
def linearity(table, weight):
    lsb, msb = cells(table)
    lsb_currents = np.array([weight[table == name].sum() for name in lsb])
    msb_currents = np.array([weight[table == name].sum() for name in msb])
    bits = len(lsb) + 1
    lsb_sums = np.concatenate([[0.0], np.cumsum(lsb_currents)])
    msb_sums = np.concatenate([[0.0], np.cumsum(msb_currents)])
    codes = np.arange(bits * (len(msb) + 1))
    current = msb_sums[codes // bits] + lsb_sums[codes % bits]

    step = (current[-1] - current[0]) / codes[-1]
    inl = (current - current[0]) / step - codes
    dnl = np.diff(current) / step - 1
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def figures(rows, size=0.01):
    table = read_table(rows)
    along_x = linearity(table, linear(table, size, "x"))
    along_y = linearity(table, linear(table, size, "y"))
    bowl = linearity(table, quadratic(table, size))
    return {
        "linear_inl_lsb":    max(along_x[0], along_y[0]),
        "linear_dnl_lsb":    max(along_x[1], along_y[1]),
        "quadratic_inl_lsb": bowl[0],
        "quadratic_dnl_lsb": bowl[1],
    }


# ----------------------------------------------------------------------------
# Reference placements
# ----------------------------------------------------------------------------

def blocked():
    # each MSB cell in one 2 x 4 block, in raster order, LSB cells last
    blocks = [[f"M{k}"] * 8 for k in range(1, 32)] + [[f"L{k}" for k in range(1, 8)] + ["D"]]
    table = [[None] * 16 for _ in range(16)]
    for index, block in enumerate(blocks):
        top, left = 2 * (index // 4), 4 * (index % 4)
        for place, label in enumerate(block):
            table[top + place // 4][left + place % 4] = label
    return table


def report(rows, out=sys.stdout):
    for name, value in figures(rows).items():
        print(f"{name:<18} = {value:.4f}", file=out)
