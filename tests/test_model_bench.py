# ----------------------------------------------------------------------------
# test_model_bench.py    agreement figures and decks of the model bench
# ----------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

import model
import model_bench
import stimulus

LSB = 0.8e-3
CODES = stimulus.boundary_codes()


def line(codes, lsb=LSB, offset=-0.102):
    return [offset + code * lsb for code in codes]


# Agreement

def test_equal_records_agree():
    result = model_bench.agreement(line(CODES), line(CODES), CODES)
    assert result["error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["span_difference_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["lsb_mv"] == pytest.approx(0.8)


def test_worst_difference_is_found_in_both_orders():
    dac = line(CODES)
    for first, second in ((CODES.index(16), CODES.index(135)), (CODES.index(135), CODES.index(16))):
        record = list(dac)
        record[first] += 0.05 * LSB
        record[second] += 0.12 * LSB
        result = model_bench.agreement(record, dac, CODES)
        assert result["error_lsb"] == pytest.approx(0.12, abs=1e-6)
        assert result["worst_code"] == CODES[second]


def test_negative_difference_counts():
    record = line(CODES)
    record[CODES.index(64)] -= 0.2 * LSB
    assert model_bench.agreement(record, line(CODES), CODES)["error_lsb"] == pytest.approx(0.2, abs=1e-6)


def test_span_difference_has_its_sign():
    # The model's span is 241 * 0.8 mV; the DAC's is 2 % wider, so the model is short.
    result = model_bench.agreement(line(CODES), line(CODES, lsb=1.02 * LSB), CODES)
    assert result["span_difference_lsb"] == pytest.approx(-0.02 * 241 / 1.02, rel=1e-6)
    assert result["lsb_mv"] == pytest.approx(0.816)


def test_cell_on_the_wrong_side_gives_eight_lsb():
    # MSB cell 16 on the wrong output: +8 LSB below code 128, -8 LSB from it up
    dac = [value + (8 * LSB if code < 128 else -8 * LSB) for code, value in zip(CODES, line(CODES))]
    result = model_bench.agreement(line(CODES), dac, CODES)
    assert result["span_difference_lsb"] == pytest.approx(16 * 241 / 225, rel=1e-6)
    assert result["error_lsb"] == pytest.approx(8 * 241 / 225, rel=1e-6)


def test_inverted_or_half_gain_output_gives_no_figure():
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement(line(CODES), line(CODES, lsb=-LSB), CODES)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement(line(CODES), line(CODES, lsb=LSB / 2), CODES)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement(line(CODES, lsb=2 * LSB), line(CODES), CODES)


# Decks and logs

def test_flatten_reads_includes_and_drops_supply_defaults(tmp_path):
    (tmp_path / "inner.inc").write_text("r1 a b 1k\n.include $ROOT/tests/conftest.py.none\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include inner.inc\n.param vdd=1.2 dvdd=1.2\nc1 a 0 1p\n")
    with pytest.raises(model_bench.BenchError, match="conftest.py.none"):
        model_bench.flatten(deck)
    (tmp_path / "inner.inc").write_text("r1 a b 1k\n* at $ROOT\n")
    lines = model_bench.flatten(deck)
    assert lines == ["* title", "r1 a b 1k", f"* at {model_bench.ROOT}", "c1 a 0 1p"]


def test_timing_figures_must_all_be_there():
    text = ("lsb_gate_delay_ns = 0.37\nlsb_ramp_ns = 0.035\nmsb_gate_delay_ns = 0.36\nmsb_ramp_ns = 0.032\n"
            "lsb_on_step_ns = 1.1\nlsb_off_step_ns = 1.0\nmsb_on_step_ns = 0.69\nmsb_off_step_ns = 0.67\n"
            "half_on_step_ns = 0.688\nhalf_on_held_step_ns = 0.715\nhalf_off_held_step_ns = 0.69\n"
            "half_off_step_ns = 0.711\n")
    names = model_bench.BLOCK_TIMING
    assert model_bench.figures(text, names, "log")["msb_ramp_ns"] == pytest.approx(0.032)
    with pytest.raises(model_bench.BenchError, match="msb_off_step_ns"):
        model_bench.figures(text.replace("msb_off_step_ns", "msb_off_step"), names, "log")
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(text.replace("0.035", "nan"), names, "log")
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(text.replace("0.37", "-0.37"), names, "log")


def test_skew_figures_may_be_negative_but_must_be_numbers():
    text = "msb_skew_ps = -2.5\nmsb_swap_skew_ps = 1.25\n"
    names = model_bench.BLOCK_SKEW
    found = model_bench.figures(text, names, "log", positive=False)
    assert found == {"msb_skew_ps": -2.5, "msb_swap_skew_ps": 1.25}
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(text, names, "log")
    with pytest.raises(model_bench.BenchError, match="msb_swap_skew_ps"):
        model_bench.figures(text.replace("msb_swap_skew_ps", "msb_swap"), names, "log", positive=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(text.replace("1.25", "nan"), names, "log", positive=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(text.replace("-2.5", "-2.5ps"), names, "log", positive=False)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model_bench.py", "model"]) == 2
    assert "sfdr_dbc" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Model timing from the slice run
# ----------------------------------------------------------------------------

SLICE = {"lsb_gate_delay_ns": 0.37, "lsb_ramp_ns": 0.035, "msb_gate_delay_ns": 0.36, "msb_ramp_ns": 0.033,
         "lsb_on_step_ns": 1.10, "lsb_off_step_ns": 1.02, "msb_on_step_ns": 0.69, "msb_off_step_ns": 0.67,
         "half_on_step_ns": 0.69, "half_on_held_step_ns": 0.69, "half_off_held_step_ns": 0.67,
         "half_off_step_ns": 0.67}
CELLS = model.ideal_params()


# A common-source term too small to move any delay by 1e-12 ns
TINY_F = 1e-30


def test_model_timing_takes_each_step_less_the_load():
    timing = model_bench.model_timing(SLICE, CELLS, TINY_F, tau_ns=0.125)
    assert timing["lsb_on_delay_ns"] == pytest.approx(0.975, abs=1e-12)
    assert timing["lsb_off_delay_ns"] == pytest.approx(0.895, abs=1e-12)
    assert timing["msb_on_delay_ns"] == pytest.approx(0.565, abs=1e-12)
    assert timing["msb_off_delay_ns"] == pytest.approx(0.545, abs=1e-12)
    assert timing["lsb_ramp_ns"] == 0.035 and timing["msb_ramp_ns"] == 0.033
    assert timing["msb_source_follow_f"] == TINY_F
    assert list(timing) == list(model.SETTINGS[3:])


def test_model_timing_keeps_each_edge_in_both_orders():
    swapped = dict(SLICE, msb_on_step_ns=0.67, msb_off_step_ns=0.69)
    timing = model_bench.model_timing(swapped, CELLS, TINY_F, tau_ns=0.125)
    assert timing["msb_on_delay_ns"] == pytest.approx(0.545, abs=1e-12)
    assert timing["msb_off_delay_ns"] == pytest.approx(0.565, abs=1e-12)


@pytest.mark.parametrize("step", [0.0, 0.1, 0.14, float("nan")])
def test_model_timing_rejects_a_step_ahead_of_its_load(step):
    with pytest.raises(model_bench.BenchError):
        model_bench.model_timing(dict(SLICE, msb_off_step_ns=step), CELLS, TINY_F, tau_ns=0.125)


# ----------------------------------------------------------------------------
# Boundary segments
# ----------------------------------------------------------------------------

SEGMENTS = stimulus.boundary_segments()


def test_every_code_is_read_in_exactly_one_segment_in_order():
    read = []
    for lead, first, stop in SEGMENTS:
        read += CODES[first:stop]
    assert read == CODES
    assert [first for _, first, _ in SEGMENTS] == [0, 18, 35, 52]
    assert SEGMENTS[-1][2] == len(CODES) == 69


def test_each_segment_steps_from_the_code_before_its_first():
    assert SEGMENTS[0][:2] == (0, 0)
    for number, (lead, first, stop) in enumerate(SEGMENTS):
        codes = stimulus.boundary_segment_codes(number)
        assert codes == CODES[lead:stop]
        if number:
            assert lead == first - 1
            assert codes[0] == CODES[first - 1] and codes[1] == CODES[first]
    assert stimulus.boundary_segment_codes(1)[:2] == [47, 48]
    assert stimulus.boundary_segment_codes(3)[:2] == [183, 184]


def test_segments_run_equal_lengths():
    lengths = {len(stimulus.schedule(stimulus.boundary_segment_codes(number))) for number in range(len(SEGMENTS))}
    assert lengths == {25}


def test_segment_vectors_are_the_generated_ones():
    for number in range(len(SEGMENTS)):
        name = f"boundary_segment_{number + 1}"
        path = model_bench.ROOT / "tests" / "cases" / f"{name}.vec"
        assert path.read_text() == stimulus.vector_text(name)


def records_of(levels):
    return [list(levels[first:stop]) for _, first, stop in SEGMENTS]


def test_segment_records_join_in_sequence_order():
    levels = line(CODES)
    joined = model_bench.joined(records_of(levels), SEGMENTS, len(CODES))
    assert np.array_equal(joined, np.asarray(levels))
    records = records_of(levels)
    with pytest.raises(model_bench.BenchError):
        model_bench.joined(records[::-1], SEGMENTS, len(CODES))


@pytest.mark.parametrize("damage", ["short", "long", "nan", "text", "missing", "none"])
def test_garbled_or_short_segment_record_fails(damage):
    records = records_of(line(CODES))
    if damage == "short":
        records[2] = records[2][:-1]
    elif damage == "long":
        records[1] = records[1] + [0.0]
    elif damage == "nan":
        records[3][4] = float("nan")
    elif damage == "text":
        records[0][2] = "level"
    elif damage == "missing":
        records = records[:-1]
    else:
        records[1] = None
    with pytest.raises(model_bench.BenchError):
        model_bench.joined(records, SEGMENTS, len(CODES))


class Finished:
    def __init__(self, status):
        self.status = status

    def wait(self):
        return self.status


def test_a_segment_run_with_an_error_or_a_bad_status_fails(tmp_path):
    deck, log = tmp_path / "whole_dac_2.sp", tmp_path / "whole_dac_2.log"
    log.write_text("Circuit: whole_dac_2\n")
    assert model_bench.finish(Finished(0), deck, log) == "Circuit: whole_dac_2\n"
    with pytest.raises(model_bench.BenchError, match="status 1"):
        model_bench.finish(Finished(1), deck, log)
    log.write_text("Circuit: whole_dac_2\nError: no such vector vout\n")
    with pytest.raises(model_bench.BenchError, match="no such vector"):
        model_bench.finish(Finished(0), deck, log)


def test_segment_deck_takes_its_own_vector_and_stop():
    body = model_bench.flatten(model_bench.BENCHES / "boundary.sp")
    lines = model_bench.segment_deck(2, body)
    text = "\n".join(lines)
    assert "tests/cases/boundary_segment_3.vec" in text
    assert "tests/cases/boundary.vec" not in text
    assert any(entry.split()[:3] == ["tran", "5p", "127.525n"] for entry in lines)
    assert len(lines) == len(body)
    with pytest.raises(model_bench.BenchError):
        model_bench.segment_deck(0, [entry for entry in body if not entry.strip().startswith("tran")])
    with pytest.raises(model_bench.BenchError):
        model_bench.segment_deck(0, [entry.replace("boundary.vec", "glitch.vec") for entry in body])


def test_segment_record_reads_only_its_own_codes(tmp_path):
    # A staircase whose every cycle sits at its code's level: the record must
    # leave the lead-in out and read the rest at the right cycles.
    number = 1
    codes = stimulus.boundary_segment_codes(number)
    rows = stimulus.schedule(codes)
    step_ns = 0.01
    times = np.arange(0, stimulus.stop_ns(codes), step_ns)
    index = np.floor((times - stimulus.FIRST_EDGE_NS) / stimulus.PERIOD_NS).astype(int) - stimulus.LATENCY_EDGES
    index = np.clip(index, 0, len(rows) - 1)
    vout = np.array([-0.102 + LSB * rows[k][2] for k in index])
    wave = tmp_path / "wave.txt"
    wave.write_text("time vout\n" + "".join(f"{t * 1e-9:.12e} {v:.9e}\n" for t, v in zip(times, vout)))
    settled, average = model_bench.segment_record(wave, number)
    lead, first, stop = SEGMENTS[number]
    assert len(settled) == len(average) == stop - first
    assert settled == pytest.approx(line(CODES[first:stop]), abs=1e-9)
    assert average == pytest.approx(line(CODES[first:stop]), abs=LSB * 0.01)
    wave.write_text("time vout\n" + "".join(f"{t * 1e-9:.12e} {v:.9e}\n"
                                             for t, v in zip(times[:len(times) // 2], vout)))
    with pytest.raises(model_bench.dacwave.BadRecord):
        model_bench.segment_record(wave, number)


# Period-averaged error

def test_average_error_is_the_worst_magnitude_in_lsb():
    dac = np.asarray(line(CODES))
    for sign in (1, -1):
        for first, second in ((CODES.index(16), CODES.index(135)), (CODES.index(135), CODES.index(16))):
            record = dac.copy()
            record[first] += sign * 0.05 * LSB
            record[second] += sign * 0.3 * LSB
            result = model_bench.average_error(record, dac, CODES, LSB)
            assert result["average_error_lsb"] == pytest.approx(0.3, abs=1e-9)
            assert result["average_worst_code"] == CODES[second]
    assert model_bench.average_error(dac, dac, CODES, LSB)["average_error_lsb"] == pytest.approx(0, abs=1e-12)


def test_average_error_counts_in_the_given_lsb():
    dac = np.asarray(line(CODES))
    record = dac + 0.4e-3
    assert model_bench.average_error(record, dac, CODES, 0.8e-3)["average_error_lsb"] == pytest.approx(0.5)
    assert model_bench.average_error(record, dac, CODES, 0.4e-3)["average_error_lsb"] == pytest.approx(1.0)


@pytest.mark.parametrize("damage", ["none", "short", "nan", "lsb"])
def test_average_error_needs_both_records_and_an_lsb(damage):
    dac = line(CODES)
    record, lsb = list(dac), LSB
    if damage == "none":
        record = None
    elif damage == "short":
        record = record[:-1]
    elif damage == "nan":
        record[5] = float("nan")
    else:
        lsb = -LSB
    with pytest.raises(model_bench.BenchError):
        model_bench.average_error(record, dac, CODES, lsb)



# ----------------------------------------------------------------------------
# Common-source charge from the half steps
# ----------------------------------------------------------------------------

def test_follow_shift_of_each_edge_by_hand():
    # Ideal cells, 1.2 V and 100 ohm (the model's known answers): per farad,
    # q_p - q_n over twice the current moved into IOUTP
    expected = {"half_on_step_ns": -0.042 / 960e-6, "half_on_held_step_ns": 1.398 / 960e-6,
                "half_off_held_step_ns": 0.138 / 960e-6, "half_off_step_ns": 1.578 / 960e-6,
                "msb_on_step_ns": -31 * 0.0028 / 1984e-6, "msb_off_step_ns": 31 * 0.0028 / 1984e-6,
                "lsb_on_step_ns": 31 * 0.0028 / 56e-6, "lsb_off_step_ns": 31 * 0.0028 / 56e-6}
    for name, states in model_bench.TIMING_EDGES.items():
        assert model_bench.follow_shift_ns(CELLS, *states) == pytest.approx(expected[name] * 1e9, rel=1e-9), name


def test_follow_from_the_half_steps():
    # The held steps 27 and 33 ps apart from the others, 60 ps against the
    # model's 3000 s a farad over both differences, give 20 fF
    block = dict(SLICE, half_on_step_ns=0.690, half_on_held_step_ns=0.717,
                 half_off_held_step_ns=0.680, half_off_step_ns=0.713)
    assert model_bench.source_follow(block, CELLS) == pytest.approx(20e-15, rel=1e-9)
    # Held steps ahead of the others give a negative charge of the same size
    reverse = dict(block, half_on_step_ns=0.717, half_on_held_step_ns=0.690,
                   half_off_held_step_ns=0.713, half_off_step_ns=0.680)
    assert model_bench.source_follow(reverse, CELLS) == pytest.approx(-20e-15, rel=1e-9)


def test_model_timing_takes_the_measured_term():
    # Each delay is its step less the load and less the shift that the
    # measured 20 fF gives it, whatever the half steps say
    timing = model_bench.model_timing(SLICE, CELLS, 20e-15, tau_ns=0.125)
    assert timing["msb_source_follow_f"] == 20e-15
    assert timing["msb_on_delay_ns"] == pytest.approx(0.69 - 0.125 + 20e-15 * 43.75e9, abs=1e-12)
    assert timing["msb_off_delay_ns"] == pytest.approx(0.67 - 0.125 - 20e-15 * 43.75e9, abs=1e-12)
    assert timing["lsb_on_delay_ns"] == pytest.approx(1.10 - 0.125 - 20e-15 * 1550e9, abs=1e-12)


@pytest.mark.parametrize("follow", [0.0, -2e-15, float("nan"), 2e-12])
def test_model_timing_rejects_a_measured_term_out_of_reason(follow):
    with pytest.raises(model_bench.BenchError):
        model_bench.model_timing(SLICE, CELLS, follow, tau_ns=0.125)


@pytest.mark.parametrize("step", [float("nan"), 30.0])
def test_follow_out_of_reason_fails(step):
    with pytest.raises(model_bench.BenchError):
        model_bench.source_follow(dict(SLICE, half_on_held_step_ns=step), CELLS)


# ----------------------------------------------------------------------------
# Common-source term of the static circuit
# ----------------------------------------------------------------------------

FOLLOW_LOG = ("follow_k = 7.11e-02\nfollow_k_low = 7.46e-02\nfollow_k_high = 6.79e-02\n"
              "source_follow_f = 2.31e-15\ndrain_on_f = 9.11e-15\ndrain_off_f = 6.80e-15\n"
              "cs_total_f = 3.39e-14\nfollow_cs_f = 2.41e-15\n")


def test_follow_figures_of_the_static_circuit():
    found = model_bench.figures(FOLLOW_LOG, model_bench.BLOCK_FOLLOW, "block_follow")
    assert found == {"source_follow_f": 2.31e-15, "follow_k": 7.11e-02, "cs_total_f": 3.39e-14,
                     "follow_cs_f": 2.41e-15}


@pytest.mark.parametrize("damage", [("source_follow_f =", "source_follow ="), ("7.11e-02", "nan"),
                                    ("2.31e-15", "-2.31e-15"), ("3.39e-14", "3.39fF")])
def test_missing_or_garbled_follow_figure_fails(damage):
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(FOLLOW_LOG.replace(*damage), model_bench.BLOCK_FOLLOW, "block_follow")


def test_follow_figures_keep_the_fit_and_the_residual():
    # Half steps that give a 20 fF fit leave 60 ps less 3 ps a femtofarad
    # of the measured 2 fF
    block = dict(SLICE, half_on_step_ns=0.690, half_on_held_step_ns=0.717,
                 half_off_held_step_ns=0.680, half_off_step_ns=0.713)
    follow = {"source_follow_f": 2e-15, "follow_k": 0.07, "cs_total_f": 34e-15, "follow_cs_f": 2.38e-15}
    found = model_bench.follow_figures(block, CELLS, follow)
    assert found["msb_source_follow_fit_f"] == pytest.approx(20e-15, rel=1e-9)
    assert found["msb_half_residual_ps"] == pytest.approx(54.0, rel=1e-9)
    assert found["msb_follow_k"] == 0.07 and found["msb_follow_cs_f"] == 2.38e-15


def test_follow_deck_is_a_bench_deck():
    deck = model_bench.flatten(model_bench.BENCHES / "source_follow.sp")
    assert deck[0].startswith("* source_follow:")
    text = "\n".join(deck).lower()
    for name in model_bench.BLOCK_FOLLOW:
        assert f" {name}" in text.split(".control")[1]
    assert "xrow.csm16" in text and "vpm" in text


def test_follow_core_is_generated_and_draws_as_the_static_core():
    import gen_benches

    benches = model_bench.ROOT / "benches"
    committed = (benches / "follow_core.inc").read_text()
    assert committed == gen_benches.follow_core()

    # Same instances in the same order, so a seed draws the mismatch bench's values
    def instances(text):
        return [line.split()[0] for line in text.splitlines() if line.startswith("x")]

    assert instances(committed) == instances((benches / "static_core.inc").read_text()) == ["xbias", "xarray", "xrow"]
