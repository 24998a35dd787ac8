# ----------------------------------------------------------------------------
# test_inl.py    static linearity figures on known cell currents
# ----------------------------------------------------------------------------
import subprocess
import sys
import pathlib

import numpy as np
import pytest

import inl

UNIT = 4e-6
SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "inl.py"


def record(lsb, msb):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"i(vol{k}) = {-value:.9e}" for k, value in enumerate(lsb, start=1)]
    lines += [f"i(vom{k}) = {-value:.9e}" for k, value in enumerate(msb, start=1)]
    return "\n".join(lines) + "\n"


def ideal():
    return np.full(7, UNIT), np.full(31, 8 * UNIT)


def run(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)


# Known answers

def test_ideal_ramp_is_linear():
    figures = inl.linearity(*ideal())
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["min_step_lsb"] == pytest.approx(1)
    assert figures["fs_current_ma"] == pytest.approx(1.02)


def test_planted_msb_step():
    lsb, msb = ideal()
    msb[15] += UNIT / 2
    figures = inl.linearity(lsb, msb)
    step = (255 * UNIT + UNIT / 2) / 255
    # Code 128 turns MSB cell 16 on and the seven LSB cells off.
    assert figures["dnl_lsb"] == pytest.approx((8.5 * UNIT - 7 * UNIT) / step - 1, rel=1e-6)
    assert figures["dnl_code"] == 128
    assert figures["inl_lsb"] == pytest.approx((128 * UNIT + UNIT / 2) / step - 128, rel=1e-6)
    assert figures["fs_current_ma"] == pytest.approx(1.022)


def test_planted_lsb_step_gives_known_dnl_at_every_segment():
    lsb, msb = ideal()
    lsb[2] += 0.3 * UNIT
    figures = inl.linearity(lsb, msb)
    step = (255 * UNIT + 0.3 * UNIT) / 255
    # Each code 8k drops the seven LSB cells for one MSB cell, the largest step error.
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.7 * UNIT / step, rel=1e-6)
    assert figures["dnl_code"] % 8 == 0
    assert figures["min_step_lsb"] == pytest.approx((8 * UNIT - 7.3 * UNIT) / step, rel=1e-6)


def test_non_monotonic_step_reads_negative():
    lsb, msb = ideal()
    lsb[:] = 1.2 * UNIT
    figures = inl.linearity(lsb, msb)
    assert figures["min_step_lsb"] < 0


# Worst picking in both orders

@pytest.mark.parametrize("first, second", [(+0.4, -0.7), (-0.7, +0.4), (+0.7, -0.4), (-0.4, +0.7)])
def test_worst_is_largest_magnitude(first, second):
    lsb, msb = ideal()
    msb[4] += first * UNIT
    msb[20] += second * UNIT
    figures = inl.linearity(lsb, msb)
    current = inl.transfer(lsb, msb)
    step = current[255] / 255
    expected = np.max(np.abs(current / step - np.arange(256)))
    assert figures["inl_lsb"] == pytest.approx(expected, rel=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(max(abs(first), abs(second)), rel=0.01)


# Records that must fail

def test_script_prints_figures(tmp_path):
    done = run(tmp_path, record(*ideal()))
    assert done.returncode == 0
    assert "inl_lsb = " in done.stdout and "fs_current_ma = 1.02" in done.stdout


def test_script_prints_the_dwa_static_bound(tmp_path):
    lsb, msb = ideal()
    lsb[0] *= 1.1
    done = run(tmp_path, record(lsb, msb))
    assert done.returncode == 0
    assert f"dwa_static_inl_lsb = {25.4 / 255.1:.6g}\n" in done.stdout


def test_missing_cell_fails(tmp_path):
    text = "\n".join(line for line in record(*ideal()).splitlines() if "vom17)" not in line)
    done = run(tmp_path, text)
    assert done.returncode != 0 and " = " not in done.stdout


def test_repeated_cell_fails(tmp_path):
    text = record(*ideal()) + "i(vol3) = -4e-06\n"
    done = run(tmp_path, text)
    assert done.returncode != 0 and " = " not in done.stdout


def test_garbled_value_fails(tmp_path):
    text = record(*ideal()).replace("i(vom5) = ", "i(vom5) = x")
    done = run(tmp_path, text)
    assert done.returncode != 0 and " = " not in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout


# Per-corner table

def test_table_takes_the_worst_dwa_bound_of_each_corner(tmp_path):
    lsb, msb = ideal()
    for corner, sample, high in (("tt", 1, 1.1), ("tt", 2, 1.05), ("ff_hot", 1, 1.02)):
        folder = tmp_path / "spec" / "mismatch" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        cells = lsb.copy()
        cells[0] *= high
        (folder / "run.log").write_text(record(cells, msb))
    table = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "inl_table.py"
    done = subprocess.run([sys.executable, str(table), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    rows = {line.split()[0]: line.split() for line in done.stdout.splitlines()[1:]}
    assert done.stdout.split("\n")[0].split()[6:8] == ["DWA", "INL"]
    assert float(rows["tt"][4]) == pytest.approx(25.4 / 255.1, abs=5e-4)
    assert float(rows["ff_hot"][4]) == pytest.approx(0.02 * 254 / 255.02, abs=5e-4)
