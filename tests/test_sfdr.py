# ----------------------------------------------------------------------------
# test_sfdr.py    SFDR of synthetic coherent records
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import sfdr

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "sfdr.py"
LENGTH = 20000
CYCLES = 981


def tone(bin_number, dbc, phase=0.3, length=LENGTH):
    n = np.arange(length)
    return 0.1 * 10 ** (dbc / 20) * np.cos(2 * np.pi * bin_number * n / length + phase)


def write(path, values):
    path.write_text("".join(f"{value}\n" if isinstance(value, str) else f"{float(value)!r}\n" for value in values))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


# Known answers

def test_single_spur():
    record = tone(CYCLES, 0) + tone(3 * CYCLES, -60, phase=1.1)
    assert sfdr.sfdr_dbc(record, CYCLES) == pytest.approx(60, abs=0.05)


def test_largest_spur_sets_the_figure():
    record = tone(CYCLES, 0) + tone(3 * CYCLES, -60) + tone(5 * CYCLES % LENGTH, -40, phase=2.0) + tone(17, -55)
    assert sfdr.sfdr_dbc(record, CYCLES) == pytest.approx(40, abs=0.05)


def test_dc_is_ignored():
    record = 0.5 + tone(CYCLES, 0) + tone(2 * CYCLES, -60)
    assert sfdr.sfdr_dbc(record, CYCLES) == pytest.approx(60, abs=0.05)


def test_spur_at_nyquist_counts_as_a_sine():
    n = np.arange(LENGTH)
    record = tone(CYCLES, 0) + 0.1 * 10 ** (-50 / 20) * np.cos(np.pi * n)
    assert sfdr.sfdr_dbc(record, CYCLES) == pytest.approx(50, abs=0.05)


def test_command_line(tmp_path):
    path = write(tmp_path / "record.txt", tone(CYCLES, 0) + tone(4001, -60))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("sfdr_dbc = ")
    assert float(result.stdout.split("=")[1]) == pytest.approx(60, abs=0.05)


def test_command_line_options(tmp_path):
    path = write(tmp_path / "record.txt", tone(37, 0, length=1000) + tone(111, -45, length=1000))
    result = run(path, "--cycles", "37", "--length", "1000")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(45, abs=0.05)


# Bad input

def test_missing_file(tmp_path):
    result = run(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "sfdr_dbc" not in result.stdout


@pytest.mark.parametrize("garble", ["short", "long", "text", "nan", "inf", "two columns"])
def test_garbled_record(tmp_path, garble):
    values = [f"{float(value)!r}" for value in tone(CYCLES, 0)]
    if garble == "short":
        values = values[:-1]
    elif garble == "long":
        values.append("0.0")
    elif garble == "text":
        values[123] = "0.01x"
    elif garble == "nan":
        values[4567] = "nan"
    elif garble == "inf":
        values[4567] = "-inf"
    else:
        values[10] = "0.01 0.02"
    result = run(write(tmp_path / "record.txt", values))
    assert result.returncode != 0
    assert "sfdr_dbc" not in result.stdout


@pytest.mark.parametrize("record", [np.zeros(LENGTH), tone(CYCLES + 1, 0), tone(CYCLES, -30) + tone(2000, 0)])
def test_no_tone_at_the_fundamental(tmp_path, record):
    with pytest.raises(sfdr.BadRecord):
        sfdr.sfdr_dbc(record, CYCLES)
    result = run(write(tmp_path / "record.txt", record))
    assert result.returncode != 0
    assert "sfdr_dbc" not in result.stdout


def test_fundamental_beyond_nyquist():
    with pytest.raises(sfdr.BadRecord):
        sfdr.sfdr_dbc(tone(CYCLES, 0), LENGTH // 2)


# Low band

LOW = sfdr.LOW_CYCLES


def test_low_band_ends_at_10_mhz():
    assert sfdr.LOW_BAND_HZ == 10e6
    assert sfdr.band_bin(LENGTH) == 1000
    assert sfdr.band_bin(1000) == 50


def test_spur_above_the_band_is_ignored():
    record = tone(LOW, 0) + tone(3 * LOW, -60, phase=0.7) + tone(1001, -30) + tone(7000, -20)
    assert sfdr.low_band_dbc(record) == pytest.approx(60, abs=0.05)
    assert sfdr.sfdr_dbc(record, LOW) == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("spur_bin", [1, 500, 1000])
def test_spur_inside_the_band_is_seen(spur_bin):
    record = tone(LOW, 0) + tone(3 * LOW, -60, phase=0.7) + tone(spur_bin, -45, phase=2.1) + tone(1001, -30)
    assert sfdr.low_band_dbc(record) == pytest.approx(45, abs=0.05)


def test_band_reading_in_both_orders():
    first = tone(LOW, 0) + tone(200, -52) + tone(900, -47)
    second = tone(LOW, 0) + tone(200, -47) + tone(900, -52)
    assert sfdr.low_band_dbc(first) == pytest.approx(47, abs=0.05)
    assert sfdr.low_band_dbc(second) == pytest.approx(47, abs=0.05)


def test_band_must_hold_the_tone():
    with pytest.raises(sfdr.BadRecord):
        sfdr.sfdr_dbc(tone(LOW, 0), LOW, last_bin=LOW)
    with pytest.raises(sfdr.BadRecord):
        sfdr.sfdr_dbc(tone(LOW, 0), LOW, last_bin=LENGTH // 2 + 1)
    with pytest.raises(sfdr.BadRecord):
        sfdr.low_band_dbc(tone(2000, 0))


@pytest.mark.parametrize("garble", ["nan", "two rows"])
def test_garbled_low_record(garble):
    record = tone(LOW, 0) + tone(3 * LOW, -60)
    if garble == "nan":
        record[17] = np.nan
    else:
        record = np.vstack([record, record])
    with pytest.raises(sfdr.BadRecord):
        sfdr.low_band_dbc(record)
