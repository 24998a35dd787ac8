#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    model and sfdr command benches
# ----------------------------------------------------------------------------
"""Command benches of the real-number model.

    model_bench.py model|sfdr

Both run inside signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD for one corner and seed. The cell currents
come from the mismatch circuit and the switch timing from the slice circuit,
each simulated here at that corner and seed, and are handed to the model
through a file in the run folder only. The model bench then runs the whole
DAC on transistors over the boundary sequence and compares the settled
levels. Figures are printed as "name = value"; anything that fails prints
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
TIMING = ("lsb_delay_ns", "lsb_ramp_ns", "msb_delay_ns", "msb_ramp_ns")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
SUPPLY_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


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


def simulate(name, bench, folder, env):
    """Runs one bench deck at the run's corner and seed and returns its log."""
    body = flatten(BENCHES / bench)
    if not body or not body[0].startswith("*"):
        raise BenchError(f"{bench} does not start with a title line")
    lines = [f"* {name}: {bench} at the corner and seed of this run",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    for line in body[1:]:
        lines.append(line)
        if line.strip().lower() == ".control":
            lines.append("set num_threads=1")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with status {result.returncode} on {deck}")
    errors = [line for line in text.splitlines() if re.match(r"^\s*error", line, re.I)]
    if errors:
        raise BenchError(f"{deck}: {errors[0].strip()}")
    return text


def figures(text, names, source):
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
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise BenchError(f"{source}: a timing figure is not a positive number: {found}")
    return found


# ----------------------------------------------------------------------------
# Block runs and the model
# ----------------------------------------------------------------------------

def block_parameters(folder, env):
    lsb, msb = inl.read_currents(simulate("block_mismatch", "mismatch.sp", folder, env))
    if np.any(lsb <= 0) or np.any(msb <= 0):
        raise BenchError("a cell current from the mismatch circuit is not positive")
    timing = figures(simulate("block_timing", "model_timing.sp", folder, env), TIMING, "block_timing")
    parameters = {"avdd_v": float(env["SIGNOFF_VDD"]), "r_load_ohm": LOAD_OHM, "c_load_f": LOAD_F}
    parameters.update(timing)
    parameters.update({f"i_l{k}": float(value) for k, value in enumerate(lsb, start=1)})
    parameters.update({f"i_m{k}": float(value) for k, value in enumerate(msb, start=1)})
    return parameters


def model_record(parameters, codes, folder, column):
    """The model over a code sequence: one value per code, settled or averaged over the period."""
    settled = stimulus.PERIOD_NS - stimulus.SAMPLE_BEFORE_NS
    table = model.simulate(codes, parameters, folder / "model", phases=(settled,), name="model")
    values = table[model.phase_column(settled) if column == "settled" else "v_avg"]
    if len(values) != len(codes):
        raise BenchError(f"the model gave {len(values)} values for {len(codes)} codes")
    return np.asarray(values, dtype=float)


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


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench_model(folder, env):
    parameters = block_parameters(folder, env)
    codes = stimulus.boundary_codes()
    model_levels = model_record(parameters, codes, folder, "settled")
    simulate("whole_dac", "boundary.sp", folder, env)
    time, columns = dacwave.read_wave(folder / "wave.txt", ["vout"])
    dac_levels = dacwave.levels(time, columns["vout"], codes)
    result = agreement(model_levels, dac_levels, codes)
    result.update({name: parameters[name] for name in TIMING})
    return result


def bench_sfdr(folder, env):
    parameters = block_parameters(folder, env)
    record = model_record(parameters, model.sfdr_codes(), folder, "average")
    result = {"sfdr_dbc": sfdr.sfdr_dbc(record, sfdr.CYCLES)}
    result.update({name: parameters[name] for name in TIMING})
    return result


BENCHES_BY_NAME = {"model": bench_model, "sfdr": bench_sfdr}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES_BY_NAME:
        print("usage: model_bench.py model|sfdr", file=sys.stderr)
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
