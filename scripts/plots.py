#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet figures from bench runs
# ----------------------------------------------------------------------------
"""Datasheet figures of the DAC, drawn from the runs of signoff sim or signoff run.

    plots.py RUNS_ROOT OUT_FOLDER [--gds GDS] [--label TEXT]

The PNG files datasheet_inl_dnl.png, datasheet_fullscale.png,
datasheet_glitch.png, datasheet_dwa.png and datasheet_array.png are generated
by this script and are not edited by hand. Runs are looked for anywhere below RUNS_ROOT, in
spec/BENCH/CORNER folders, and those of planted faults are left out. A figure
whose runs are missing, repeated or garbled is not drawn (an old copy is
removed), and the script exits with status 1.
"""

import argparse
import io
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import PolyCollection
from matplotlib.lines import Line2D
from matplotlib.patches import Patch, Rectangle
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import dacwave  # noqa: E402
import inl  # noqa: E402
import model  # noqa: E402
import model_bench  # noqa: E402
import stimulus  # noqa: E402

# ----------------------------------------------------------------------------
# Limits and style
# ----------------------------------------------------------------------------

CORNERS         = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SPARE_COLOURS   = ["tab:green", "tab:purple", "tab:orange", "tab:brown", "tab:olive"]
LSB_MV          = 0.8
INL_LIMIT_LSB   = 0.75
DNL_LIMIT_LSB   = 0.5
SETTLE_LIMIT_NS = 3.0
WINDOW_NS       = (-0.5, stimulus.PERIOD_NS)
SIZE_IN         = (8.0, 5.0)
DPI             = 100
PALETTE         = 128
DETAIL_UM       = 32.0

# Drawn layers of the array: GDS layer, name, colour of the kit's layer table
ARRAY_LAYERS = [
    ("1/0",  "Activ",    "#00c000"),
    ("5/0",  "GatPoly",  "#bf4026"),
    ("8/0",  "Metal1",   "#39bfff"),
    ("10/0", "Metal2",   "#9090a8"),
    ("30/0", "Metal3",   "#d80000"),
    ("50/0", "Metal4",   "#7cc020"),
]


class Missing(Exception):
    pass


# ----------------------------------------------------------------------------
# Finding runs
# ----------------------------------------------------------------------------

def run_folders(root, bench):
    folders = []
    for path in root.glob(f"**/spec/{bench}/*"):
        if path.is_dir() and "faults" not in path.relative_to(root).parts:
            folders.append(path)
    if not folders:
        raise Missing(f"no run of the {bench} bench below {root} (looked for **/spec/{bench}/CORNER)")
    return sorted(folders)


def corner_order(names):
    known = [name for name in CORNERS if name in names]
    return known + sorted(name for name in names if name not in CORNERS)


def colours(names):
    spare = iter(SPARE_COLOURS)
    return {name: CORNERS.get(name) or next(spare, "tab:gray") for name in corner_order(names)}


def require_corners(found, bench):
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise Missing(f"the {bench} bench has no run at {', '.join(missing)}")


def whole_dac_runs(root, bench):
    """One folder for each corner, each holding wave.txt."""
    runs = {}
    for folder in run_folders(root, bench):
        if folder.name in runs:
            raise Missing(f"two {bench} runs at {folder.name}: {runs[folder.name]} and {folder}; give a narrower root")
        if not (folder / "wave.txt").is_file():
            raise Missing(f"{folder} holds no wave.txt (see its run.log)")
        runs[folder.name] = folder
    require_corners(runs, bench)
    return {name: runs[name] for name in corner_order(runs)}


def mismatch_runs(root):
    """Sample folders grouped by corner, each holding run.log."""
    runs = {}
    for folder in run_folders(root, "mismatch"):
        match = re.fullmatch(r"(.+)_sample_(\d+)", folder.name)
        corner, sample = (match[1], int(match[2])) if match else (folder.name, -1)
        if not (folder / "run.log").is_file():
            raise Missing(f"{folder} holds no run.log")
        samples = runs.setdefault(corner, {})
        if sample in samples:
            raise Missing(f"two mismatch runs named {folder.name}: {samples[sample]} and {folder}; give a narrower root")
        samples[sample] = folder
    require_corners(runs, "mismatch")
    return {name: [runs[name][sample] for sample in sorted(runs[name])] for name in corner_order(runs)}


