# ----------------------------------------------------------------------------
# test_dacwave.py    waveform figures on synthetic DAC outputs
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import dacwave
import stimulus

LSB = 0.8e-3
SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "dacwave.py"
STEP = 2e-12


def ideal_level(code):
    return -0.102 + code * LSB


def synthetic(codes, delay=0.3e-9, tau_rise=0.0, tau_fall=0.0, level=ideal_level, glitches=()):
    """An output that steps to each code's level delay after its latch edge, with an RC tail if tau is set."""
    stop = stimulus.stop_ns(codes) * 1e-9
    time = np.arange(0, stop, STEP)
    value = np.full_like(time, level(0))
    current = level(0)
    for index, code in enumerate(codes):
        start = stimulus.latch_edge_ns(index) * 1e-9 + delay
        target = level(code)
        tau = tau_rise if target > current else tau_fall
        after = time >= start
        if tau:
            value[after] = target + (current - target) * np.exp(-(time[after] - start) / tau)
        else:
            value[after] = target
        current = target
    for start, width, height in glitches:
        value[(time >= start) & (time < start + width)] += height
    return time, value


def write(path, time, columns):
    names = list(columns)
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{number:.12e}" for number in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")


# Boundary

def test_boundary_ideal_ramp():
    time, vout = synthetic(stimulus.boundary_codes(), tau_rise=125e-12, tau_fall=125e-12)
    figures, reason = dacwave.boundary(time, vout)
    assert reason == ""
    assert figures["level_error_lsb"] == pytest.approx(0, abs=0.01)
    assert figures["lsb_mv"] == pytest.approx(0.8, rel=1e-3)


