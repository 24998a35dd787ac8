# ----------------------------------------------------------------------------
# test_dwa_figures.py    figures of the dwa bench on synthetic records
# ----------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

import dacwave
import model_bench
import stimulus

LSB = 0.8e-3
STEP = 1e-12
PERIOD = stimulus.PERIOD_NS * 1e-9
DELAY = 0.4e-9
CODES = stimulus.dwa_codes()
HELD = model_bench.held_cycles(CODES)


def ideal_level(code):
    return -0.102 + code * LSB


def synthetic(levels, delay=DELAY, pulses=(), stop=None):
    """Steps to each level delay after its latch edge, plus (index, offset, width, height) pulses."""
    stop = stimulus.stop_ns(CODES) * 1e-9 if stop is None else stop
    time = np.arange(0, round(stop / STEP)) * STEP
    value = np.full_like(time, ideal_level(0))
    for index, target in enumerate(levels):
        value[time >= stimulus.latch_edge_ns(index) * 1e-9 + delay] = target
    for index, offset, width, height in pulses:
        start = stimulus.latch_edge_ns(index) * 1e-9 + offset
        value[(time >= start) & (time < start + width)] += height
    return time, value


def rippled(ripple):
    """The sequence's levels, with the held code's cycles offset by ripple[k] LSB."""
    levels = [ideal_level(code) for code in CODES]
    for index, offset in zip(HELD, ripple):
        levels[index] += offset * LSB
    return levels


# Sequence

def test_sequence():
    counts = [code >> 3 for code in CODES]
    assert {0, 1, 15, 16, 30, 31} <= set(counts)
    assert 0 in CODES and 255 in CODES
    assert HELD == list(range(8, 16))
    codes, modes = stimulus.dwa_sequence()
    assert codes[:16] == CODES and modes[:16] == [1] * 16
    assert codes[16:] == [132] * 4 and modes[16:] == [0] * 4
    assert len(stimulus.schedule(codes, modes)) == 27
    assert stimulus.SEQUENCES["boundary"]()[1] == [0] * len(stimulus.boundary_codes())


def test_schedule_takes_a_mode_a_code():
    rows = stimulus.schedule([40, 40, 8], [1, 0, 0])
    assert rows[:5] == [(0, 1, 0)] * 2 + [(1, 1, 0)] * 3
    assert rows[5:] == [(1, 1, 40), (1, 0, 40), (1, 0, 8), (1, 0, 8), (1, 0, 8)]
    assert stimulus.schedule([40, 8], 1) == stimulus.schedule([40, 8], [1, 1])
    with pytest.raises(ValueError):
        stimulus.schedule([40, 8], [1])


def test_vector_file_drops_the_mode_for_the_plain_hold():
    lines = stimulus.vector_text("dwa").splitlines()[1:]
    modes = [line.split()[2] for line in lines]
    codes = [int("".join(bit[0] for bit in line.split()[3:]), 2) for line in lines]
    assert len(lines) == 27
    assert modes == ["1s"] * 21 + ["0s"] * 6
    assert codes[21:] == [132] * 6
    committed = pathlib.Path(__file__).parent / "cases" / "dwa.vec"
    assert committed.read_text() == stimulus.vector_text("dwa")


# Period average

def test_period_average_of_a_ramp_on_an_uneven_grid():
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(5e-12, 150e-12, 3000))
    value = 2e6 * time
    for index in (0, 5):
        start = stimulus.latch_edge_ns(index) * 1e-9
        assert dacwave.period_average(time, value, index) == pytest.approx(2e6 * (start + PERIOD / 2), rel=1e-12)


def test_period_average_of_a_late_step():
    levels = [ideal_level(code) for code in CODES]
    time, value = synthetic(levels)
    averages = dacwave.period_averages(time, value, CODES)
    for index in (1, 4, 5):
        before, after = levels[index - 1], levels[index]
        expected = after - (after - before) * DELAY / PERIOD
        # The synthetic step lands on its 1 ps grid
        assert averages[index] == pytest.approx(expected, abs=1e-12 / PERIOD * abs(after - before))


def test_period_average_past_the_record_fails():
    time, value = synthetic(rippled([0] * 8), stop=stimulus.latch_edge_ns(15) * 1e-9 + 4e-9)
    with pytest.raises(dacwave.BadRecord):
        dacwave.period_averages(time, value, CODES)


# LSB

def test_lsb_from_the_ends():
    levels = [ideal_level(code) * 1.05 for code in CODES]
    assert model_bench.full_scale_lsb(levels, CODES) == pytest.approx(1.05 * LSB, rel=1e-9)


@pytest.mark.parametrize("gain", [-1.0, 0.5, 0.89, 1.11])
def test_inverted_or_wrong_gain_fails(gain):
    with pytest.raises(model_bench.BenchError):
        model_bench.full_scale_lsb([ideal_level(code) * gain for code in CODES], CODES)