# ----------------------------------------------------------------------------
# Figure frame
# ----------------------------------------------------------------------------

def figure(rows, columns, **options):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, layout="constrained", **options)
    return fig, axes


def finish(fig, path, label):
    fig.text(0.005, 0.005, label, ha="left", va="bottom", fontsize=7, color="0.45")
    drawn = io.BytesIO()
    fig.savefig(drawn, format="png", dpi=DPI)
    plt.close(fig)

    # Antialiased traces leave thousands of shades, so the image is cut to a
    # palette to keep each file well under 100 kB.
    Image.open(drawn).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)


def window(time, vout, edge_s):
    relative = (time - edge_s) * 1e9
    keep = (relative >= WINDOW_NS[0]) & (relative <= WINDOW_NS[1])
    return relative[keep], vout[keep]


# ----------------------------------------------------------------------------
# INL and DNL
# ----------------------------------------------------------------------------

def plot_inl_dnl(root, path, label):
    runs = mismatch_runs(root)
    profiles = {}
    for corner, folders in runs.items():
        for folder in folders:
            try:
                text = (folder / "run.log").read_text()
            except OSError as error:
                raise Missing(f"can't read {folder / 'run.log'}: {error}")
            try:
                lsb, msb = inl.read_currents(text)
                profiles.setdefault(corner, []).append(inl.profile(lsb, msb))
            except inl.BadRecord as error:
                raise inl.BadRecord(f"{folder / 'run.log'}: {error}")

    fig, (top, bottom) = figure(2, 1, sharex=True)
    codes = np.arange(256)
    handles = []
    for corner, colour in colours(runs).items():
        worst_inl = max(np.max(np.abs(curve)) for curve, _ in profiles[corner])
        worst_dnl = max(np.max(np.abs(steps)) for _, steps in profiles[corner])
        for curve, steps in profiles[corner]:
            top.plot(codes, curve, color=colour, linewidth=0.4)
            bottom.plot(codes[1:], steps, color=colour, linewidth=0.4)
        handles.append(Line2D([], [], color=colour, linewidth=1.2,
                              label=f"{corner}, {len(profiles[corner])} seeds, "
                                    f"worst |INL| {worst_inl:.2f}, |DNL| {worst_dnl:.2f} LSB"))

    largest = {
        "INL": max(np.max(np.abs(curve)) for curves in profiles.values() for curve, _ in curves),
        "DNL": max(np.max(np.abs(steps)) for curves in profiles.values() for _, steps in curves),
    }
    for axis, limit, name in ((top, INL_LIMIT_LSB, "INL"), (bottom, DNL_LIMIT_LSB, "DNL")):
        for sign in (1, -1):
            axis.axhline(sign * limit, color="0.3", linestyle="--", linewidth=0.9)
        reach = max(1.35 * limit, 1.1 * largest[name])
        axis.set_ylim(-reach, reach)
        axis.set_ylabel(f"{name} (LSB)")
        axis.grid(True, linewidth=0.3, color="0.85")
    handles.append(Line2D([], [], color="0.3", linestyle="--", linewidth=0.9,
                          label=f"limit, INL {INL_LIMIT_LSB} LSB, DNL {DNL_LIMIT_LSB} LSB"))
    bottom.set_xlim(0, 255)
    bottom.set_xticks([*range(0, 255, 32), 255])
    bottom.set_xlabel("Code")
    fig.legend(handles=handles, loc="outside upper center", fontsize=7, ncol=2, frameon=False)
    finish(fig, path, label)
    return [folder for folders in runs.values() for folder in folders]


# ----------------------------------------------------------------------------
# Full-scale settling
# ----------------------------------------------------------------------------

def slowest_steps(folder):
    """The full-scale rise and fall that settle last, as (index, settling time in s)."""
    time, columns = dacwave.read_wave(folder / "wave.txt", ["vout", "psupply"])
    vout = columns["vout"]
    figures, reason = dacwave.fullscale(time, vout, columns["psupply"])
    if reason:
        raise dacwave.BadRecord(f"{folder}: {reason}")
    lsb = figures["fullscale_mv"] * 1e-3 / 255
    codes = stimulus.fullscale_codes()
    slowest = {}
    for index in range(1, len(codes)):
        rising = codes[index] == 255
        settle = dacwave.settle_time(time, vout, index, lsb)
        if rising not in slowest or settle > slowest[rising][1]:
            slowest[rising] = (index, settle)
    return time, vout, slowest


