#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sfdr.py    spurious-free dynamic range of a coherent record
# ----------------------------------------------------------------------------
"""SFDR of a coherently sampled sine.

    sfdr.py FILE [--cycles 981] [--length 20000]

FILE holds one sample a line, as written by "model.py record TABLE COLUMN".
The record is not windowed. Each bin from 1 up to Nyquist is taken as the
amplitude of a sine, so the Nyquist bin counts half of its DFT magnitude
against the others. The figure is printed as "sfdr_dbc = X". A file that is
missing, has the wrong length or holds a value that is not a finite number
exits with status 2 and prints no figure, as does a record whose largest
bin is not the fundamental.

The low tone of the DWA comparison is read only from DC up to LOW_BAND_HZ,
where first-order shaping lowers the cells' mismatch error; everything above
that band is left out of its figure. Its error record, the record less the
ideal 8-bit record delayed by the DAC's mean step delay, is read over the
same band against the tone.
"""

import argparse
import math
import sys

import numpy as np

LENGTH = 20000
CYCLES = 981
RATE_HZ = 200e6
LOW_CYCLES = 101
LOW_BAND_HZ = 10e6


class BadRecord(Exception):
    pass


def amplitudes(record):
    """Sine amplitude of each bin from DC to Nyquist."""
    record = np.asarray(record, dtype=float)
    length = len(record)
    spectrum = np.abs(np.fft.rfft(record)) / length
    spectrum[1:] *= 2
    if length % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr_dbc(record, cycles, last_bin=None):
    """Fundamental over the largest other bin from 1 up to Nyquist or last_bin, in dB."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise BadRecord("the record must be one row of finite numbers")
    if not 0 < cycles < len(record) / 2:
        raise BadRecord(f"{cycles} cycles don't fit below Nyquist of a {len(record)}-sample record")
    spectrum = amplitudes(record)
    top = len(spectrum) - 1 if last_bin is None else last_bin
    if not cycles < top < len(spectrum):
        raise BadRecord(f"bin {top} does not lie between the tone at bin {cycles} and Nyquist")
    fundamental = spectrum[cycles]
    others = np.delete(spectrum[1:top + 1], cycles - 1)
    spur = others.max()
    if not fundamental > spur:
        raise BadRecord(f"no tone at bin {cycles}: it holds {fundamental:.3e}, the largest other bin {spur:.3e}")
    return 20 * math.log10(fundamental / spur)


def band_bin(length, band_hz=LOW_BAND_HZ, rate_hz=RATE_HZ):
    """The last bin at or below band_hz in a record of length samples."""
    return int(math.floor(band_hz / rate_hz * length + 1e-9))


def low_band_dbc(record, cycles=LOW_CYCLES):
    """SFDR of the low tone, with spurs read from bin 1 up to LOW_BAND_HZ only."""
    return sfdr_dbc(record, cycles, band_bin(len(record)))


def delayed_ideal(codes, delay_periods, before=None):
    """Period averages of an ideal DAC whose every step comes delay_periods of a period after its edge.

    The first code steps from before, or from the last code when before is
    None, as in a periodic record.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0 or not np.all(np.isfinite(codes)):
        raise BadRecord("the codes must be one row of finite numbers")
    if not (math.isfinite(delay_periods) and 0 <= delay_periods < 1):
        raise BadRecord(f"a step delay of {delay_periods} periods does not lie within one period")
    previous = np.roll(codes, 1)
    if before is not None:
        previous[0] = before
    return (1 - delay_periods) * codes + delay_periods * previous


def error_low_dbc(record, codes, delay_periods, before=None, cycles=LOW_CYCLES):
    """Largest bin of the record's error from bin 1 up to LOW_BAND_HZ against the tone, in dB.

    The error is the record less the delayed ideal record scaled to it by a
    least-squares gain and offset, which act on DC and the tone's bin and
    only faintly elsewhere. Both bins are left out of the reading, so the
    figure is negative by the error's level below the tone.
    """
    record = np.asarray(record, dtype=float)
    top = band_bin(len(record))
    sfdr_dbc(record, cycles, top)
    ideal = delayed_ideal(codes, delay_periods, before)
    if ideal.shape != record.shape:
        raise BadRecord(f"{ideal.size} codes for a record of {record.size} samples")
    basis = np.column_stack([ideal, np.ones_like(ideal)])
    fit, *_ = np.linalg.lstsq(basis, record, rcond=None)
    if not fit[0] > 0:
        raise BadRecord(f"the record does not rise with the code: gain {fit[0]:.4g} a code")
    error = amplitudes(record - basis @ fit)
    worst = np.delete(error[1:top + 1], cycles - 1).max()
    if not worst > 0:
        raise BadRecord("the record equals the ideal record exactly, so its error has no level")
    return 20 * math.log10(worst / amplitudes(record)[cycles])


def read_record(path, length):
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise BadRecord(f"can't read {path}: {error}")
    if len(lines) != length:
        raise BadRecord(f"{path} holds {len(lines)} samples, not {length}")
    values = []
    for number, line in enumerate(lines, start=1):
        try:
            value = float(line)
        except ValueError:
            raise BadRecord(f"{path} sample {number} is not a number: {line}")
        if not math.isfinite(value):
            raise BadRecord(f"{path} sample {number} is not finite: {line}")
        values.append(value)
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of a coherent record")
    parser.add_argument("file")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--length", type=int, default=LENGTH)
    arguments = parser.parse_args(argv)
    try:
        figure = sfdr_dbc(read_record(arguments.file, arguments.length), arguments.cycles)
    except BadRecord as error:
        print(f"sfdr.py: {error}", file=sys.stderr)
        return 2
    print(f"sfdr_dbc = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