def test_boundary_planted_step():
    def level(code):
        return ideal_level(code) + (LSB if code == 128 else 0.0)

    time, vout = synthetic(stimulus.boundary_codes(), level=level)
    figures, _ = dacwave.boundary(time, vout)
    assert figures["level_error_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["worst_code"] == 128


def test_boundary_lsb_wiring_slip_is_seen():
    # Thermometer line 4 on latch 3: codes 3 and 4 give the same level.
    def level(code):
        return ideal_level(code - 1 if code % 8 == 3 else code)

    time, vout = synthetic(stimulus.boundary_codes(), level=level)
    figures, _ = dacwave.boundary(time, vout)
    assert figures["level_error_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["worst_code"] == 3


def test_boundary_inverted_output_has_no_value():
    time, vout = synthetic(stimulus.boundary_codes(), level=lambda code: -ideal_level(code))
    figures, reason = dacwave.boundary(time, vout)
    assert "level_error_lsb" not in figures and reason


def test_boundary_half_gain_has_no_value():
    time, vout = synthetic(stimulus.boundary_codes(), level=lambda code: ideal_level(code) / 2)
    figures, reason = dacwave.boundary(time, vout)
    assert "level_error_lsb" not in figures and reason


# Glitch

@pytest.mark.parametrize("boundary_height, midscale_height", [(5.6e-3, -2.0e-3), (-2.0e-3, 5.6e-3)])
def test_glitch_areas_of_known_pulses(boundary_height, midscale_height):
    codes = stimulus.glitch_codes()
    delay = 0.35e-9
    width = 20e-12
    pulses = [(stimulus.latch_edge_ns(codes.index(8)) * 1e-9 + delay, width, boundary_height),
              (stimulus.latch_edge_ns(codes.index(128)) * 1e-9 + delay, width, midscale_height)]
    time, vout = synthetic(codes, delay=delay, glitches=pulses)
    figures, reason = dacwave.glitch(time, vout)
    assert reason == ""
    assert figures["delay_ns"] == pytest.approx(0.35, abs=0.003)
    assert figures["boundary_pvs"] == pytest.approx(abs(boundary_height) * width * 1e12, rel=0.05)
    assert figures["midscale_pvs"] == pytest.approx(abs(midscale_height) * width * 1e12, rel=0.05)


def test_glitch_late_step_counts_against_the_ideal():
    # A transition 100 ps later than the full-scale step leaves one LSB for 100 ps.
    codes = stimulus.glitch_codes()
    delay = 0.3e-9
    time, vout = synthetic(codes, delay=delay)
    start = stimulus.latch_edge_ns(codes.index(8)) * 1e-9 + delay
    late = (time >= start) & (time < start + 100e-12)
    vout[late] = ideal_level(7)
    figures, _ = dacwave.glitch(time, vout)
    assert figures["boundary_pvs"] == pytest.approx(LSB * 100e-12 * 1e12, rel=0.05)


def held_fall(codes, index):
    return (stimulus.latch_edge_ns(index) + stimulus.PERIOD_NS / 2) * 1e-9


@pytest.mark.parametrize("first, second", [(0.15e-3, -0.05e-3), (-0.05e-3, 0.15e-3)])
def test_falling_edge_move_of_held_cycles(first, second):
    codes = stimulus.glitch_codes()
    held = [index for index in range(1, len(codes)) if codes[index] == codes[index - 1]]
    bumps = [(held_fall(codes, held[0]) + 0.3e-9, 0.2e-9, first),
             (held_fall(codes, held[-1]) + 0.3e-9, 0.2e-9, second)]
    time, vout = synthetic(codes, glitches=bumps)
    figures, _ = dacwave.glitch(time, vout)
    assert figures["falling_edge_mv"] == pytest.approx(0.15, abs=1e-6)


def test_falling_edge_move_ignores_cycles_that_step():
    codes = stimulus.glitch_codes()
    step = codes.index(8)
    time, vout = synthetic(codes, glitches=[(held_fall(codes, step) + 0.3e-9, 0.2e-9, 1e-3)])
    figures, _ = dacwave.glitch(time, vout)
    assert figures["falling_edge_mv"] == pytest.approx(0.0, abs=1e-9)


def test_falling_edge_move_needs_a_held_code():
    codes = [0, 255, 0, 255]
    time, vout = synthetic(codes)
    with pytest.raises(dacwave.BadRecord):
        dacwave.falling_edge_move(time, vout, codes)


def test_glitch_inverted_step_has_no_value():
    time, vout = synthetic(stimulus.glitch_codes(), level=lambda code: -ideal_level(code))
    figures, reason = dacwave.glitch(time, vout)
    assert not figures and reason


# Full scale

@pytest.mark.parametrize("tau_rise, tau_fall", [(125e-12, 150e-12), (150e-12, 125e-12)])
def test_settling_worst_of_rise_and_fall(tau_rise, tau_fall):
    delay = 0.3e-9
    codes = stimulus.fullscale_codes()
    time, vout = synthetic(codes, delay=delay, tau_rise=tau_rise, tau_fall=tau_fall)
    power = np.full_like(time, 2.0e-3)
    figures, reason = dacwave.fullscale(time, vout, power)
    assert reason == ""
    expected = delay + max(tau_rise, tau_fall) * np.log(255 / 0.5)
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, abs=0.01)
    assert figures["settle_rise_ns"] == pytest.approx((delay + tau_rise * np.log(255 / 0.5)) * 1e9, abs=0.01)
    assert figures["power_mw"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("rising_kick, falling_kick", [(0.08, 0.05), (0.05, 0.08)])
def test_kick_against_the_step(rising_kick, falling_kick):
    delay = 0.3e-9
    codes = stimulus.fullscale_codes()
    time, vout = synthetic(codes, delay=delay, tau_rise=125e-12, tau_fall=125e-12)
    # Each step first moves the wrong way for 0.2 ns, as gate feedthrough does.
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1]:
            continue
        edge = stimulus.latch_edge_ns(index) * 1e-9
        rising = codes[index] == 255
        height = -rising_kick if rising else falling_kick
        window = (time >= edge) & (time < edge + 0.2e-9)
        vout[window] += height
    figures, _ = dacwave.fullscale(time, vout, np.full_like(time, 1e-3))
    assert figures["kick_mv"] == pytest.approx(1e3 * max(rising_kick, falling_kick), rel=1e-3)


def test_no_kick_on_a_clean_step():
    codes = stimulus.fullscale_codes()
    time, vout = synthetic(codes, tau_rise=125e-12, tau_fall=125e-12)
    figures, _ = dacwave.fullscale(time, vout, np.full_like(time, 1e-3))
    assert figures["kick_mv"] == pytest.approx(0, abs=1e-9)


def test_power_is_a_time_average():
    codes = stimulus.fullscale_codes()
    time, vout = synthetic(codes, tau_rise=100e-12, tau_fall=100e-12)
    # 4 mW for the first half of every period, 0 for the second.
    phase = np.mod(time - stimulus.FIRST_EDGE_NS * 1e-9, stimulus.PERIOD_NS * 1e-9)
    power = np.where(phase < stimulus.PERIOD_NS * 1e-9 / 2, 4e-3, 0.0)
    figures, _ = dacwave.fullscale(time, vout, power)
    assert figures["power_mw"] == pytest.approx(2.0, rel=0.01)


# Records that must fail

def run(*words):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], capture_output=True, text=True)


def test_script_prints_level_error(tmp_path):
    time, vout = synthetic(stimulus.boundary_codes())
    write(tmp_path / "wave.txt", time[::10], {"vout": vout[::10]})
    done = run("boundary", tmp_path / "wave.txt")
    assert done.returncode == 0 and "level_error_lsb = " in done.stdout


def test_short_record_fails(tmp_path):
    time, vout = synthetic(stimulus.boundary_codes())
    keep = time < 200e-9
    write(tmp_path / "wave.txt", time[keep], {"vout": vout[keep]})
    done = run("boundary", tmp_path / "wave.txt")
    assert done.returncode != 0 and " = " not in done.stdout


def test_garbled_record_fails(tmp_path):
    time, vout = synthetic(stimulus.glitch_codes())
    write(tmp_path / "wave.txt", time[::10], {"vout": vout[::10]})
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines))
    done = run("glitch", tmp_path / "wave.txt")
    assert done.returncode != 0 and " = " not in done.stdout


def test_missing_column_fails(tmp_path):
    time, vout = synthetic(stimulus.fullscale_codes())
    write(tmp_path / "wave.txt", time[::10], {"vout": vout[::10]})
    done = run("fullscale", tmp_path / "wave.txt")
    assert done.returncode != 0 and " = " not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run("boundary", tmp_path / "absent.txt")
    assert done.returncode != 0 and " = " not in done.stdout