def plot_fullscale(root, path, label):
    runs = whole_dac_runs(root, "fullscale")
    found = {corner: slowest_steps(folder) for corner, folder in runs.items()}

    fig, (step_axis, error_axis) = figure(2, 1, sharex=True)
    for corner, colour in colours(runs).items():
        time, vout, slowest = found[corner]
        for rising, style, words in ((True, "-", "0 to 255"), (False, "--", "255 to 0")):
            index, settle = slowest[rising]
            edge = stimulus.latch_edge_ns(index) * 1e-9
            before = dacwave.level(time, vout, stimulus.sample_ns(index - 1) * 1e-9)
            final = dacwave.level(time, vout, stimulus.sample_ns(index) * 1e-9)
            relative, value = window(time, vout, edge)
            sign = 1 if rising else -1
            step_axis.plot(relative, sign * (value - before) * 1e3, color=colour, linestyle=style, linewidth=1.0,
                           label=f"{corner}, {words}, {settle * 1e9:.2f} ns")
            error_axis.plot(relative, (value - final) * 1e3, color=colour, linestyle=style, linewidth=1.0)

    half_lsb = LSB_MV / 2
    error_axis.axhspan(-half_lsb, half_lsb, color="0.85", zorder=0, label=f"\u00b10.5 LSB ({half_lsb} mV)")
    for axis in (step_axis, error_axis):
        axis.axvline(SETTLE_LIMIT_NS, color="0.3", linestyle=":", linewidth=1.0)
        axis.axvline(0, color="0.6", linewidth=0.6)
        axis.grid(True, linewidth=0.3, color="0.85")
    error_axis.text(SETTLE_LIMIT_NS + 0.05, 1.6, f"{SETTLE_LIMIT_NS} ns limit", fontsize=7, color="0.3", va="top")
    step_axis.set_ylabel("Step (mV)")
    step_axis.legend(loc="lower right", fontsize=7, ncol=2, title="settles to 0.5 LSB in", title_fontsize=7)
    error_axis.set_ylim(-2, 2)
    error_axis.set_ylabel("Output \u2212 final (mV)")
    error_axis.set_xlim(*WINDOW_NS)
    error_axis.set_xlabel("Time from the latch CLK edge (ns)")
    error_axis.legend(loc="lower right", fontsize=7)
    finish(fig, path, label)
    return list(runs.values())


# ----------------------------------------------------------------------------
# Glitch
# ----------------------------------------------------------------------------

TRANSITIONS = [(7, 8), (127, 128)]


def glitch_traces(folder):
    time, columns = dacwave.read_wave(folder / "wave.txt", ["vout"])
    vout = columns["vout"]
    figures, reason = dacwave.glitch(time, vout)
    if reason:
        raise dacwave.BadRecord(f"{folder}: {reason}")
    codes = stimulus.glitch_codes()
    traces = []
    for (_, to), area in zip(TRANSITIONS, (figures["boundary_pvs"], figures["midscale_pvs"])):
        index = codes.index(to)
        edge = stimulus.latch_edge_ns(index) * 1e-9
        final = dacwave.level(time, vout, stimulus.sample_ns(index) * 1e-9)
        relative, value = window(time, vout, edge)
        traces.append((relative, (value - final) * 1e3 / LSB_MV, area))
    return traces


def plot_glitch(root, path, label):
    runs = whole_dac_runs(root, "glitch")
    found = {corner: glitch_traces(folder) for corner, folder in runs.items()}

    fig, axes = figure(1, 2)
    for number, ((start, to), axis) in enumerate(zip(TRANSITIONS, axes)):
        for corner, colour in colours(runs).items():
            relative, value, area = found[corner][number]
            axis.plot(relative, value, color=colour, linewidth=1.0, label=f"{corner}, {area:.3f} pV\u00b7s")
        axis.axhline(0, color="0.6", linewidth=0.6)
        axis.axvline(0, color="0.6", linewidth=0.6)
        axis.set_xlim(*WINDOW_NS)
        axis.set_title(f"{start:08b} to {to:08b}", fontsize=9)
        axis.set_xlabel("Time from the latch CLK edge (ns)")
        axis.grid(True, linewidth=0.3, color="0.85")
        axis.legend(loc="lower right", fontsize=7, title="glitch area", title_fontsize=7)
    axes[0].set_ylabel("Output \u2212 final level (LSB of 0.8 mV)")
    finish(fig, path, label)
    return list(runs.values())