def test_lsb_needs_both_ends():
    codes = [1 if code == 0 else code for code in CODES]
    with pytest.raises(model_bench.BenchError):
        model_bench.full_scale_lsb([ideal_level(code) for code in codes], codes)


# Agreement

def agreement(settled_offsets=(), average_offsets=(), dac_gain=1.0):
    dac = np.array([ideal_level(code) * dac_gain for code in CODES])
    model_settled, model_average = dac.copy(), dac.copy() - 0.01
    for index, offset in settled_offsets:
        model_settled[index] += offset * LSB * dac_gain
    for index, offset in average_offsets:
        model_average[index] += offset * LSB * dac_gain
    return model_bench.dwa_agreement(model_settled, model_average, dac, dac - 0.01, CODES)


def test_equal_records_agree():
    lsb, figures = agreement()
    assert lsb == pytest.approx(LSB)
    assert figures["dwa_error_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3)])
def test_worst_difference_in_both_orders(first, second):
    _, figures = agreement(average_offsets=[(first, 0.05), (second, -0.12)], dac_gain=1.04)
    assert figures["dwa_error_lsb"] == pytest.approx(0.12, abs=1e-6)
    assert figures["dwa_average_error_lsb"] == pytest.approx(0.12, abs=1e-6)
    assert figures["dwa_worst_cycle"] == second
    _, figures = agreement(settled_offsets=[(first, 0.05), (second, 0.12)], average_offsets=[(first, -0.09)])
    assert figures["dwa_error_lsb"] == pytest.approx(0.12, abs=1e-6)
    assert figures["dwa_settled_error_lsb"] == pytest.approx(0.12, abs=1e-6)
    assert figures["dwa_average_error_lsb"] == pytest.approx(0.09, abs=1e-6)


@pytest.mark.parametrize("garble", ["short", "nan", "two rows"])
def test_garbled_model_record_fails(garble):
    dac = np.array([ideal_level(code) for code in CODES])
    record = dac.copy()
    if garble == "short":
        record = record[:-1]
    elif garble == "nan":
        record[6] = np.nan
    else:
        record = np.vstack([record, record])
    with pytest.raises(model_bench.BenchError):
        model_bench.dwa_agreement(record, dac, dac, dac, CODES)
    with pytest.raises(model_bench.BenchError):
        model_bench.dwa_agreement(dac, dac, dac, record, CODES)


# Idle figures

def test_held_cycles():
    assert model_bench.held_cycles([1, 2, 3, 3, 3]) == [2, 3, 4]
    assert model_bench.held_cycles([4, 4]) == [0, 1]
    assert model_bench.held_cycles([1, 2]) == [1]


def idle(ripple, pulses=(), model_levels=None, delay=DELAY):
    time, value = synthetic(rippled(ripple), pulses=pulses)
    if model_levels is None:
        model_levels = ideal_level(CODES[-1]) + LSB * np.linspace(-0.2, 0.3, 31)
    return model_bench.idle_figures(time, value, CODES, model_levels, LSB, delay)


def test_quiet_hold():
    figures = idle([0] * 8)
    assert figures["idle_ripple_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["idle_ripple_model_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["idle_pvs"] == pytest.approx(0, abs=1e-4)


def test_ripple_is_the_spread_of_the_held_levels():
    # The first held cycle counts, and a code change ahead of it does not
    figures = idle([0.4, 0.1, -0.1, 0.2, 0.0, 0.1, -0.05, 0.1])
    assert figures["idle_ripple_lsb"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("large, small", [(10, 13), (13, 10)])
def test_largest_glitch_in_both_orders(large, small):
    # 2 mV for 150 ps is 0.3 pV*s, 1 mV for 100 ps 0.1 pV*s
    pulses = [(large, 0.2e-9, 150e-12, -2e-3), (small, 0.6e-9, 100e-12, 1e-3)]
    figures = idle([0.3, -0.2, 0.3, -0.2, 0.3, -0.2, 0.3, -0.2], pulses)
    assert figures["idle_pvs"] == pytest.approx(0.3, abs=0.005)
    assert figures["idle_ripple_lsb"] == pytest.approx(0.5, abs=1e-6)


def test_step_is_placed_at_the_msb_delay():
    # The output steps 0.5 LSB every held cycle, 0.4 ns after the edge.
    # Read against a step at the edge, each cycle leaves 0.4 mV*0.4 ns.
    ripple = [0.25, -0.25] * 4
    assert idle(ripple)["idle_pvs"] == pytest.approx(0, abs=2e-3)
    assert idle(ripple, delay=0.0)["idle_pvs"] == pytest.approx(0.16, abs=2e-3)


def test_glitch_ahead_of_the_hold_is_not_counted():
    pulses = [(HELD[0], 0.2e-9, 150e-12, -2e-3), (HELD[3], 0.2e-9, 100e-12, 1e-3)]
    assert idle([0] * 8, pulses)["idle_pvs"] == pytest.approx(0.1, abs=0.005)


@pytest.mark.parametrize("garble", ["short", "nan", "too few"])
def test_garbled_model_levels_fail(garble):
    levels = ideal_level(CODES[-1]) + np.zeros(31)
    if garble == "short":
        levels = levels[:30]
    elif garble == "nan":
        levels[4] = np.nan
    else:
        levels = []
    with pytest.raises(model_bench.BenchError):
        idle([0] * 8, model_levels=levels)


def test_record_that_stops_early_fails():
    time, value = synthetic(rippled([0] * 8), stop=stimulus.sample_ns(HELD[-1]) * 1e-9 - 1e-9)
    with pytest.raises(dacwave.BadRecord):
        model_bench.idle_figures(time, value, CODES, np.zeros(31), LSB, DELAY)


def test_sequence_without_a_moving_hold_fails():
    codes = CODES[:-1] + [CODES[0]]
    time, value = synthetic([ideal_level(code) for code in codes])
    with pytest.raises(model_bench.BenchError):
        model_bench.idle_figures(time, value, codes, np.zeros(31), LSB, DELAY)
    codes = CODES[:8] + [250] * 8
    time, value = synthetic([ideal_level(code) for code in codes])
    with pytest.raises(model_bench.BenchError):
        model_bench.idle_figures(time, value, codes, np.zeros(31), LSB, DELAY)


# Held power

FULL_CODES, FULL_MODES = stimulus.dwa_sequence()


def supply(powers, stop=None):
    """A supply power record that holds powers[k] watts over cycle k, with a spike in every cycle."""
    stop = stimulus.stop_ns(FULL_CODES) * 1e-9 if stop is None else stop
    time = np.arange(0, round(stop / STEP)) * STEP
    value = np.full_like(time, 9e-3)
    for index, power in enumerate(powers):
        start = stimulus.latch_edge_ns(index) * 1e-9
        inside = (time >= start) & (time < start + PERIOD)
        value[inside] = power
        # 20 mW for 0.5 ns at 1 ns after the edge adds 2 mW to that cycle's mean
        value[inside & (time >= start + 1e-9) & (time < start + 1.5e-9)] += 20e-3
    return time, value


def test_held_cycles_by_mode():
    holds = model_bench.mode_holds(FULL_CODES, FULL_MODES)
    # The step to 132 and the swap back when DWA_EN falls are left out
    assert holds == {1: list(range(9, 16)), 0: [17, 18, 19]}
    assert model_bench.mode_holds([5, 5, 5, 5], [1, 1, 0, 0]) == {1: [1], 0: [3]}


def test_held_power_of_each_mode():
    powers = [5e-3] * 9 + [1.5e-3] * 7 + [7e-3] + [1.2e-3] * 3
    time, value = supply(powers)
    figures = model_bench.held_power(time, value, FULL_CODES, FULL_MODES)
    assert figures["held_power_dwa_mw"] == pytest.approx(3.5, abs=0.01)
    assert figures["held_power_plain_mw"] == pytest.approx(3.2, abs=0.01)


def test_held_power_in_the_other_order():
    powers = [5e-3] * 9 + [1.2e-3] * 7 + [7e-3] + [1.5e-3] * 3
    figures = model_bench.held_power(*supply(powers), FULL_CODES, FULL_MODES)
    assert figures["held_power_dwa_mw"] == pytest.approx(3.2, abs=0.01)
    assert figures["held_power_plain_mw"] == pytest.approx(3.5, abs=0.01)


@pytest.mark.parametrize("garble", ["one mode", "two codes", "short modes", "bad mode"])
def test_held_power_needs_one_code_in_both_modes(garble):
    codes, modes = list(FULL_CODES), list(FULL_MODES)
    if garble == "one mode":
        modes = [1] * len(codes)
    elif garble == "two codes":
        codes[17:] = [140] * 3
    elif garble == "short modes":
        modes = modes[:-1]
    else:
        modes[18] = 2
    time, value = supply([1e-3] * 20)
    with pytest.raises(model_bench.BenchError):
        model_bench.held_power(time, value, codes, modes)


def test_held_power_that_is_not_positive_fails():
    powers = [1e-3] * 17 + [-3e-3] * 3
    with pytest.raises(model_bench.BenchError):
        model_bench.held_power(*supply(powers), FULL_CODES, FULL_MODES)


def test_held_power_past_the_record_fails():
    time, value = supply([1e-3] * 20, stop=stimulus.latch_edge_ns(19) * 1e-9 + 4e-9)
    with pytest.raises(dacwave.BadRecord):
        model_bench.held_power(time, value, FULL_CODES, FULL_MODES)
