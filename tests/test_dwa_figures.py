# ----------------------------------------------------------------------------
# test_dwa_figures.py    figures of the dwa bench on synthetic records
# ----------------------------------------------------------------------------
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
    assert stimulus.dwa_mode("dwa") == 1 and stimulus.dwa_mode("boundary") == 0
    counts = [code >> 3 for code in CODES]
    assert {0, 1, 15, 16, 30, 31} <= set(counts)
    assert 0 in CODES and 255 in CODES
    assert HELD == list(range(8, 16))
    assert len(stimulus.schedule(CODES)) == 23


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
