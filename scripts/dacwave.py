#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dacwave.py    level, glitch, settling and power from DAC waveforms
# ----------------------------------------------------------------------------
"""Post script of the whole-DAC benches.

    dacwave.py boundary|glitch|fullscale WAVEFILE

WAVEFILE is written by the deck with wrdata, wr_singlescale and wr_vecnames:
a header of vector names, then one row of numbers per time point. The output
is v(IOUTN) - v(IOUTP) in the vector vout; fullscale also needs psupply, the
power drawn from AVDD and DVDD. Figures are printed as "name = value". A file
that can't be read exits with status 2 and prints no figure.
"""

import math
import sys

import numpy as np

import stimulus

LSB_NOMINAL_V = 0.8e-3
SLOPE_TOLERANCE = 0.10
GRID_S = 1e-12


class BadRecord(Exception):
    pass


def read_wave(path, names):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadRecord(f"can't read {path}: {error}")
    if len(lines) < 3:
        raise BadRecord(f"{path} holds {len(lines)} lines, too few for a waveform")
    header = [word.lower() for word in lines[0]]
    if not header or header[0] != "time":
        raise BadRecord(f"{path} does not start with a header whose first name is time")
    missing = [name for name in names if name not in header]
    if missing:
        raise BadRecord(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BadRecord(f"{path} line {number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadRecord(f"{path} line {number} is not numeric")
        if not all(map(math.isfinite, values)):
            raise BadRecord(f"{path} line {number} is not finite")
        rows.append(values)
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise BadRecord(f"{path}: time runs backwards")
    return time, {name: table[:, header.index(name)] for name in names}


def _within(time, *instants):
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise BadRecord(f"the waveform ends at {time[-1] * 1e9:.3f} ns, before {instant * 1e9:.3f} ns")


def level(time, value, at_s):
    _within(time, at_s)
    return float(np.interp(at_s, time, value))


def resample(time, value, start_s, stop_s):
    _within(time, start_s, stop_s)
    grid = np.arange(start_s, stop_s, GRID_S)
    return grid, np.interp(grid, time, value)


def levels(time, value, codes):
    return [level(time, value, stimulus.sample_ns(index) * 1e-9) for index in range(len(codes))]


def period_average(time, value, index):
    """Mean of value over the clock period that starts at the latch edge of code index."""
    start = stimulus.latch_edge_ns(index) * 1e-9
    stop = start + stimulus.PERIOD_NS * 1e-9
    _within(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / (stop - start))


def period_averages(time, value, codes):
    return [period_average(time, value, index) for index in range(len(codes))]


# Boundary sequence

def boundary(time, vout):
    codes = stimulus.boundary_codes()
    found = levels(time, vout, codes)
    low, high = codes.index(7), codes.index(248)
    slope = (found[high] - found[low]) / (248 - 7)
    figures = {"lsb_mv": slope * 1e3}
    if abs(slope / LSB_NOMINAL_V - 1) > SLOPE_TOLERANCE:
        return figures, (f"level_error_lsb is not printed: the line through codes 7 and 248 rises "
                         f"{slope * 1e3:.4f} mV a code, not 0.8 mV within 10 %")
    errors = [abs(value - (found[low] + (code - 7) * slope)) / slope for code, value in zip(codes, found)]
    figures["level_error_lsb"] = max(errors)
    figures["worst_code"] = codes[int(np.argmax(errors))]
    return figures, ""


# Glitch sequence

def crossing(time, value, start_s, stop_s, threshold):
    grid, sampled = resample(time, value, start_s, stop_s)
    side = sampled > threshold
    changes = np.nonzero(side[1:] != side[:-1])[0]
    if len(changes) == 0:
        raise BadRecord(f"no crossing of {threshold * 1e3:.2f} mV between {start_s * 1e9:.3f} and {stop_s * 1e9:.3f} ns")
    return float(grid[changes[0] + 1])


def glitch_area(time, vout, index, delay_s):
    """Integral of |vout - ideal step| over the period after the latch edge of code index."""
    edge = stimulus.latch_edge_ns(index) * 1e-9
    before = level(time, vout, stimulus.sample_ns(index - 1) * 1e-9)
    after = level(time, vout, stimulus.sample_ns(index) * 1e-9)
    grid, sampled = resample(time, vout, edge, edge + stimulus.PERIOD_NS * 1e-9)
    ideal = np.where(grid < edge + delay_s, before, after)
    return float(np.sum(np.abs(sampled - ideal)) * GRID_S)


def falling_edge_move(time, vout, codes, window_s=1e-9):
    """Largest move from the settled level within window_s after the falling CLK edge of a held cycle.

    Nothing switches at the latch edge of a cycle that repeats its code, so
    what moves there comes from the falling edge, when the latches' set and
    reset gates return and the decoder lines change.
    """
    moves = []
    for index in range(1, len(codes)):
        if codes[index] != codes[index - 1]:
            continue
        fall = (stimulus.latch_edge_ns(index) + stimulus.PERIOD_NS / 2) * 1e-9
        settled = level(time, vout, stimulus.sample_ns(index) * 1e-9)
        _, sampled = resample(time, vout, fall, fall + window_s)
        moves.append(float(np.max(np.abs(sampled - settled))))
    if not moves:
        raise BadRecord("the sequence holds no repeated code, so no falling-edge move is read")
    return max(moves)


def glitch(time, vout):
    codes = stimulus.glitch_codes()
    step = codes.index(255)
    edge = stimulus.latch_edge_ns(step) * 1e-9
    low = level(time, vout, stimulus.sample_ns(step - 1) * 1e-9)
    high = level(time, vout, stimulus.sample_ns(step) * 1e-9)
    if high <= low:
        return {}, "the 0 to 255 step does not rise, so no delay or glitch area is printed"
    delay = crossing(time, vout, edge, edge + stimulus.PERIOD_NS * 1e-9, (low + high) / 2) - edge
    boundary_index = codes.index(8)
    midscale_index = codes.index(128)
    return {
        "delay_ns": delay * 1e9,
        "boundary_pvs": glitch_area(time, vout, boundary_index, delay) * 1e12,
        "midscale_pvs": glitch_area(time, vout, midscale_index, delay) * 1e12,
        "falling_edge_mv": falling_edge_move(time, vout, codes) * 1e3,
    }, ""


# Full-scale sequence

def settle_time(time, vout, index, lsb):
    edge = stimulus.latch_edge_ns(index) * 1e-9
    final = level(time, vout, stimulus.sample_ns(index) * 1e-9)
    grid, sampled = resample(time, vout, edge, stimulus.sample_ns(index) * 1e-9)
    outside = np.nonzero(np.abs(sampled - final) > lsb / 2)[0]
    return 0.0 if len(outside) == 0 else float(grid[outside[-1]] + GRID_S - edge)


def kick(time, vout, index, rising):
    """How far the output first moves against a full-scale step, in volts, from its level before the edge."""
    edge = stimulus.latch_edge_ns(index) * 1e-9
    before = level(time, vout, stimulus.sample_ns(index - 1) * 1e-9)
    _, sampled = resample(time, vout, edge, stimulus.sample_ns(index) * 1e-9)
    wrong_way = before - sampled if rising else sampled - before
    return max(0.0, float(np.max(wrong_way)))


def fullscale(time, vout, psupply):
    codes = stimulus.fullscale_codes()
    found = levels(time, vout, codes)
    low = np.mean([value for code, value in zip(codes, found) if code == 0])
    high = np.mean([value for code, value in zip(codes, found) if code == 255])
    if high <= low:
        return {}, "code 255 does not sit above code 0, so no settling time is printed"
    lsb = (high - low) / 255
    rise = [settle_time(time, vout, index, lsb) for index in range(1, len(codes)) if codes[index] == 255]
    fall = [settle_time(time, vout, index, lsb) for index in range(1, len(codes)) if codes[index] == 0]
    kicks = [kick(time, vout, index, codes[index] == 255) for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
    start = stimulus.latch_edge_ns(1) * 1e-9
    stop = stimulus.latch_edge_ns(len(codes) - 1) * 1e-9
    grid, power = resample(time, psupply, start, stop)
    return {
        "kick_mv": max(kicks) * 1e3,
        "settle_ns": max(rise + fall) * 1e9,
        "settle_rise_ns": max(rise) * 1e9,
        "settle_fall_ns": max(fall) * 1e9,
        "fullscale_mv": (high - low) * 1e3,
        "power_mw": float(np.mean(power)) * 1e3,
    }, ""


def main(argv):
    if len(argv) != 3 or argv[1] not in ("boundary", "glitch", "fullscale"):
        print("usage: dacwave.py boundary|glitch|fullscale WAVEFILE", file=sys.stderr)
        return 2
    kind, path = argv[1], argv[2]
    try:
        if kind == "fullscale":
            time, columns = read_wave(path, ["vout", "psupply"])
            figures, reason = fullscale(time, columns["vout"], columns["psupply"])
        else:
            time, columns = read_wave(path, ["vout"])
            figures, reason = (boundary if kind == "boundary" else glitch)(time, columns["vout"])
    except BadRecord as error:
        print(f"dacwave: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if reason:
        print(f"dacwave: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
