# ----------------------------------------------------------------------------
# test_model.py    behavioural DAC model against known answers
# ----------------------------------------------------------------------------
import math
import subprocess
import sys

import numpy as np
import pytest

import model
import stimulus

LSB_V = 0.8e-3
HALF_SCALE_V = 0.102
TAU_NS = 0.1
PERIOD_NS = stimulus.PERIOD_NS
STEP_NS = 1e-3
TOLERANCE_V = 0.01 * LSB_V


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.build(folder)
    return folder


def level(code):
    return -HALF_SCALE_V + code * LSB_V


# ----------------------------------------------------------------------------
# Time-stepped reference
# ----------------------------------------------------------------------------

def cell_currents(params):
    lsb = np.array([params[f"i_l{k}"] for k in range(1, 8)])
    msb = np.array([params[f"i_m{k}"] for k in range(1, 32)])
    return lsb, msb


def source_pulses(rows, params, grid):
    """The MSB cells' common-source charge as a triangle on each output at every edge that moves a cell."""
    lsb, msb = cell_currents(params)
    follow, width = params["msb_source_follow_f"], params["msb_ramp_ns"]
    centre = (params["msb_on_delay_ns"] + params["msb_off_delay_ns"]) / 2
    full_scale = lsb.sum() + msb.sum()
    pulses = [np.zeros_like(grid), np.zeros_like(grid)]
    before = np.zeros(38, bool)
    for row, (reset_n, _, code) in enumerate(rows):
        code = code if reset_n else 0
        lines = np.concatenate((np.arange(7) < code % 8, np.arange(31) < code // 8))
        if np.array_equal(lines, before):
            continue
        currents = np.concatenate((lsb, msb))
        sides = {}
        for name, state in (("before", before), ("after", lines)):
            into_p = currents[state].sum()
            sides[name] = {True: params["avdd_v"] - params["r_load_ohm"] * into_p,
                           False: params["avdd_v"] - params["r_load_ohm"] * (full_scale - into_p)}
        charge = {True: 0.0, False: 0.0}
        for cell in range(7, 38):
            charge[bool(lines[cell])] += follow * (sides["after"][bool(lines[cell])] - sides["before"][bool(before[cell])])
        middle = stimulus.edge_ns(row + stimulus.LATENCY_EDGES) + centre
        for index, side in enumerate((True, False)):
            peak = 2 * charge[side] / (width * 1e-9)
            pulses[index] += np.interp(grid, [middle - width / 2, middle, middle + width / 2], [0, peak, 0])
        before = lines
    return pulses


def reference(codes, params, phases):
    """RK4 with a 1 ps step on the node equations, sampled like the model driver."""
    lsb, msb = cell_currents(params)
    rows = stimulus.schedule(codes)
    r_load = params["r_load_ohm"]
    tau = r_load * params["c_load_f"] * 1e9
    full_scale = lsb.sum() + msb.sum()

    # Piecewise-linear currents into IOUTP, one ramp a group and direction at
    # each latch edge: the cells turning on add theirs, those turning off take
    # theirs away
    knots = {(group, way): ([0.0], [0.0]) for group in ("lsb", "msb") for way in ("on", "off")}
    before = {"lsb": np.zeros(7, bool), "msb": np.zeros(31, bool)}
    for row, (reset_n, _, code) in enumerate(rows):
        latch = stimulus.edge_ns(row + stimulus.LATENCY_EDGES)
        code = code if reset_n else 0
        lines = {"lsb": np.arange(7) < code % 8, "msb": np.arange(31) < code // 8}
        for group, currents in (("lsb", lsb), ("msb", msb)):
            moved = {"on": currents[lines[group] & ~before[group]].sum(),
                     "off": -currents[before[group] & ~lines[group]].sum()}
            for way in ("on", "off"):
                delay, ramp = params[f"{group}_{way}_delay_ns"], params[f"{group}_ramp_ns"]
                times, values = knots[(group, way)]
                times += [latch + delay - ramp / 2, latch + delay + ramp / 2]
                values += [values[-1], values[-1] + moved[way]]
            before[group] = lines[group]
    stop = stimulus.edge_ns(len(rows) + 1)
    steps = int(round(stop / STEP_NS))
    grid = np.arange(2 * steps + 1) * (STEP_NS / 2)
    current_p = sum(np.interp(grid, *knots[group]) for group in knots)
    current_n = full_scale - current_p
    pulse_p, pulse_n = source_pulses(rows, params, grid)
    current_p, current_n = current_p + pulse_p, current_n + pulse_n

    def slope(u, i):
        return (r_load * i - u) / tau

    drop = np.empty((2, steps + 1))
    for node, current in enumerate((current_p, current_n)):
        u = r_load * current[0]
        drop[node, 0] = u
        for k in range(steps):
            i0, i_half, i1 = current[2 * k], current[2 * k + 1], current[2 * k + 2]
            k1 = slope(u, i0)
            k2 = slope(u + STEP_NS / 2 * k1, i_half)
            k3 = slope(u + STEP_NS / 2 * k2, i_half)
            k4 = slope(u + STEP_NS * k3, i1)
            u += STEP_NS / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            drop[node, k + 1] = u
    vout = drop[0] - drop[1]

    table = {model.phase_column(phase): [] for phase in phases}
    table["v_avg"] = []
    per_period = int(round(PERIOD_NS / STEP_NS))
    for row in range(len(rows)):
        start = int(round(stimulus.edge_ns(row + stimulus.LATENCY_EDGES) / STEP_NS))
        for phase in phases:
            table[model.phase_column(phase)].append(vout[start + int(round(phase / STEP_NS))])
        window = vout[start:start + per_period + 1]
        table["v_avg"].append(np.trapezoid(window, dx=STEP_NS) / PERIOD_NS)
    return {name: np.array(column) for name, column in table.items()}


@pytest.mark.parametrize("follow", [0.0, 20e-15])
def test_against_time_stepped_reference(work, follow):
    generator = np.random.default_rng(20240607)
    codes = [int(code) for code in generator.integers(0, 256, 200)]
    codes[10:14] = [0, 255, 0, 255]
    params = model.ideal_params(**model.timing(0.38, 0.14, 0.52, 0.30, lsb_off_delay_ns=0.44, msb_off_delay_ns=0.47))
    params["msb_source_follow_f"] = follow
    lsb, msb = cell_currents(params)
    for k, current in enumerate(lsb * (1 + 0.03 * generator.standard_normal(7)), start=1):
        params[f"i_l{k}"] = float(current)
    for k, current in enumerate(msb * (1 + 0.03 * generator.standard_normal(31)), start=1):
        params[f"i_m{k}"] = float(current)
    phases = (0.2, 0.35, 0.4, 0.5, 0.6, 1.0, 4.9)

    model.write_params(work / "random.params", params)
    model.write_codes(work / "random.codes", codes)
    table = model.run(work / "random.params", work / "random.codes", work / "random.out", phases, work)
    expected = reference(codes, params, phases)

    assert len(table["row"]) == len(codes) + 7
    for name, column in expected.items():
        error = np.abs(table[name] - column)
        assert error.max() < TOLERANCE_V, f"{name}: {error.max() * 1e6:.2f} uV off in row {error.argmax()}"
    # The record must actually move inside the ramps
    assert np.ptp(table["v_0.5"] - table["v_4.9"]) > 0.05


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_settled_levels(work):
    codes = [255, 255, 0, 0, 1, 8, 7, 248, 127, 128]
    result = model.simulate(codes, model.ideal_params(), work, phases=(4.9,), name="levels")
    assert result["v_4.9"][0] == pytest.approx(0.102, abs=1e-9)
    assert result["v_4.9"][2] == pytest.approx(-0.102, abs=1e-9)
    # One LSB cell alone: 100 ohm times (1 - 254) units of 4 uA
    assert result["v_4.9"][4] == pytest.approx(-0.1012, abs=1e-9)
    assert result["v_4.9"][5] == pytest.approx(-0.0956, abs=1e-9)
    assert np.allclose(result["v_4.9"], [level(code) for code in codes], rtol=0, atol=1e-9)
    # A held code averages to its own level
    assert result["v_avg"][1] == pytest.approx(0.102, abs=1e-9)
    assert result["v_avg"][3] == pytest.approx(-0.102, abs=1e-9)


def test_single_cell_currents(work):
    params = model.ideal_params(i_l3=5e-6, i_m31=40e-6)
    result = model.simulate([2, 3, 247, 255], params, work, name="cells")
    lsb, msb = cell_currents(params)
    total = lsb.sum() + msb.sum()
    for index, (lsb_on, msb_on) in enumerate([(2, 0), (3, 0), (7, 30), (7, 31)]):
        on = lsb[:lsb_on].sum() + msb[:msb_on].sum()
        assert result["v_4.9"][index] == pytest.approx(100 * (2 * on - total), abs=1e-9)


def crossing(result, row, phases, direction):
    """Phase at which a row's samples cross the mean of the levels on either side."""
    values = np.array([result[model.phase_column(phase)][row] for phase in phases])
    middle = (result["v_4.9"][row - 1] + result["v_4.9"][row]) / 2
    sign = np.sign(values - middle) * direction
    after = np.nonzero(sign > 0)[0]
    assert len(after) and after[0] > 0 and np.all(sign[after[0]:] > 0), "no single crossing in the window"
    k = after[0]
    return phases[k - 1] + (middle - values[k - 1]) / (values[k] - values[k - 1]) * (phases[k] - phases[k - 1])


def ramp_crossing(delay, ramp, tau=TAU_NS):
    """Midpoint crossing of an RC load driven by a linear ramp centred on delay."""
    def response(x):
        if ramp == 0:
            return 1 - math.exp(-x / tau)
        if x <= ramp:
            return (x - tau * (1 - math.exp(-x / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-x / tau)

    low, high = 0.0, 20 * tau + ramp
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < 0.5 else (low, middle)
    return delay - ramp / 2 + low


PHASES = tuple(round(0.2 + 0.005 * k, 3) for k in range(181)) + (4.9,)


@pytest.mark.parametrize("ramp", [0.0, 0.2])
def test_full_scale_step_timing(work, ramp):
    params = model.ideal_params(**model.timing(0.45, ramp, 0.45, ramp))
    codes = [0, 0, 255, 255, 0, 0]
    result = model.simulate(codes, params, work, phases=PHASES, name=f"step{ramp}")
    expected = ramp_crossing(0.45, ramp)
    assert crossing(result, 2, PHASES, +1) == pytest.approx(expected, abs=1e-3)
    assert crossing(result, 4, PHASES, -1) == pytest.approx(expected, abs=1e-3)
    # Nothing moves in the rows either side of a step
    for row in (1, 3, 5):
        values = [result[model.phase_column(phase)][row] for phase in PHASES]
        assert np.ptp(values) < 1e-9


def test_rising_code_raises_the_output(work):
    result = model.simulate([0, 0, 255, 255], model.ideal_params(), work, phases=PHASES, name="rise")
    values = np.array([result[model.phase_column(phase)][2] for phase in PHASES])
    assert values[0] == pytest.approx(-0.102, abs=1e-9)
    assert values[-1] == pytest.approx(0.102, abs=1e-9)
    assert np.all(np.diff(values) >= -1e-12)


def test_groups_follow_their_own_delays(work):
    params = model.ideal_params(**model.timing(0.3, 0.0, 0.8, 0.0))
    result = model.simulate([0, 7, 0, 248, 0], params, work, phases=PHASES, name="groups")
    assert crossing(result, 1, PHASES, +1) == pytest.approx(0.3 + TAU_NS * math.log(2), abs=1e-3)
    assert crossing(result, 2, PHASES, -1) == pytest.approx(0.3 + TAU_NS * math.log(2), abs=1e-3)
    assert crossing(result, 3, PHASES, +1) == pytest.approx(0.8 + TAU_NS * math.log(2), abs=1e-3)
    assert result["v_4.9"][1] == pytest.approx(level(7), abs=1e-9)
    assert result["v_4.9"][3] == pytest.approx(level(248), abs=1e-9)


@pytest.mark.parametrize("ramp", [0.0, 0.3])
def test_period_average_of_a_step(work, ramp):
    delay = 0.45
    params = model.ideal_params(**model.timing(delay, ramp, delay, ramp))
    result = model.simulate([0, 255, 0], params, work, name=f"average{ramp}")
    # A symmetric ramp has the area of a step at its centre, and the load
    # lags that step by tau in area once settled.
    settle = PERIOD_NS - delay
    expected = -HALF_SCALE_V + 2 * HALF_SCALE_V * (settle - TAU_NS * (1 - math.exp(-settle / TAU_NS))) / PERIOD_NS
    assert result["v_avg"][1] == pytest.approx(expected, abs=1e-9)
    assert result["v_avg"][2] == pytest.approx(-expected, abs=1e-9)


def test_node_voltages_sit_below_avdd(work):
    # The differential output is independent of AVDD, so a shift must not move it
    first = model.simulate([0, 100, 255], model.ideal_params(avdd_v=1.08), work, name="avdd_low")
    second = model.simulate([0, 100, 255], model.ideal_params(avdd_v=1.32), work, name="avdd_high")
    assert np.allclose(first["v_4.9"], second["v_4.9"], rtol=0, atol=1e-12)


# ----------------------------------------------------------------------------
# Records and files
# ----------------------------------------------------------------------------

def test_sfdr_codes():
    codes = model.sfdr_codes()
    assert len(codes) == 20000
    assert min(codes) == 0 and max(codes) == 255
    assert codes[0] == 128
    spectrum = np.abs(np.fft.rfft(np.array(codes) - 127.5))
    assert spectrum[1:].argmax() + 1 == 981


def test_code_file_follows_the_schedule(tmp_path):
    rows = model.write_codes(tmp_path / "codes", [5, 200])
    lines = (tmp_path / "codes").read_text().splitlines()
    assert rows == len(lines) == len(stimulus.schedule([5, 200]))
    assert lines[0] == "0 0 0"
    assert lines[stimulus.first_code_edge()] == "1 0 5"
    assert lines[-1] == "1 0 200"


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["i_m17", "i_l1", "c_load_f", "msb_ramp_ns", "lsb_off_delay_ns", "msb_source_follow_f"])
def test_missing_parameter_fails(work, name):
    params = model.ideal_params()
    del params[name]
    with pytest.raises(model.ModelError, match=name):
        model.simulate([0, 255], params, work, name="missing")


@pytest.mark.parametrize("line", ["i_m3 3.2e-5x", "i_m3", "i_m3 nan", "i_m40 3.2e-5", "i_m3 -1e-6", "lsb_off_delay_ns 0.01"])
def test_bad_parameter_fails(work, tmp_path, line):
    params = model.ideal_params()
    del params["i_m3"]
    model.write_params(tmp_path / "params", params)
    with open(tmp_path / "params", "a") as stream:
        stream.write(line + "\n")
        if "i_m3 " not in line + " ":
            stream.write("i_m3 3.2e-5\n")
    model.write_codes(tmp_path / "codes", [0, 255])
    with pytest.raises(model.ModelError):
        model.run(tmp_path / "params", tmp_path / "codes", tmp_path / "out", work=work)


def test_common_source_charge_needs_a_ramp(work):
    params = model.ideal_params(msb_source_follow_f=20e-15, **model.timing(0.45, 0.0, 0.45, 0.0))
    with pytest.raises(model.ModelError):
        model.simulate([0, 255], params, work, name="follow_no_ramp")


def test_bad_code_file_fails(work, tmp_path):
    model.write_params(tmp_path / "params", model.ideal_params())
    (tmp_path / "codes").write_text("0 0 0\n1 0 256\n")
    with pytest.raises(model.ModelError):
        model.run(tmp_path / "params", tmp_path / "codes", tmp_path / "out", work=work)


def test_missing_plusarg_fails(work):
    result = subprocess.run(["vvp", "-n", str(model.build(work))], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("garble", ["missing", "empty", "header", "short line", "text", "nan", "numbering"])
def test_garbled_output_fails(tmp_path, garble):
    lines = ["row latch_ns v_4.9 v_avg", "0 7.025 -0.102 -0.102", "1 12.025 -0.102 -0.102"]
    if garble == "empty":
        lines = []
    elif garble == "header":
        lines[0] = "row v_4.9 v_avg"
    elif garble == "short line":
        lines[2] = "1 12.025 -0.102"
    elif garble == "text":
        lines[1] = "0 7.025 -0.102 abc"
    elif garble == "nan":
        lines[1] = "0 7.025 nan -0.102"
    elif garble == "numbering":
        lines[2] = "5 12.025 -0.102 -0.102"
    path = tmp_path / "out"
    if garble != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_output(path)


def test_record_command(tmp_path):
    lines = ["row latch_ns v_4.9 v_avg"]
    lines += [f"{row} {stimulus.edge_ns(row + 1):.6f} {row * 1e-3:.12e} 0.0" for row in range(10)]
    (tmp_path / "out").write_text("\n".join(lines) + "\n")
    script = model.ROOT / "model" / "model.py"
    result = subprocess.run([sys.executable, str(script), "record", str(tmp_path / "out"), "v_4.9"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [float(value) for value in result.stdout.split()] == pytest.approx([0.005, 0.006, 0.007])
    result = subprocess.run([sys.executable, str(script), "record", str(tmp_path / "out"), "v_0.5"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


# ----------------------------------------------------------------------------
# Data-weighted averaging
# ----------------------------------------------------------------------------

def msb_level(params, on_cells, low=0):
    lsb, msb = cell_currents(params)
    on = lsb[:low].sum() + sum(msb[k - 1] for k in on_cells)
    return 100 * (2 * on - lsb.sum() - msb.sum())


def test_dwa_lines_from_reset(work):
    # Each MSB cell carries its own current, so a level names the cells that are on
    params = model.ideal_params(**{f"i_m{k}": 32e-6 * (1 + 0.01 * k) for k in range(1, 32)})
    counts = [5, 10, 20, 31, 0, 7]
    result = model.simulate([8 * n for n in counts], params, work, name="dwa_lines", dwa_en=1)
    expected = [range(1, 6), range(6, 16), [*range(16, 32), *range(1, 5)], range(1, 32), [], range(5, 12)]
    for index, cells in enumerate(expected):
        assert result["v_4.9"][index] == pytest.approx(msb_level(params, cells), abs=1e-9), f"count {counts[index]}"


def held_mean(work, count, strong, dwa_en=1, name="dwa_held"):
    """Mean settled level over 31 cycles of a held code, with MSB cell strong at twice its current."""
    params = model.ideal_params(**{f"i_m{strong}": 16 * model.UNIT_A})
    code = 8 * count + 2
    result = model.simulate([code] * model.MSB_CELLS, params, work, name=name, dwa_en=dwa_en)
    lsb, msb = cell_currents(params)
    # The extra 8 units spread over all 31 cells, each on for count cycles of 31
    spread = dict(params, **{f"i_m{k}": 8 * model.UNIT_A * (1 + 1 / model.MSB_CELLS) for k in range(1, 32)})
    expected = msb_level(spread, range(1, count + 1), low=2)
    return float(np.mean(result["v_4.9"])), expected


@pytest.mark.parametrize("count, strong", [(1, 31), (15, 1), (16, 7), (30, 20)])
def test_dwa_spreads_a_strong_cell(work, count, strong):
    mean, expected = held_mean(work, count, strong)
    assert mean == pytest.approx(expected, abs=1e-9)
    # Without rotation the strong cell is either always on or always off
    plain, _ = held_mean(work, count, strong, dwa_en=0, name="plain_held")
    assert abs(plain - expected) > 1e-4


def test_dwa_pointer_wrapping_at_32_is_caught(wrap_at_32):
    mean, expected = held_mean(wrap_at_32, 16, 1)
    assert abs(mean - expected) > 1e-3


# ----------------------------------------------------------------------------
# Common-source charge
# ----------------------------------------------------------------------------

FOLLOW_F = 20e-15


def follow_difference(work, codes, name, dwa_en=0):
    """Settled and period-averaged levels with the common-source charge less those without it."""
    plain = model.simulate(codes, model.ideal_params(), work, name=f"{name}_bare", dwa_en=dwa_en)
    charged = model.simulate(codes, model.ideal_params(msb_source_follow_f=FOLLOW_F), work, name=name,
                             dwa_en=dwa_en)
    return charged["v_4.9"] - plain["v_4.9"], charged["v_avg"] - plain["v_avg"]


def test_common_source_charge_of_the_half_steps(work):
    # Code 120 turns on MSB cells 1 to 15 and code 240 cells 1 to 30. With
    # ideal cells IOUTP and IOUTN sit at 1.2 and 1.098 V with none on, 1.152
    # and 1.146 V with 15 on and 1.104 and 1.194 V with 30 on. At 0 to 120
    # the 15 cells moving over take 15 * (1.152 - 1.098) V and the 16 left
    # in IOUTN 16 * (1.146 - 1.098) V, so q_p - q_n is 0.042 V times the
    # charge a volt. At 120 to 240 cells 1 to 15 take 15 * -0.048, cells 16
    # to 30 15 * -0.042 and cell 31 +0.048 from IOUTN, -1.398 V in all; at
    # 240 to 120 it is 0.72 - 0.582 and at 120 to 0 it is 0 + 1.578.
    codes = [120, 240, 240, 120, 0]
    settled, average = follow_difference(work, codes, "follow_halves")
    charge = np.array([0.042, -1.398, 0.0, 0.138, 1.578]) * FOLLOW_F
    assert average == pytest.approx(100 * charge / (PERIOD_NS * 1e-9), abs=1e-9)
    assert np.abs(settled).max() < 1e-12


def test_common_source_charge_at_a_held_dwa_code(work):
    # Code 132 in DWA mode moves 15 MSB cells on and 15 off each cycle, with
    # one on throughout. IOUTP sits at 1.2 - 100 * 528 uA, 3.6 mV below
    # IOUTN, so each cell moving on takes -3.6 mV and each moving off +3.6 mV.
    settled, average = follow_difference(work, [132] * 4, "follow_dwa", dwa_en=1)
    assert average[1:] == pytest.approx([100 * -0.108 * FOLLOW_F / (PERIOD_NS * 1e-9)] * 3, abs=1e-9)
    assert np.abs(settled).max() < 1e-12
    # In plain mode a held code moves nothing
    _, average = follow_difference(work, [132] * 4, "follow_plain")
    assert np.abs(average[1:]).max() < 1e-12
