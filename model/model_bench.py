#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    model, sfdr and dwa command benches
# ----------------------------------------------------------------------------
"""Command benches of the real-number model.

    model_bench.py model|sfdr|dwa

All run inside signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD for one corner and seed. The cell currents
come from the mismatch circuit and the switch timing from the timing run of
the slice circuit, each simulated here at that corner and seed, and are
handed to the model through a file in the run folder only. The model bench
then runs the whole DAC on transistors over the boundary sequence, in four
segments side by side, and compares the settled and the period-averaged
levels. The dwa bench compares the same levels over the dwa sequence with
the MSB lines rotated. The model gives every MSB cell one delay for each
direction and one ramp, and draws each MSB cell's common-source charge from
its output, so its DWA record carries the cells' mismatch but not their
skew. The sfdr bench also holds every code for 32 cycles in DWA mode and
reads the INL and DNL of each code's last 31 cycles, one whole turn of the
pointer. Figures are printed as "name = value"; anything that fails prints
no figure and exits with status 2.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import dacwave  # noqa: E402
import gen_benches  # noqa: E402
import inl  # noqa: E402
import model  # noqa: E402
import sfdr  # noqa: E402
import stimulus  # noqa: E402
BENCHES = ROOT / "benches"

LOAD_OHM = 100.0
# 1 pF of test load, plus about 0.25 pF of switch drains and output wiring
LOAD_F = 1.25e-12
LSB_NOMINAL_V = 0.8e-3
SLOPE_TOLERANCE = 0.10
TIMING = tuple(model.SETTINGS[3:])
BLOCK_TIMING = ("lsb_gate_delay_ns", "lsb_ramp_ns", "msb_gate_delay_ns", "msb_ramp_ns",
                "lsb_on_step_ns", "lsb_off_step_ns", "msb_on_step_ns", "msb_off_step_ns",
                "half_on_step_ns", "half_on_held_step_ns", "half_off_held_step_ns", "half_off_step_ns")
# On step less off step of the whole MSB segment, and of the two halves swapping
BLOCK_SKEW = ("msb_skew_ps", "msb_swap_skew_ps")
# MSB common-source term of the static circuit, per cell
BLOCK_FOLLOW = ("source_follow_f", "follow_k", "cs_total_f", "follow_cs_f")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
SUPPLY_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(.*)$", re.I)
BOUNDARY_VECTOR = "/tests/cases/boundary.vec"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(values[name]).is_file():
            raise BenchError(f"{name} names {values[name]}, which does not exist")
    return values


def flatten(path):
    """A deck's lines with every include read in and $ROOT resolved.

    The header sets the corner's supplies, so the decks' own defaults of
    vdd and dvdd are dropped, as signoff drops them from a plain deck.
    """
    if not path.is_file():
        raise BenchError(f"missing deck or include {path}")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match:
            target = pathlib.Path(match[1])
            lines += flatten(target if target.is_absolute() else path.parent / target)
        elif not SUPPLY_PARAM.match(line):
            lines.append(line)
    return lines


def deck_lines(name, bench, body, env):
    """A flattened bench deck behind the header and netlist of the run's corner and seed."""
    if not body or not body[0].startswith("*"):
        raise BenchError(f"{bench} does not start with a title line")
    lines = [f"* {name}: {bench} at the corner and seed of this run",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    for line in body[1:]:
        lines.append(line)
        if line.strip().lower() == ".control":
            lines.append("set num_threads=1")
    return lines


def start(name, lines, folder):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
    return process, deck, log


def finish(process, deck, log):
    """Waits for one ngspice run and returns its log, which must hold no error."""
    status = process.wait()
    text = log.read_text()
    if status != 0:
        raise BenchError(f"ngspice stopped with status {status} on {deck}")
    errors = [line for line in text.splitlines() if re.match(r"^\s*error", line, re.I)]
    if errors:
        raise BenchError(f"{deck}: {errors[0].strip()}")
    return text


def simulate(name, bench, folder, env):
    """Runs one bench deck at the run's corner and seed and returns its log."""
    return finish(*start(name, deck_lines(name, bench, flatten(BENCHES / bench), env), folder))


def figures(text, names, source, positive=True):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{source}: {match[1]} is not a number: {match[2]!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError(f"{source}: a figure is not a finite number: {found}")
    if positive and not all(value > 0 for value in found.values()):
        raise BenchError(f"{source}: a timing figure is not a positive number: {found}")
    return found


# ----------------------------------------------------------------------------
# Block runs and the model
# ----------------------------------------------------------------------------

def block_parameters(folder, env):
    lsb, msb = inl.read_currents(simulate("block_mismatch", "mismatch.sp", folder, env))
    if np.any(lsb <= 0) or np.any(msb <= 0):
        raise BenchError("a cell current from the mismatch circuit is not positive")
    text = simulate("block_timing", "model_timing.sp", folder, env)
    block = figures(text, BLOCK_TIMING, "block_timing")
    block.update(figures(text, BLOCK_SKEW, "block_timing", positive=False))
    follow = figures(simulate("block_follow", "source_follow.sp", folder, env), BLOCK_FOLLOW, "block_follow")
    parameters = {"avdd_v": float(env["SIGNOFF_VDD"]), "r_load_ohm": LOAD_OHM, "c_load_f": LOAD_F}
    parameters.update({f"i_l{k}": float(value) for k, value in enumerate(lsb, start=1)})
    parameters.update({f"i_m{k}": float(value) for k, value in enumerate(msb, start=1)})
    parameters.update(model_timing(block, parameters, follow["source_follow_f"]))
    block.update(follow_figures(block, parameters, follow))
    return parameters, block


# Cells in IOUTP before and after each stepped edge of the timing run, as
# the number of LSB cells on and the MSB cells on. The halves of the MSB
# segment are the timing deck's own.
HALF_A = tuple(gen_benches.HALF_A)
HALF_B = tuple(gen_benches.HALF_B)
ALL_MSB = tuple(range(1, model.MSB_CELLS + 1))
TIMING_EDGES = {
    "lsb_on_step_ns":        ((0, ()), (model.LSB_CELLS, ())),
    "lsb_off_step_ns":       ((model.LSB_CELLS, ()), (0, ())),
    "msb_on_step_ns":        ((0, ()), (0, ALL_MSB)),
    "msb_off_step_ns":       ((0, ALL_MSB), (0, ())),
    "half_on_step_ns":       ((0, ()), (0, HALF_A)),
    "half_on_held_step_ns":  ((0, HALF_A), (0, HALF_A + HALF_B)),
    "half_off_held_step_ns": ((0, HALF_A + HALF_B), (0, HALF_A)),
    "half_off_step_ns":      ((0, HALF_A), (0, ())),
}
MAX_FOLLOW_F = 1e-12


def follow_shift_ns(parameters, before, after):
    """How far the model's step at a timing-run edge moves, in ns, for each farad of msb_source_follow_f.

    The model draws from each output the change of its MSB cells' common
    source charge, msb_source_follow_f times the cell's output voltage after
    the edge less that before it. Charges q_p from IOUTP and q_n from IOUTN
    add R*(q_p - q_n) to the area of v(IOUTN) - v(IOUTP), against a step of
    2*R times the current moved into IOUTP.
    """
    lsb = [parameters[f"i_l{k}"] for k in range(1, model.LSB_CELLS + 1)]
    msb = [parameters[f"i_m{k}"] for k in range(1, model.MSB_CELLS + 1)]
    full_scale = sum(lsb) + sum(msb)

    def into_p(state):
        count, cells = state
        return sum(lsb[:count]) + sum(msb[k - 1] for k in cells)

    def outputs(current_p):
        avdd, r_load = parameters["avdd_v"], parameters["r_load_ohm"]
        return {True: avdd - r_load * current_p, False: avdd - r_load * (full_scale - current_p)}

    was, now = outputs(into_p(before)), outputs(into_p(after))
    charge = {True: 0.0, False: 0.0}
    for cell in ALL_MSB:
        on_before, on_after = cell in before[1], cell in after[1]
        charge[on_after] += now[on_after] - was[on_before]
    step = into_p(after) - into_p(before)
    if step == 0:
        raise BenchError(f"the timing-run edge from {before} to {after} moves no current")
    return -(charge[True] - charge[False]) / (2 * step) * 1e9


def half_steps(block, parameters):
    """The half steps' two differences summed, in ns, and the model's shift of that sum for each farad.

    Each half steps once from a bare or a full segment and once beside the
    other half held on, in each direction. Both differences leave out the
    step's own delay and keep what the common-source charge adds, and also
    anything else that differs between the two halves' steps.
    """
    shift = {name: follow_shift_ns(parameters, *states) for name, states in TIMING_EDGES.items()}
    measured = ((block["half_on_held_step_ns"] - block["half_on_step_ns"])
                + (block["half_off_step_ns"] - block["half_off_held_step_ns"]))
    per_farad = ((shift["half_on_held_step_ns"] - shift["half_on_step_ns"])
                 + (shift["half_off_step_ns"] - shift["half_off_held_step_ns"]))
    return measured, per_farad


def source_follow(block, parameters):
    """The common-source charge a volt that the half steps alone give, printed beside the measured term."""
    measured, per_farad = half_steps(block, parameters)
    follow = measured / per_farad
    if not (math.isfinite(follow) and abs(follow) < MAX_FOLLOW_F):
        raise BenchError(f"the half steps give a common-source charge of {follow:g} F a volt: {block}")
    return follow


def follow_figures(block, parameters, follow):
    """The static circuit's figures with the half steps' fit, and the part of the half steps that the measured term leaves."""
    measured, per_farad = half_steps(block, parameters)
    return {
        "msb_source_follow_fit_f": source_follow(block, parameters),
        "msb_follow_k": follow["follow_k"],
        "msb_cs_total_f": follow["cs_total_f"],
        "msb_follow_cs_f": follow["follow_cs_f"],
        "msb_half_residual_ps": (measured - per_farad * follow["source_follow_f"]) * 1e3,
    }


def model_timing(block, parameters, follow, tau_ns=LOAD_OHM * LOAD_F * 1e9):
    """Delays, ramps and common-source charge of the model from the timing run and the measured term.

    A ramp centred at d, seen through the load's time constant tau, encloses
    the area of an ideal step at d + tau. So each kind's delay for each edge
    is the output step of that kind and edge, read by its area, less tau and
    less the shift that the common-source charge follow gives that edge in
    the model, and the ramp is the gates' own.
    """
    if not (math.isfinite(follow) and 0 < follow < MAX_FOLLOW_F):
        raise BenchError(f"the static circuit gives a common-source charge of {follow:g} F a volt")
    timing = {f"{kind}_{way}_delay_ns": block[f"{kind}_{way}_step_ns"] - tau_ns
              - follow * follow_shift_ns(parameters, *TIMING_EDGES[f"{kind}_{way}_step_ns"])
              for kind in ("lsb", "msb") for way in ("on", "off")}
    timing.update({name: block[name] for name in ("lsb_ramp_ns", "msb_ramp_ns")})
    for kind in ("lsb", "msb"):
        for way in ("on", "off"):
            if not timing[f"{kind}_{way}_delay_ns"] >= timing[f"{kind}_ramp_ns"] / 2:
                raise BenchError(f"the timing run gives a {kind} {way} delay of "
                                 f"{timing[f'{kind}_{way}_delay_ns']:.4f} ns, under half its ramp: {block}")
    if not all(math.isfinite(value) and value > 0 for value in timing.values()):
        raise BenchError(f"the timing run gives no usable model timing: {block}")
    timing["msb_source_follow_f"] = follow
    return {name: timing[name] for name in TIMING}


def model_columns(parameters, codes, folder, name="model", dwa_en=0):
    """The model over a code sequence: the settled and the period-averaged level of each code."""
    settled = stimulus.PERIOD_NS - stimulus.SAMPLE_BEFORE_NS
    table = model.simulate(codes, parameters, folder / "model", phases=(settled,), name=name, dwa_en=dwa_en)
    columns = []
    for column in (model.phase_column(settled), "v_avg"):
        values = np.asarray(table[column], dtype=float)
        if len(values) != len(codes):
            raise BenchError(f"the model gave {len(values)} values for {len(codes)} codes")
        columns.append(values)
    return columns


def model_record(parameters, codes, folder, column, name="model", dwa_en=0):
    settled, average = model_columns(parameters, codes, folder, name, dwa_en)
    return settled if column == "settled" else average


def slope(levels, codes):
    low, high = codes.index(7), codes.index(248)
    rise = (levels[high] - levels[low]) / (248 - 7)
    if abs(rise / LSB_NOMINAL_V - 1) > SLOPE_TOLERANCE:
        raise BenchError(f"the line through codes 7 and 248 rises {rise * 1e3:.4f} mV a code, "
                         f"not 0.8 mV within 10 %")
    return rise, high, low


def agreement(model_levels, dac_levels, codes):
    """Worst settled difference and the 7 to 248 span difference, in the DAC's own LSB."""
    lsb, high, low = slope(dac_levels, codes)
    slope(model_levels, codes)
    difference = np.abs(np.asarray(model_levels) - np.asarray(dac_levels)) / lsb
    worst = int(np.argmax(difference))
    span = ((model_levels[high] - model_levels[low]) - (dac_levels[high] - dac_levels[low])) / lsb
    return {"error_lsb": float(difference[worst]), "span_difference_lsb": float(span),
            "worst_code": codes[worst], "lsb_mv": lsb * 1e3}


def average_error(model_average, dac_average, codes, lsb):
    """Worst period-averaged difference over the sequence, in the LSB that agreement() found."""
    model_average, dac_average = checked((model_average, dac_average), len(codes))
    if not (math.isfinite(lsb) and lsb > 0):
        raise BenchError(f"the LSB is {lsb} V")
    difference = np.abs(model_average - dac_average) / lsb
    worst = int(np.argmax(difference))
    return {"average_error_lsb": float(difference[worst]), "average_worst_code": codes[worst]}


# ----------------------------------------------------------------------------
# Boundary segments
# ----------------------------------------------------------------------------

def segment_deck(number, body):
    """The boundary deck with the vector file and stop time of one segment."""
    codes = stimulus.boundary_segment_codes(number)
    vector = f"/tests/cases/boundary_segment_{number + 1}.vec"
    if not (ROOT / vector.lstrip("/")).is_file():
        raise BenchError(f"missing segment vector {vector}; run scripts/stimulus.py tests/cases")
    lines, vectors, stops = [], 0, 0
    for line in body:
        if BOUNDARY_VECTOR in line:
            line = line.replace(BOUNDARY_VECTOR, vector)
            vectors += 1
        match = TRAN.match(line)
        if match:
            line = f"{match[1]}{stimulus.stop_ns(codes):.6g}n{match[3]}"
            stops += 1
        lines.append(line)
    if vectors != 1 or stops != 1:
        raise BenchError(f"the boundary deck holds {vectors} boundary vectors and {stops} tran lines, "
                         f"not one of each")
    return lines


def run_segments(folder, env, alongside):
    """Runs every segment of the boundary sequence side by side, each in a folder of its own.

    alongside() runs meanwhile, so the block runs overlap the segments, and
    its result is returned with the segments' waveform files.
    """
    body = flatten(BENCHES / "boundary.sp")
    runs = []
    try:
        for number in range(stimulus.BOUNDARY_SEGMENTS):
            segment = folder / f"segment_{number + 1}"
            segment.mkdir(exist_ok=True)
            name = f"whole_dac_{number + 1}"
            runs.append(start(name, deck_lines(name, "boundary.sp", segment_deck(number, body), env), segment))
        result = alongside()
        for run in runs:
            finish(*run)
    finally:
        for process, _, _ in runs:
            if process.poll() is None:
                process.kill()
                process.wait()
    waves = [folder / f"segment_{number + 1}" / "wave.txt" for number in range(stimulus.BOUNDARY_SEGMENTS)]
    return waves, result


def segment_record(path, number):
    """Settled levels and period averages of one segment's own codes, its lead-in left out."""
    lead, first, _ = stimulus.boundary_segments()[number]
    codes = stimulus.boundary_segment_codes(number)
    time, columns = dacwave.read_wave(path, ["vout"])
    vout = columns["vout"]
    own = range(first - lead, len(codes))
    settled = [dacwave.level(time, vout, stimulus.sample_ns(index) * 1e-9) for index in own]
    average = [dacwave.period_average(time, vout, index) for index in own]
    return settled, average


def joined(records, segments, count):
    """One record over the whole sequence from the segments' records, in sequence order."""
    if len(records) != len(segments):
        raise BenchError(f"{len(records)} segment records for {len(segments)} segments")
    parts, position = [], 0
    for number, (record, (_, first, stop)) in enumerate(zip(records, segments), start=1):
        if first != position:
            raise BenchError(f"segment {number} starts at code index {first}, not {position}")
        try:
            (values,) = checked((record,), stop - first)
        except (TypeError, ValueError):
            raise BenchError(f"segment {number} holds a record that is not numbers")
        parts.append(values)
        position = stop
    if position != count:
        raise BenchError(f"the segments end at code index {position}, not {count}")
    return np.concatenate(parts)


# ----------------------------------------------------------------------------
# DWA figures
# ----------------------------------------------------------------------------

def full_scale_lsb(levels, codes):
    """Code 0 to code 255 over 255 codes. Both ends hold every cell on one side, whatever the pointer."""
    if 0 not in codes or 255 not in codes:
        raise BenchError("the sequence needs codes 0 and 255 for its LSB")
    low = np.mean([value for code, value in zip(codes, levels) if code == 0])
    high = np.mean([value for code, value in zip(codes, levels) if code == 255])
    lsb = (high - low) / 255
    if not abs(lsb / LSB_NOMINAL_V - 1) <= SLOPE_TOLERANCE:
        raise BenchError(f"codes 0 to 255 rise {lsb * 1e3:.4f} mV a code, not 0.8 mV within 10 %")
    return float(lsb)


def checked(records, count):
    arrays = [np.asarray(record, dtype=float) for record in records]
    for array in arrays:
        if array.shape != (count,):
            raise BenchError(f"a record holds {array.size} values for {count} codes")
        if not np.all(np.isfinite(array)):
            raise BenchError("a record holds a value that is not a finite number")
    return arrays


def dwa_agreement(model_settled, model_average, dac_settled, dac_average, codes):
    """Worst model-to-transistor difference of the settled and period-averaged levels, in the DAC's LSB."""
    model_settled, model_average, dac_settled, dac_average = checked(
        (model_settled, model_average, dac_settled, dac_average), len(codes))
    lsb = full_scale_lsb(dac_settled, codes)
    settled = np.abs(model_settled - dac_settled) / lsb
    average = np.abs(model_average - dac_average) / lsb
    worst = np.maximum(settled, average)
    return lsb, {
        "dwa_error_lsb": float(worst.max()),
        "dwa_settled_error_lsb": float(settled.max()),
        "dwa_average_error_lsb": float(average.max()),
        "dwa_worst_cycle": int(np.argmax(worst)),
        "dwa_lsb_mv": lsb * 1e3,
    }


def held_cycles(codes):
    """Indices of the run of repeats that ends the sequence, its first code included."""
    first = len(codes) - 1
    while first > 0 and codes[first - 1] == codes[-1]:
        first -= 1
    return list(range(first, len(codes)))


def idle_figures(time, vout, codes, model_levels, lsb, delay_s):
    """Spread of the held code's settled levels, and the largest glitch area of a cycle that repeats its code.

    The model's levels come from its own run of the held code over every
    pointer position; both spreads are in the transistors' LSB.
    """
    held = held_cycles(codes)
    if len(held) < 2:
        raise BenchError("the sequence does not end on a held code")
    count = codes[-1] >> 3
    if not 0 < count < model.MSB_CELLS:
        raise BenchError(f"held code {codes[-1]} turns on {count} MSB cells, so the pointer stands still")
    (model_levels,) = checked((model_levels,), len(model_levels))
    if len(model_levels) < model.MSB_CELLS:
        raise BenchError(f"the model's held run has {len(model_levels)} cycles, fewer than the "
                         f"{model.MSB_CELLS} pointer positions")
    if not lsb > 0:
        raise BenchError(f"the LSB is {lsb} V")
    held_levels = [dacwave.level(time, vout, stimulus.sample_ns(index) * 1e-9) for index in held]
    areas = [dacwave.glitch_area(time, vout, index, delay_s) for index in held[1:]]
    return {
        "idle_ripple_lsb": float(np.ptp(held_levels) / lsb),
        "idle_ripple_model_lsb": float(np.ptp(model_levels) / lsb),
        "idle_pvs": max(areas) * 1e12,
    }


def mode_holds(codes, modes):
    """Indices of the cycles that repeat both the code and the mode of the cycle before, by mode.

    The first cycle of a hold moves cells, by a new code or by the swap back
    to the plain lines when DWA_EN falls, so it is left out.
    """
    if len(modes) != len(codes):
        raise BenchError(f"{len(modes)} DWA_EN values for {len(codes)} codes")
    if any(mode not in (0, 1) for mode in modes):
        raise BenchError(f"a DWA_EN value is not 0 or 1: {modes}")
    holds = {0: [], 1: []}
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1] and modes[index] == modes[index - 1]:
            holds[modes[index]].append(index)
    return holds


def held_power(time, psupply, codes, modes):
    """AVDD and DVDD power over whole held cycles of one code, in each mode."""
    holds = mode_holds(codes, modes)
    if not holds[0] or not holds[1]:
        raise BenchError("the sequence does not hold a code in both modes")
    held = {codes[index] for cycles in holds.values() for index in cycles}
    if len(held) != 1:
        raise BenchError(f"the two modes hold different codes: {sorted(held)}")
    power = {mode: float(np.mean([dacwave.period_average(time, psupply, index) for index in cycles]))
             for mode, cycles in holds.items()}
    if not all(math.isfinite(value) and value > 0 for value in power.values()):
        raise BenchError(f"the held supply power is not a positive number: {power}")
    return {"held_power_dwa_mw": power[1] * 1e3, "held_power_plain_mw": power[0] * 1e3}


# ----------------------------------------------------------------------------
# DWA average and low-band error
# ----------------------------------------------------------------------------

# One cycle that steps from the code before, then one whole turn of the pointer
DWA_HOLD_CYCLES = model.MSB_CELLS + 1


def dwa_hold_codes(hold=DWA_HOLD_CYCLES):
    """Every code from 0 to 255, each held for hold cycles."""
    return [code for code in range(256) for _ in range(hold)]


def dwa_hold_averages(levels, hold=DWA_HOLD_CYCLES):
    """Mean of each code's last 31 period averages, over which every MSB cell is on exactly n times.

    The first cycles of a code also move the cells of the step from the code
    before, so they are left out.
    """
    if hold <= model.MSB_CELLS:
        raise BenchError(f"a hold of {hold} cycles has no {model.MSB_CELLS} cycles after its step")
    try:
        (levels,) = checked((levels,), 256 * hold)
    except (TypeError, ValueError):
        raise BenchError("the held-code record holds a value that is not a number")
    return levels.reshape(256, hold)[:, -model.MSB_CELLS:].mean(axis=1)


def dwa_average_linearity(averages):
    """Worst INL and DNL of the 256 held-code averages, in LSB of their own endpoint line."""
    (averages,) = checked((averages,), 256)
    try:
        integral, differential = inl.endpoint_profile(averages)
    except inl.BadRecord as error:
        raise BenchError(f"the DWA averages: {error}")
    inl_lsb, inl_code = inl.worst(integral)
    dnl_lsb, dnl_step = inl.worst(differential)
    return {"dwa_avg_inl_lsb": inl_lsb, "dwa_avg_dnl_lsb": dnl_lsb,
            "dwa_avg_inl_code": inl_code, "dwa_avg_dnl_code": dnl_step + 1}


def mean_step_delay_ns(parameters):
    """Delay of the model's output step read by its area, averaged over both edges and weighted by current.

    Each cell's ramp is centred on its delay, and the load adds its time
    constant to the step's area.
    """
    weights, delays = [], []
    for kind, names in (("lsb", model.CURRENTS[:model.LSB_CELLS]), ("msb", model.CURRENTS[model.LSB_CELLS:])):
        weights.append(sum(parameters[name] for name in names))
        delays.append((parameters[f"{kind}_on_delay_ns"] + parameters[f"{kind}_off_delay_ns"]) / 2)
    delay = np.dot(weights, delays) / sum(weights) + parameters["r_load_ohm"] * parameters["c_load_f"] * 1e9
    if not (math.isfinite(delay) and 0 < delay < stimulus.PERIOD_NS):
        raise BenchError(f"the model's mean step delay of {delay:g} ns does not lie within one period")
    return float(delay)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench_model(folder, env):
    codes = stimulus.boundary_codes()

    def blocks_and_model():
        parameters, block = block_parameters(folder, env)
        return parameters, block, model_columns(parameters, codes, folder)

    waves, (parameters, block, (model_settled, model_average)) = run_segments(folder, env, blocks_and_model)
    records = [segment_record(path, number) for number, path in enumerate(waves)]
    segments = stimulus.boundary_segments()
    dac_settled = joined([settled for settled, _ in records], segments, len(codes))
    dac_average = joined([average for _, average in records], segments, len(codes))

    result = agreement(model_settled, dac_settled, codes)
    result.update(average_error(model_average, dac_average, codes, result["lsb_mv"] * 1e-3))
    result.update({name: parameters[name] for name in TIMING})
    result.update(block)
    return result


def bench_sfdr(folder, env):
    parameters, block = block_parameters(folder, env)
    tone = model.sfdr_codes()
    low_tone = model.sfdr_codes(cycles=sfdr.LOW_CYCLES)
    low_plain = model_record(parameters, low_tone, folder, "average", "sfdr_low")
    low_dwa = model_record(parameters, low_tone, folder, "average", "sfdr_low_dwa", dwa_en=1)
    # The schedule's zero cycles put code 0 ahead of each record
    delay = mean_step_delay_ns(parameters) / stimulus.PERIOD_NS
    result = {
        "sfdr_dbc": sfdr.sfdr_dbc(model_record(parameters, tone, folder, "average"), sfdr.CYCLES),
        "sfdr_dwa_dbc": sfdr.sfdr_dbc(
            model_record(parameters, tone, folder, "average", "sfdr_dwa", dwa_en=1), sfdr.CYCLES),
        "sfdr_low_dbc": sfdr.low_band_dbc(low_plain),
        "sfdr_low_dwa_dbc": sfdr.low_band_dbc(low_dwa),
        "sfdr_err_low_dbc": sfdr.error_low_dbc(low_plain, low_tone, delay, before=0),
        "sfdr_err_low_dwa_dbc": sfdr.error_low_dbc(low_dwa, low_tone, delay, before=0),
    }

    # Held codes in DWA mode, with the static figures of the same currents beside them
    held = model_record(parameters, dwa_hold_codes(), folder, "average", "dwa_hold", dwa_en=1)
    result.update(dwa_average_linearity(dwa_hold_averages(held)))
    lsb = np.array([parameters[name] for name in model.CURRENTS[:model.LSB_CELLS]])
    msb = np.array([parameters[name] for name in model.CURRENTS[model.LSB_CELLS:]])
    static = inl.linearity(lsb, msb)
    result.update({name: static[name] for name in ("inl_lsb", "dnl_lsb", "dwa_static_inl_lsb")})
    result["mean_step_delay_ns"] = delay * stimulus.PERIOD_NS
    result.update({name: parameters[name] for name in TIMING})
    result.update(block)
    return result


def bench_dwa(folder, env):
    parameters, block = block_parameters(folder, env)
    codes = stimulus.dwa_codes()
    model_settled, model_average = model_columns(parameters, codes, folder, "dwa", dwa_en=1)
    idle_codes = [codes[-1]] * model.MSB_CELLS
    model_idle, _ = model_columns(parameters, idle_codes, folder, "dwa_idle", dwa_en=1)

    simulate("whole_dac", "dwa.sp", folder, env)
    time, columns = dacwave.read_wave(folder / "wave.txt", ["vout", "psupply"])
    vout = columns["vout"]
    dac_settled = dacwave.levels(time, vout, codes)
    dac_average = dacwave.period_averages(time, vout, codes)

    lsb, result = dwa_agreement(model_settled, model_average, dac_settled, dac_average, codes)
    result.update(idle_figures(time, vout, codes, model_idle, lsb, block["msb_gate_delay_ns"] * 1e-9))
    result.update(held_power(time, columns["psupply"], *stimulus.dwa_sequence()))
    result.update({name: parameters[name] for name in TIMING})
    result.update(block)
    return result


BENCHES_BY_NAME = {"model": bench_model, "sfdr": bench_sfdr, "dwa": bench_dwa}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES_BY_NAME:
        print("usage: model_bench.py model|sfdr|dwa", file=sys.stderr)
        return 2
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        result = BENCHES_BY_NAME[argv[1]](folder, env)
    except (BenchError, inl.BadRecord, dacwave.BadRecord, model.ModelError, sfdr.BadRecord) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
