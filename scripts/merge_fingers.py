#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    joins extracted fingers back into schematic devices
# ----------------------------------------------------------------------------
"""Writes an extracted netlist with each multi-finger device as one instance.

    merge_fingers.py SCHEMATIC EXTRACTED OUTPUT

Magic gives every gate finger of the switch row its own device, 608 in all
against the schematic's 90, and each PSP instance costs simulation time and
a mismatch draw of its own. The fingers of one schematic device share its
gate and its two diffusion nets, so they are summed into one instance with
the schematic's name, w and ng, in the schematic's order. Diffusion areas
and perimeters are summed on the net that each one touches. Every wiring
capacitor of the extraction is kept as it is.

Where the summed areas and perimeters equal the kit's own formula for that
w and ng within 1 %, they are left for the kit to compute, because the
kit's device takes another branch when they are given and a seed then
draws other mismatch than on the schematic. A device whose drain, source
and bulk are one net (the gate-load dummies) has no junction under bias,
so its areas are left to the kit too.
"""

import re
import sys
from pathlib import Path

SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = SIZE.match(text)
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def kit_areas(w, ng):
    """ad, as, pd, ps that the kit's sg13_lv_nmos computes when none is given."""
    z1, z2, finger = 0.34e-6, 0.38e-6, max(w / ng, 0.15e-6)
    if ng % 2:
        area = finger * (z1 + (ng - 1) / 2 * z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    return (finger * z2 / 2 * ng, finger * (2 * z1 + max(0, (ng - 2) / 2) * z2),
            (finger + z2) * ng, 2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2))


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    words = line.split()
    nets, model = words[1:5], words[5]
    params = dict(word.split("=", 1) for word in words[6:])
    return words[0], nets, model, params


def schematic_devices(path):
    devices = []
    for line in logical_lines(Path(path).read_text()):
        line = line.split("$")[0].strip()
        if line.lower().startswith("x"):
            devices.append(device(line))
    return devices


def device_key(nets, model, length):
    """Magic writes a labelled inner net in lower case, so nets match in any case."""
    drain, gate, source, bulk = (net.lower() for net in nets)
    return gate, frozenset((drain, source)), bulk, model, length


def merge(schematic, extracted):
    wanted = {}
    for name, (drain, gate, source, bulk), model, params in schematic:
        key = device_key((drain, gate, source, bulk), model, value(params["l"]))
        if key in wanted:
            raise ValueError(f"{name} and {wanted[key]['name']} share their nets")
        wanted[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "params": params,
                       "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}

    head, other, tail = [], [], []
    for line in logical_lines(Path(extracted).read_text()):
        low = line.lower()
        if low.startswith(".subckt") or (not other and not low.startswith(("x", "c", "r", ".ends"))):
            head.append(line)
        elif low.startswith(".ends"):
            tail.append(line)
        elif low.startswith("x"):
            _, (drain, gate, source, bulk), model, params = device(line)
            key = device_key((drain, gate, source, bulk), model, value(params["l"]))
            if key not in wanted:
                raise ValueError(f"extracted device on {drain} {gate} {source} has no schematic device")
            entry = wanted[key]
            entry["w"] += value(params["w"])
            entry["ng"] += int(params.get("ng", "1"))
            for net, area, perimeter in ((drain.lower(), "ad", "pd"), (source.lower(), "as", "ps")):
                entry["area"][net] = entry["area"].get(net, 0.0) + value(params.get(area, "0"))
                entry["perimeter"][net] = entry["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))
            other.append(None)
        else:
            other.append(line)

    lines = []
    for entry in wanted.values():
        drain, gate, source, bulk = entry["nets"]
        w, ng = value(entry["params"]["w"]), int(entry["params"].get("ng", "1"))
        if entry["ng"] != ng or abs(entry["w"] - w) > 0.01 * w:
            raise ValueError(f"{entry['name']}: extracted w={entry['w']:.3g} ng={entry['ng']}, schematic w={w:.3g} ng={ng}")
        inner, outer = drain.lower(), source.lower()
        if inner == outer:
            ad = as_ = entry["area"][inner] / 2
            pd = ps = entry["perimeter"][inner] / 2
        else:
            ad, as_ = entry["area"].get(inner, 0.0), entry["area"].get(outer, 0.0)
            pd, ps = entry["perimeter"].get(inner, 0.0), entry["perimeter"].get(outer, 0.0)
        sizes = f"w={entry['params']['w']} l={entry['params']['l']} ng={ng}"
        drawn = (ad, as_, pd, ps)
        same = all(abs(x - y) <= 0.01 * y for x, y in zip(drawn, kit_areas(w, ng)))
        if not (same or drain == source == bulk):
            sizes += f" ad={ad:.5g} as={as_:.5g} pd={pd:.5g} ps={ps:.5g}"
        lines.append(f"{entry['name']} {drain} {gate} {source} {bulk} {entry['model']} {sizes} pre_layout=0")
    return head, lines, [line for line in other if line is not None], tail


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    try:
        head, devices, wiring, tail = merge(schematic_devices(argv[1]), argv[2])
    except (ValueError, KeyError) as error:
        sys.exit(f"merge_fingers: {error}")
    note = [f"* Fingers of {argv[2]} merged by scripts/merge_fingers.py, never hand-edited"]
    Path(argv[3]).write_text("\n".join(note + head + devices + wiring + tail) + "\n")
    print(f"merge_fingers: {len(wiring)} wiring elements, {len(devices)} devices written to {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
