#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# inl.py    static INL, DNL and full scale from cell currents
# ----------------------------------------------------------------------------
"""Post script of the mismatch bench.

    inl.py LOGFILE

LOGFILE is the ngspice log of the static bench, which prints the current of
each cell's on-side drain source as "i(vol1) = -3.99e-06" (LSB cells 1 to 7)
and "i(vom1) = ..." (MSB cells 1 to 31). A source that sinks the cell current
reads negative. Any missing, repeated or unreadable current exits with status
2 and prints no figure.
"""

import math
import re
import sys

import numpy as np

LSB_CELLS = 7
MSB_CELLS = 31
LINE = re.compile(r"^\s*i\((vo[lm]\d+)\)\s*=\s*(\S+)\s*$", re.I)


class BadRecord(Exception):
    pass


def names():
    return [f"vol{k}" for k in range(1, LSB_CELLS + 1)] + [f"vom{k}" for k in range(1, MSB_CELLS + 1)]


def read_currents(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name = match[1].lower()
        if name in found:
            raise BadRecord(f"the current of {name} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise BadRecord(f"the current of {name} is not a number: {match[2]!r}")
        if not math.isfinite(value):
            raise BadRecord(f"the current of {name} is not finite")
        found[name] = -value
    missing = [name for name in names() if name not in found]
    if missing:
        raise BadRecord(f"no current for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    extra = [name for name in found if name not in names()]
    if extra:
        raise BadRecord(f"unknown sources {', '.join(extra)}")
    lsb = np.array([found[f"vol{k}"] for k in range(1, LSB_CELLS + 1)])
    msb = np.array([found[f"vom{k}"] for k in range(1, MSB_CELLS + 1)])
    return lsb, msb


def transfer(lsb, msb):
    """Output current at every code: cells 1..n of each segment are on, as the thermometer lines give."""
    lsb_sums = np.concatenate([[0.0], np.cumsum(lsb)])
    msb_sums = np.concatenate([[0.0], np.cumsum(msb)])
    return np.array([msb_sums[code >> 3] + lsb_sums[code & 7] for code in range(256)])


def dwa_transfer(lsb, msb):
    """Output current at every code averaged over 31 held cycles in DWA mode with ideal timing.

    The pointer moves by n modulo 31, a prime, so each MSB cell is on n times
    in 31 cycles and the MSB segment gives n mean cells. The LSB segment is
    not rotated.
    """
    lsb_sums = np.concatenate([[0.0], np.cumsum(lsb)])
    mean_msb = float(np.mean(msb))
    return np.array([(code >> 3) * mean_msb + lsb_sums[code & 7] for code in range(256)])


def endpoint_profile(levels):
    """INL at every code and DNL at every step of a 256-code transfer, in LSB of its own endpoint line."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (256,):
        raise BadRecord(f"a transfer holds {levels.size} levels, not 256")
    if not np.all(np.isfinite(levels)):
        raise BadRecord("a transfer holds a level that is not a finite number")
    step = (levels[255] - levels[0]) / 255
    if not step > 0:
        raise BadRecord("the transfer does not rise from code 0 to code 255")
    inl = (levels - levels[0]) / step - np.arange(256)
    return inl, np.diff(levels) / step - 1


def profile(lsb, msb):
    """INL at every code and DNL at every step, in LSB, against the endpoint line."""
    current = transfer(lsb, msb)
    if not current[255] > 0:
        raise BadRecord("the full-scale current is not positive")
    return endpoint_profile(current)


def worst(values):
    """Largest magnitude and where it lies."""
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def linearity(lsb, msb):
    current = transfer(lsb, msb)
    inl, dnl = profile(lsb, msb)
    steps = dnl + 1
    dwa_inl, _ = endpoint_profile(dwa_transfer(lsb, msb))
    return {
        "inl_lsb": worst(inl)[0],
        "dnl_lsb": worst(dnl)[0],
        "dwa_static_inl_lsb": worst(dwa_inl)[0],
        "min_step_lsb": float(np.min(steps)),
        "fs_current_ma": float(current[255] * 1e3),
        "inl_code": worst(inl)[1],
        "dnl_code": worst(dnl)[1] + 1,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: inl.py LOGFILE", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as stream:
            lsb, msb = read_currents(stream.read())
        figures = linearity(lsb, msb)
    except (OSError, BadRecord) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