# ----------------------------------------------------------------------------
# DWA mode
# ----------------------------------------------------------------------------

DWA_LIMIT_LSB = 0.15


def dwa_record(folder):
    """Transistor waveform and the per-cycle model errors of one dwa run, in LSB of the run's own span."""
    codes = stimulus.dwa_codes()
    time, columns = dacwave.read_wave(folder / "wave.txt", ["vout"])
    vout = columns["vout"]
    try:
        table = model.code_rows(model.read_output(folder / "model" / "dwa.out"), len(codes))
    except model.ModelError as error:
        raise Missing(f"{folder}: {error}")
    settled = np.asarray(dacwave.levels(time, vout, codes))
    average = np.asarray(dacwave.period_averages(time, vout, codes))
    try:
        lsb = model_bench.full_scale_lsb(settled, codes)
    except model_bench.BenchError as error:
        raise Missing(f"{folder}: {error}")
    phase = model.phase_column(stimulus.PERIOD_NS - stimulus.SAMPLE_BEFORE_NS)
    return {"time": time, "vout": vout, "lsb": lsb,
            "settled": (np.asarray(table[phase]) - settled) / lsb,
            "average": (np.asarray(table["v_avg"]) - average) / lsb,
            "model_settled": np.asarray(table[phase])}


def plot_dwa(root, path, label):
    # The row dwa_error is judged at tt, so the figure shows the tt seeds alone.
    folders = [folder for folder in run_folders(root, "dwa") if folder.name.split("_sample")[0] == "tt"]
    if not folders:
        raise Missing(f"no tt run of the dwa bench below {root}")
    records = {folder.name: dwa_record(folder) for folder in folders}
    codes = stimulus.dwa_codes()
    start = stimulus.latch_edge_ns(0) - stimulus.PERIOD_NS
    stop = stimulus.latch_edge_ns(len(codes) - 1) + stimulus.PERIOD_NS

    fig, (top, bottom) = figure(2, 1, sharex=True)
    first = records[folders[0].name]
    keep = (first["time"] * 1e9 >= start) & (first["time"] * 1e9 <= stop)
    top.plot(first["time"][keep] * 1e9, first["vout"][keep] * 1e3, color="black", linewidth=0.8,
             label=f"transistors, {folders[0].name}")
    samples = [stimulus.sample_ns(index) for index in range(len(codes))]
    top.plot(samples, first["model_settled"] * 1e3, "o", color="tab:red", markersize=3, label="model, settled")
    for index, code in enumerate(codes):
        top.annotate(str(code), (stimulus.latch_edge_ns(index) + stimulus.PERIOD_NS / 2, 112), fontsize=6,
                     ha="center", color="0.35")
    top.set_ylim(-120, 125)
    top.set_ylabel("v(IOUTN) − v(IOUTP) (mV)")
    top.legend(loc="lower right", fontsize=7)
    top.grid(True, linewidth=0.3, color="0.85")
    top.set_title("DWA sequence at tt, model against transistors", fontsize=9)

    shades = iter(["tab:blue", "tab:green", "tab:purple", "tab:orange"])
    for name, record in records.items():
        colour = next(shades, "tab:gray")
        bottom.plot(samples, record["average"], "s-", color=colour, markersize=3, linewidth=0.8,
                    label=f"period average, {name}")
        bottom.plot(samples, record["settled"], "o:", color=colour, markersize=3, linewidth=0.8,
                    label=f"settled, {name}")
    for level in (-DWA_LIMIT_LSB, DWA_LIMIT_LSB):
        bottom.axhline(level, color="tab:red", linewidth=0.6, linestyle="--")
    bottom.axhline(0, color="0.6", linewidth=0.6)
    bottom.set_xlabel("Time (ns)")
    bottom.set_ylabel("Model − transistors (LSB)")
    bottom.legend(loc="upper right", fontsize=6, ncol=2)
    bottom.grid(True, linewidth=0.3, color="0.85")
    bottom.set_xlim(start, stop)
    finish(fig, path, label)
    return folders


