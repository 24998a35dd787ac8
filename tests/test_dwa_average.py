# ----------------------------------------------------------------------------
# test_dwa_average.py    DWA averaged INL and low-band error figures
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

import inl
import model
import model_bench
import sfdr

UNIT = 4e-6
CODES = np.arange(256)


def ideal():
    return np.full(7, UNIT), np.full(31, 8 * UNIT)


def gradient(slope):
    """MSB cell k carries 8 units times 1 + slope * (k - 16), so the segment's mean stays 8 units."""
    lsb, msb = ideal()
    return lsb, 8 * UNIT * (1 + slope * (np.arange(1, 32) - 16))


def lsb_sawtooth(code, high=0.1):
    """INL of LSB cell 1 high by the fraction high, endpoint fit, MSB cells ideal.

    Codes with an LSB on carry the extra; full scale 255 + high units sets the LSB.
    """
    extra = high if code & 7 else 0.0
    return (code + extra) * 255 / (255 + high) - code


# ----------------------------------------------------------------------------
# Static bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [1e-4, -1e-4])
def test_gradient_gives_plain_inl_and_no_static_average_inl(slope):
    # The MSB sum at n cells is 8 n + 4 slope n (n - 31) units and the end points sit on the line
    figures = inl.linearity(*gradient(slope))
    assert figures["inl_lsb"] == pytest.approx(4 * 15 * 16 * abs(slope), rel=1e-6)
    assert figures["dwa_static_inl_lsb"] == pytest.approx(0, abs=1e-9)
    integral, _ = inl.profile(*gradient(slope))
    assert integral[128] == pytest.approx(4 * slope * 16 * (16 - 31), rel=1e-6)


def test_high_lsb_unit_gives_its_sawtooth_in_the_static_bound():
    lsb, msb = ideal()
    lsb[0] *= 1.1
    integral, differential = inl.endpoint_profile(inl.dwa_transfer(lsb, msb))
    assert integral == pytest.approx([lsb_sawtooth(code) for code in CODES], abs=1e-9)
    assert differential[0] == pytest.approx(1.1 * 255 / 255.1 - 1, rel=1e-6)
    assert differential[7] == pytest.approx(0.9 * 255 / 255.1 - 1, rel=1e-6)
    figures = inl.linearity(lsb, msb)
    assert figures["dwa_static_inl_lsb"] == pytest.approx(25.4 / 255.1, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(25.4 / 255.1, rel=1e-6)


def test_static_bound_keeps_the_mean_msb_ratio():
    # Every MSB cell 1 % high: codes 7 and 248 sit 7 * 248 * 0.01 / 257.48 LSB off the line
    lsb, msb = ideal()
    msb *= 1.01
    figures = inl.linearity(lsb, msb)
    assert figures["dwa_static_inl_lsb"] == pytest.approx(7 * 248 * 0.01 / (255 + 2.48), rel=1e-6)
    integral, _ = inl.endpoint_profile(inl.dwa_transfer(lsb, msb))
    assert integral[7] < 0 < integral[248]


def test_static_bound_averages_a_strong_msb_cell_over_the_segment():
    lsb, msb = ideal()
    msb[4] *= 1.5
    spread = np.full(31, 8 * UNIT * (1 + 0.5 / 31))
    assert inl.dwa_transfer(lsb, msb) == pytest.approx(inl.transfer(lsb, spread), rel=1e-12)
    figures = inl.linearity(lsb, msb)
    assert figures["inl_lsb"] > 5 * figures["dwa_static_inl_lsb"]


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], (0.3, 1)), ([-0.2, 0.3, -0.1], (0.3, 1)),
                                              ([0.3, -0.2], (0.3, 0)), ([-0.2, 0.3], (0.3, 1))])
def test_worst_is_the_largest_magnitude_in_both_orders(values, expected):
    assert inl.worst(np.array(values)) == pytest.approx(expected)


@pytest.mark.parametrize("damage", ["short", "nan", "flat", "falling"])
def test_bad_transfer_fails(damage):
    levels = CODES * 1e-3
    if damage == "short":
        levels = levels[:255]
    elif damage == "nan":
        levels[40] = math.nan
    elif damage == "flat":
        levels = np.zeros(256)
    else:
        levels = -levels
    with pytest.raises(inl.BadRecord):
        inl.endpoint_profile(levels)


# ----------------------------------------------------------------------------
# Held-code averages
# ----------------------------------------------------------------------------

