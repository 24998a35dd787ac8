#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_array.py    boxes and labels of the drawn array
# ----------------------------------------------------------------------------
"""Reads a GDS with the klayout module, so it runs under $PYTHON_EXE.

    plot_array.py GDS LAYER/DATATYPE ...

Prints one JSON object on stdout: the top cell's name, its bounding box,
every shape of the named layers flattened into boxes, and the texts of the
pin label layers, all in um. scripts/plots.py draws it. A file that can't be
read, or a named layer that holds no shape, exits with status 2.
"""

import json
import sys

import klayout.db as db

LABEL_LAYERS = [(8, 25), (30, 25)]


def shapes(layout, cell, index):
    boxes = []
    found = cell.begin_shapes_rec(index)
    while not found.at_end():
        shape = found.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            # A polygon or path is drawn by its bounding box, which is exact
            # for this array because the generator draws boxes alone.
            box = shape.bbox().transformed(found.trans()).to_dtype(layout.dbu)
            boxes.append([round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)])
        found.next()
    return boxes


def labels(layout, cell, index):
    texts = []
    found = cell.begin_shapes_rec(index)
    while not found.at_end():
        shape = found.shape()
        if shape.is_text():
            where = (found.dtrans() * shape.dtext).trans.disp
            texts.append([shape.text_string, round(where.x, 4), round(where.y, 4)])
        found.next()
    return texts


def main(argv):
    if len(argv) < 3:
        print("usage: plot_array.py GDS LAYER/DATATYPE ...", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        print(f"plot_array: can't read {argv[1]}: {error}", file=sys.stderr)
        return 2
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"plot_array: {argv[1]} has {len(tops)} top cells, not one", file=sys.stderr)
        return 2
    top = tops[0]

    found = {}
    for name in argv[2:]:
        layer, datatype = (int(part) for part in name.split("/"))
        index = layout.find_layer(layer, datatype)
        boxes = [] if index is None else shapes(layout, top, index)
        if not boxes:
            print(f"plot_array: {argv[1]} holds no shape on {name}", file=sys.stderr)
            return 2
        found[name] = boxes

    texts = []
    for layer, datatype in LABEL_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            texts += labels(layout, top, index)

    frame = top.dbbox()
    json.dump({"top": top.name, "bbox": [frame.left, frame.bottom, frame.right, frame.top],
               "layers": found, "labels": texts}, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