# ----------------------------------------------------------------------------
# Drawn array
# ----------------------------------------------------------------------------

def array_shapes(gds):
    if not gds.is_file():
        raise Missing(f"no GDS at {gds} (make layout)")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise Missing("PYTHON_EXE is not set, and the klayout module is found only there")
    argv = [python, str(ROOT / "layout" / "plot_array.py"), str(gds)] + [layer for layer, _, _ in ARRAY_LAYERS]
    try:
        done = subprocess.run(argv, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Missing(f"plot_array.py did not finish: {error}")
    if done.returncode:
        raise Missing(f"plot_array.py exited with {done.returncode}: {done.stderr.strip()}")
    try:
        return json.loads(done.stdout)
    except ValueError as error:
        raise Missing(f"plot_array.py printed no readable shapes: {error}")


def draw_layers(axis, drawn):
    handles = []
    for layer, name, colour in ARRAY_LAYERS:
        boxes = np.array(drawn["layers"][layer])
        corners = np.stack([boxes[:, [0, 1]], boxes[:, [2, 1]], boxes[:, [2, 3]], boxes[:, [0, 3]]], axis=1)
        axis.add_collection(PolyCollection(corners, facecolors=colour, edgecolors="none", alpha=0.45))
        handles.append(Patch(facecolor=colour, alpha=0.6, label=f"{name} ({layer})"))
    axis.set_aspect("equal")
    axis.set_xlabel("x (\u00b5m)")
    return handles


def plot_array(gds, path, label):
    drawn = array_shapes(gds)
    fig, (whole, detail) = figure(1, 2)

    handles = draw_layers(whole, drawn)
    left, bottom, right, top = drawn["bbox"]
    whole.set_xlim(left - 2, right + 2)
    whole.set_ylim(bottom - 2, top + 2)
    whole.set_ylabel("y (\u00b5m)")
    for text, x, y in drawn["labels"]:
        whole.annotate(text, (x, y), fontsize=6, ha="left", va="bottom")

    # Detail around the centre of the devices, where the LSB cells sit
    active = np.array(drawn["layers"]["1/0"])
    centre_x = (active[:, 0].min() + active[:, 2].max()) / 2
    centre_y = (active[:, 1].min() + active[:, 3].max()) / 2
    span = DETAIL_UM / 2
    draw_layers(detail, drawn)
    detail.set_xlim(centre_x - span, centre_x + span)
    detail.set_ylim(centre_y - span, centre_y + span)
    whole.add_patch(Rectangle((centre_x - span, centre_y - span), DETAIL_UM, DETAIL_UM,
                              fill=False, edgecolor="black", linewidth=0.8))

    fig.legend(handles=handles, loc="outside right upper", fontsize=7,
               title=f"{drawn['top']}\n{right - left:.1f} \u00d7 {top - bottom:.1f} \u00b5m", title_fontsize=7)
    finish(fig, path, label)
    return [gds]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet figures from bench runs.")
    parser.add_argument("runs", type=Path, help="folder with the runs below it")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "unit_array.gds")
    parser.add_argument("--label", help="text in the corner of every figure (default: the runs folder)")
    args = parser.parse_args(argv[1:])
    if not args.runs.is_dir():
        print(f"plots: {args.runs} is no folder", file=sys.stderr)
        return 1
    label = args.label or str(args.runs)
    args.out.mkdir(parents=True, exist_ok=True)

    plots = [
        ("datasheet_inl_dnl.png",   lambda path: plot_inl_dnl(args.runs, path, label)),
        ("datasheet_fullscale.png", lambda path: plot_fullscale(args.runs, path, label)),
        ("datasheet_glitch.png",    lambda path: plot_glitch(args.runs, path, label)),
        ("datasheet_dwa.png",       lambda path: plot_dwa(args.runs, path, label)),
        ("datasheet_array.png",     lambda path: plot_array(args.gds, path, label)),
    ]
    failed = 0
    for name, draw in plots:
        path = args.out / name
        try:
            read = draw(path)
        except (Missing, dacwave.BadRecord, inl.BadRecord) as error:
            path.unlink(missing_ok=True)
            print(f"plots: {name} is not drawn: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path}, from {len(read)} runs:" if name != "datasheet_array.png" else f"{path}, from:")
        for folder in read:
            print(f"    {folder}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