def held_levels(averages, hold=model_bench.DWA_HOLD_CYCLES, first=5.0):
    """Each code's average repeated over its hold, with the stepping cycle far off."""
    levels = np.repeat(np.asarray(averages, dtype=float), hold).reshape(256, hold)
    levels[:, 0] = first
    return levels.ravel()


def test_hold_runs_every_code_for_a_whole_turn_and_its_step():
    codes = model_bench.dwa_hold_codes()
    assert len(codes) == 256 * 32
    assert codes[:32] == [0] * 32 and codes[32] == 1 and codes[-1] == 255


def test_hold_average_leaves_out_the_stepping_cycle():
    line = -0.102 + 0.8e-3 * CODES
    averages = model_bench.dwa_hold_averages(held_levels(line))
    assert averages == pytest.approx(line, abs=1e-12)
    result = model_bench.dwa_average_linearity(averages)
    assert result["dwa_avg_inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dwa_avg_dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_hold_average_spans_exactly_the_last_31_cycles():
    levels = held_levels(CODES * 1e-3).reshape(256, 32)
    levels[:, 1] += 31e-3
    averages = model_bench.dwa_hold_averages(levels.ravel())
    assert averages == pytest.approx(CODES * 1e-3 + 1e-3, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.3, -0.2), (-0.2, 0.3), (-0.3, 0.2), (0.2, -0.3)])
