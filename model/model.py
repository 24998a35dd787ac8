#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    build, run and read the behavioural DAC model
# ----------------------------------------------------------------------------
"""Runs model/lodrivesegdac_model.sv under Icarus Verilog.

    model.py params FILE                      ideal cells, typical timing
    model.py codes FILE                       the SFDR record as a code schedule
    model.py run PARAMS CODES OUT [--phases 4.9] [--work build/model_work]
    model.py record TABLE COLUMN              one value a line for sfdr.py

The output table has a header line (row, latch_ns, v_PHASE for each phase,
v_avg), then one line a code row. Failures raise ModelError, and the command
line exits with status 2 and prints no table.
"""

import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import stimulus  # noqa: E402

SOURCES = [ROOT / "model" / "lodrivesegdac_model.sv", ROOT / "model" / "model_driver.sv", ROOT / "rtl" / "decoder.sv"]
DEFAULT_WORK = ROOT / "build" / "model_work"

LSB_CELLS = 7
MSB_CELLS = 31
UNIT_A = 4e-6
SETTINGS = ["avdd_v", "r_load_ohm", "c_load_f", "lsb_on_delay_ns", "lsb_off_delay_ns", "lsb_ramp_ns",
            "msb_on_delay_ns", "msb_off_delay_ns", "msb_ramp_ns", "msb_source_follow_f"]
CURRENTS = [f"i_l{k}" for k in range(1, LSB_CELLS + 1)] + [f"i_m{k}" for k in range(1, MSB_CELLS + 1)]
PARAMETERS = SETTINGS + CURRENTS

SFDR_LENGTH = 20000
SFDR_CYCLES = 981
RUN_TIMEOUT_S = 600


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def timing(lsb_delay_ns, lsb_ramp_ns, msb_delay_ns, msb_ramp_ns, lsb_off_delay_ns=None, msb_off_delay_ns=None):
    """Switch timing of both kinds; an off delay not given equals the on delay."""
    return {
        "lsb_on_delay_ns": lsb_delay_ns,
        "lsb_off_delay_ns": lsb_delay_ns if lsb_off_delay_ns is None else lsb_off_delay_ns,
        "lsb_ramp_ns": lsb_ramp_ns,
        "msb_on_delay_ns": msb_delay_ns,
        "msb_off_delay_ns": msb_delay_ns if msb_off_delay_ns is None else msb_off_delay_ns,
        "msb_ramp_ns": msb_ramp_ns,
    }


def ideal_params(**changes):
    """Ideal 4 uA units, the nominal load, a typical switching time and no common-source charge."""
    params = {
        "avdd_v": 1.2,
        "r_load_ohm": 100.0,
        "c_load_f": 1e-12,
    }
    params.update(timing(0.45, 0.1, 0.45, 0.1))
    params["msb_source_follow_f"] = 0.0
    params.update({name: UNIT_A for name in CURRENTS[:LSB_CELLS]})
    params.update({name: 8 * UNIT_A for name in CURRENTS[LSB_CELLS:]})
    params.update(changes)
    return params