def test_average_linearity_in_both_orders(first, second):
    # Bumps at codes 60 and 200 leave the end points alone, so each reads in LSB as planted
    averages = CODES * 0.8e-3
    averages[60] += first * 0.8e-3
    averages[200] += second * 0.8e-3
    result = model_bench.dwa_average_linearity(averages)
    assert result["dwa_avg_inl_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert result["dwa_avg_inl_code"] == (60 if abs(first) > abs(second) else 200)
    assert result["dwa_avg_dnl_lsb"] == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("damage", ["short", "long", "nan", "inf", "text", "falling"])
def test_bad_held_record_fails(damage):
    levels = held_levels(CODES * 0.8e-3).astype(object)
    if damage == "short":
        levels = levels[:-1]
    elif damage == "long":
        levels = np.append(levels, 0.2)
    elif damage == "nan":
        levels[1000] = math.nan
    elif damage == "inf":
        levels[4000] = math.inf
    elif damage == "text":
        levels[77] = "garbled"
    else:
        levels = -levels
    with pytest.raises(model_bench.BenchError):
        model_bench.dwa_average_linearity(model_bench.dwa_hold_averages(levels))


def test_hold_without_a_whole_turn_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.dwa_hold_averages(held_levels(CODES, hold=31), hold=31)


def test_mean_step_delay_weights_the_segments_by_current():
    params = model.ideal_params(lsb_on_delay_ns=0.5, lsb_off_delay_ns=0.7, msb_on_delay_ns=0.4,
                                msb_off_delay_ns=0.2, c_load_f=1.25e-12)
    expected = (7 * 0.6 + 248 * 0.3) / 255 + 0.125
    assert model_bench.mean_step_delay_ns(params) == pytest.approx(expected, rel=1e-12)


# ----------------------------------------------------------------------------
# Held-code averages from the model
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dwa_average")
    model.build(folder / "model")
    return folder


def model_profile(work, name, dwa_en=1, **changes):
    params = model.ideal_params(**changes)
    levels = model_bench.model_record(params, model_bench.dwa_hold_codes(), work, "average", name, dwa_en)
    averages = model_bench.dwa_hold_averages(levels)
    return inl.endpoint_profile(averages), model_bench.dwa_average_linearity(averages)


def test_model_average_of_a_high_lsb_unit(work):
    (integral, _), result = model_profile(work, "lsb_high", i_l1=1.1 * UNIT)
    assert integral == pytest.approx([lsb_sawtooth(code) for code in CODES], abs=1e-6)
    assert result["dwa_avg_inl_lsb"] == pytest.approx(25.4 / 255.1, abs=1e-6)
    assert result["dwa_avg_dnl_lsb"] == pytest.approx(1 - 0.9 * 255 / 255.1, abs=1e-6)


def test_model_average_removes_an_msb_gradient(work):
    slope = 1e-4
    currents = {f"i_m{k}": float(8 * UNIT * (1 + slope * (k - 16))) for k in range(1, 32)}
    (_, _), rotated = model_profile(work, "gradient_dwa", **currents)
    (plain, _), _ = model_profile(work, "gradient_plain", dwa_en=0, **currents)
    assert rotated["dwa_avg_inl_lsb"] < 1e-6
    assert plain[128] == pytest.approx(4 * slope * 16 * (16 - 31), abs=1e-6)


@pytest.mark.parametrize("skew_ps", [3.0, -3.0])
def test_model_average_carries_the_on_off_tent(work, skew_ps):
    # Each held cycle moves 2 min(n, 31 - n) MSB cells, and each moved cell
    # misses 8 units for half the skew, so n = 15 sits 8 * 30 * skew / 2 / 5 ns low
    half = skew_ps / 2e3
    (integral, _), result = model_profile(work, f"skew_{skew_ps:+g}", msb_on_delay_ns=0.45 + half,
                                          msb_off_delay_ns=0.45 - half)
    tent = [-8 * 2 * min(code >> 3, 31 - (code >> 3)) * half / 5.0 for code in CODES]
    assert integral == pytest.approx(tent, abs=1e-6)
    assert result["dwa_avg_inl_lsb"] == pytest.approx(0.072, abs=1e-6)


# ----------------------------------------------------------------------------
# Low-band error
# ----------------------------------------------------------------------------

LENGTH = 20000
LOW_CODES = np.array(model.sfdr_codes(cycles=sfdr.LOW_CYCLES))


def harmonic(bin_number, dbc, phase=0.7, amplitude=127.5):
    n = np.arange(LENGTH)
    return amplitude * 10 ** (dbc / 20) * np.cos(2 * np.pi * bin_number * n / LENGTH + phase)


def low_record(delay=0.12, gain=0.8e-3, offset=-0.102, spurs=()):
    """The delayed ideal record in volts with planted tones given in dB against the fundamental."""
    ideal = sfdr.delayed_ideal(LOW_CODES, delay)
    tone = sfdr.amplitudes(ideal)[sfdr.LOW_CYCLES]
    planted = sum((harmonic(*spur, amplitude=tone) for spur in spurs), np.zeros(LENGTH))
    return offset + gain * (ideal + planted)


def test_delayed_ideal_is_a_late_step():
    assert sfdr.delayed_ideal([0, 10, 10, 0], 0.25) == pytest.approx([0, 7.5, 10, 2.5])


@pytest.mark.parametrize("dbc", [-70.0, -85.0])
def test_planted_harmonic_gives_its_level(dbc):
    record = low_record(spurs=[(3 * sfdr.LOW_CYCLES, dbc)])
    assert sfdr.error_low_dbc(record, LOW_CODES, 0.12) == pytest.approx(dbc, abs=0.01)


@pytest.mark.parametrize("spurs", [[(202, -72.0), (505, -80.0)], [(202, -80.0), (505, -72.0)]])
def test_largest_error_sets_the_figure_in_both_orders(spurs):
    record = low_record(spurs=spurs)
    assert sfdr.error_low_dbc(record, LOW_CODES, 0.12) == pytest.approx(-72.0, abs=0.01)


def test_error_above_the_band_and_at_the_tone_is_left_out():
    # The tone's own error is a cosine, in quadrature with the sine, so the fitted gain stays put
    record = low_record(spurs=[(1500, -50.0), (sfdr.LOW_CYCLES, -30.0, 0.0), (707, -78.0)])
    assert sfdr.error_low_dbc(record, LOW_CODES, 0.12) == pytest.approx(-78.0, abs=0.01)


def test_error_is_read_against_the_records_own_gain():
    record = low_record(gain=1.6e-3, offset=0.3, spurs=[(303, -75.0)])
    assert sfdr.error_low_dbc(record, LOW_CODES, 0.12) == pytest.approx(-75.0, abs=0.01)


def test_delayed_ideal_can_start_from_a_given_code():
    assert sfdr.delayed_ideal([4, 8, 8], 0.5, before=0) == pytest.approx([2, 6, 8])


def test_model_error_record_of_a_strong_msb_cell(work):
    # One MSB cell 1 % high in plain mode reads as the static transfer of the same cells
    params = model.ideal_params(i_m9=8.08 * UNIT)
    delay = model_bench.mean_step_delay_ns(params) / 5.0
    lsb, msb = ideal()
    msb[8] = 8.08 * UNIT
    static = sfdr.delayed_ideal(inl.transfer(lsb, msb)[LOW_CODES], delay, before=0)
    expected = sfdr.error_low_dbc(static, LOW_CODES, delay, before=0)
    plain = model_bench.model_record(params, list(LOW_CODES), work, "average", "err_plain")
    assert sfdr.error_low_dbc(plain, LOW_CODES, delay, before=0) == pytest.approx(expected, abs=0.05)
    assert -80 < expected < -70

    # Rotated, the cell's error leaves the low band
    rotated = model_bench.model_record(params, list(LOW_CODES), work, "average", "err_dwa", dwa_en=1)
    assert sfdr.error_low_dbc(rotated, LOW_CODES, delay, before=0) < expected - 10


@pytest.mark.parametrize("damage", ["short", "nan", "inverted", "codes", "delay", "late", "no_tone"])
def test_bad_error_record_fails(damage):
    record, codes, delay = low_record(spurs=[(303, -75.0)]), LOW_CODES, 0.12
    if damage == "short":
        record = record[:-1]
    elif damage == "nan":
        record[123] = math.nan
    elif damage == "inverted":
        record = -record
    elif damage == "codes":
        codes = codes[:-1]
    elif damage == "delay":
        delay = -0.1
    elif damage == "late":
        delay = 1.0
    else:
        record = 0.1 + 1e-3 * harmonic(150, 0)
    with pytest.raises(sfdr.BadRecord):
        sfdr.error_low_dbc(record, codes, delay)


# ----------------------------------------------------------------------------
# The sfdr bench's new figures
# ----------------------------------------------------------------------------

def fake_bench(monkeypatch, tmp_path, damage=None):
    """bench_sfdr with the block runs and the model replaced by ideal records."""
    params = model.ideal_params(c_load_f=1.25e-12, i_l1=1.1 * UNIT)
    monkeypatch.setattr(model_bench, "environment", lambda: {"SIGNOFF_DIR": str(tmp_path)})
    monkeypatch.setattr(model_bench, "block_parameters", lambda folder, env: (params, {"msb_skew_ps": 0.5}))
    lsb, msb = ideal()
    lsb[0] *= 1.1
    static = inl.transfer(lsb, msb)

    def record(parameters, codes, folder, column, name="model", dwa_en=0):
        levels = -0.102 + 200 * static[np.asarray(codes)]
        if name == "dwa_hold" and damage == "short":
            return levels[:-5]
        if name == "dwa_hold" and damage == "nan":
            levels[300] = math.nan
        if name == "sfdr_low_dwa" and damage == "inverted":
            return -levels
        return levels

    monkeypatch.setattr(model_bench, "model_record", record)


def test_sfdr_bench_prints_the_new_figures(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path)
    assert model_bench.main(["model_bench.py", "sfdr"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("dwa_avg_inl_lsb", "dwa_avg_dnl_lsb", "dwa_static_inl_lsb", "inl_lsb"):
        assert float(printed[name]) == pytest.approx(25.4 / 255.1 if name != "dwa_avg_dnl_lsb" else 0.1003, abs=1e-4)
    for name in ("sfdr_err_low_dbc", "sfdr_err_low_dwa_dbc"):
        assert float(printed[name]) < 0


@pytest.mark.parametrize("damage", ["short", "nan", "inverted"])
def test_sfdr_bench_fails_on_a_bad_record(monkeypatch, tmp_path, capsys, damage):
    fake_bench(monkeypatch, tmp_path, damage)
    assert model_bench.main(["model_bench.py", "sfdr"]) == 2
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "model_bench:" in output.err


def test_model_average_of_a_strong_cell_meets_the_static_bound(work):
    lsb, msb = ideal()
    msb[4] *= 1.5
    bound = inl.linearity(lsb, msb)["dwa_static_inl_lsb"]
    _, result = model_profile(work, "strong", i_m5=12 * UNIT)
    assert result["dwa_avg_inl_lsb"] == pytest.approx(bound, abs=1e-6)
    assert bound > 0.01


def test_pointer_wrapping_at_32_moves_the_average(wrap_at_32):
    lsb, msb = ideal()
    msb[4] *= 1.5
    bound = inl.linearity(lsb, msb)["dwa_static_inl_lsb"]
    _, result = model_profile(wrap_at_32.parent, "strong_planted", i_m5=12 * UNIT)
    assert result["dwa_avg_inl_lsb"] > 2 * bound