def write_params(path, params):
    """One "name value" line a parameter. Nothing is checked here; the model rejects a bad file."""
    lines = [f"{name} {value!r}" if isinstance(value, float) else f"{name} {value}" for name, value in params.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_codes(path, codes, dwa_en=0):
    """The schedule of stimulus.schedule, one "rst_n dwa_en code" line a clock cycle."""
    rows = stimulus.schedule([int(code) for code in codes], dwa_en)
    for reset_n, mode, code in rows:
        if reset_n not in (0, 1) or mode not in (0, 1) or not 0 <= code <= 255:
            raise ModelError(f"code row ({reset_n}, {mode}, {code}) is out of range")
    pathlib.Path(path).write_text("".join(f"{reset_n} {mode} {code}\n" for reset_n, mode, code in rows))
    return len(rows)


def sfdr_codes(length=SFDR_LENGTH, cycles=SFDR_CYCLES):
    """A coherent full-scale sine, by default 981 cycles in 20,000 samples (9.81 MHz at 200 MS/s)."""
    n = np.arange(length)
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * cycles * n / length))
    return [int(code) for code in np.clip(codes, 0, 255)]


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def build(work=DEFAULT_WORK):
    """Compile once into work; a newer source forces a rebuild."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "lodrivesegdac_model.vvp"
    if image.exists() and all(image.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return image
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        image.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def phase_list(phases):
    return ",".join(format(float(phase), "g") for phase in phases)


def run(params_path, codes_path, out_path, phases=(4.9,), work=DEFAULT_WORK):
    """Run the model on the two input files and return the table read back from out_path."""
    image = build(work)
    out_path = pathlib.Path(out_path)
    out_path.unlink(missing_ok=True)
    command = [
        "vvp", "-n", str(image),
        f"+model_params={params_path}",
        f"+codes={codes_path}",
        f"+out={out_path}",
        f"+phases={phase_list(phases)}",
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model did not finish within {RUN_TIMEOUT_S} s")
    log = result.stdout + result.stderr
    # A run is judged by its log as well as by its status
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"the model run failed (status {result.returncode}):\n{log}")
    table = read_output(out_path)
    rows = sum(1 for line in pathlib.Path(codes_path).read_text().splitlines() if line.strip())
    if len(table["row"]) != rows:
        raise ModelError(f"{out_path} holds {len(table['row'])} rows for {rows} code rows")
    return table


def simulate(codes, params, work=DEFAULT_WORK, phases=(4.9,), name="run", dwa_en=0):
    """Run a code list and return the columns of its own rows, index i for codes[i]."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    write_params(work / f"{name}.params", params)
    write_codes(work / f"{name}.codes", codes, dwa_en)
    table = run(work / f"{name}.params", work / f"{name}.codes", work / f"{name}.out", phases, work)
    return code_rows(table, len(codes))


def code_rows(table, count=None):
    """The rows of the code sequence, without the reset, zero and tail rows of the schedule."""
    first = stimulus.first_code_edge()
    total = len(table["row"])
    if count is None:
        count = total - first - stimulus.TAIL_CYCLES
    if count <= 0 or first + count > total:
        raise ModelError(f"the table holds {total} rows, too few for {count} codes")
    return {name: column[first:first + count] for name, column in table.items()}


# ----------------------------------------------------------------------------
# Output table
# ----------------------------------------------------------------------------

def read_output(path):
    """The table as a dict of numpy columns keyed by the header names."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}")
    if len(lines) < 2:
        raise ModelError(f"{path} holds no rows")
    header = lines[0]
    if header[:2] != ["row", "latch_ns"] or header[-1] != "v_avg" or len(header) < 4:
        raise ModelError(f"{path} has no model header: {' '.join(header)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise ModelError(f"{path} line {number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path} line {number} is not numeric")
        if not all(map(math.isfinite, values)):
            raise ModelError(f"{path} line {number} is not finite")
        rows.append(values)
    table = np.array(rows)
    if not np.array_equal(table[:, 0], np.arange(len(rows))):
        raise ModelError(f"{path}: the rows are not numbered 0 to {len(rows) - 1}")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    columns["row"] = columns["row"].astype(int)
    return columns


def phase_column(phase):
    return f"v_{format(float(phase), 'g')}"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural model of lodrivesegdac")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("params", help="write ideal parameters with typical timing")
    command.add_argument("file")
    command = commands.add_parser("codes", help="write the SFDR record as a code schedule")
    command.add_argument("file")
    command = commands.add_parser("run", help="run the model")
    command.add_argument("params")
    command.add_argument("codes")
    command.add_argument("out")
    command.add_argument("--phases", default="4.9", help="comma-separated ns after the latch edge")
    command.add_argument("--work", default=str(DEFAULT_WORK))
    command = commands.add_parser("record", help="print the code rows of one column, one value a line")
    command.add_argument("table")
    command.add_argument("column")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "params":
            write_params(arguments.file, ideal_params())
        elif arguments.command == "codes":
            rows = write_codes(arguments.file, sfdr_codes())
            print(f"{arguments.file}: {rows} rows")
        elif arguments.command == "run":
            phases = [float(phase) for phase in arguments.phases.split(",")]
            table = run(os.path.abspath(arguments.params), os.path.abspath(arguments.codes),
                        os.path.abspath(arguments.out), phases, arguments.work)
            print(f"{arguments.out}: {len(table['row'])} rows")
        elif arguments.command == "record":
            table = read_output(arguments.table)
            if arguments.column not in table or arguments.column in ("row", "latch_ns"):
                raise ModelError(f"{arguments.table} has no output column {arguments.column}")
            sys.stdout.write("".join(f"{value:.12e}\n" for value in code_rows(table)[arguments.column]))
    except (ModelError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
