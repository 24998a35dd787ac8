# ----------------------------------------------------------------------------
# test_crossings.py    crossing-corner table on known logs
# ----------------------------------------------------------------------------
import pytest

import crossings


def write_run(root, bench, corner, text):
    folder = root / f"crossings.sim.{bench}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_figure_lines_are_read():
    text = "Doing analysis\nsink_margin_mv = 5.4390e+01\nskew_ps = -3\nnoise line = abc\n"
    assert crossings.read_figures(text) == {"sink_margin_mv": 54.39, "skew_ps": -3.0}


def test_limits_in_both_directions():
    assert crossings.verdict(1.0, ">=", 0) == ""
    assert crossings.verdict(-1.0, ">=", 0) == " (miss)"
    assert crossings.verdict(21.0, "<=", 20) == " (miss)"
    assert crossings.verdict(19.0, "<=", 20) == ""
    assert crossings.verdict(1.07, "range", (0.9792, 1.0608)) == " (miss)"
    assert crossings.verdict(0.97, "range", (0.9792, 1.0608)) == " (miss)"


def test_miss_and_missing_figure_are_counted(tmp_path):
    write_run(tmp_path, "headroom", "fs_cold", "sink_margin_mv = 10\ncascode_margin_mv = -2\n")
    lines, _, misses = crossings.bench_table("headroom", tmp_path / "crossings.sim.headroom")
    assert misses == 2
    assert "-2 (miss)" in lines[-1]
    assert "no value (miss)" in lines[-1]


def test_missing_bench_fails(tmp_path):
    with pytest.raises(crossings.BadRun):
        crossings.bench_table("slice", tmp_path / "crossings.sim.slice")
    assert crossings.main(["crossings.py", str(tmp_path), "test"]) == 2


def test_table_names_the_netlists(tmp_path):
    for bench in crossings.FIGURES:
        write_run(tmp_path, bench, "fs_cold", "skew_ps = 1\n")
        (tmp_path / f"crossings.{bench}.log").write_text(
            "Not a sign-off. Schematic of bias, latch; runs in build/signoff/x\n")
    assert crossings.main(["crossings.py", str(tmp_path), "test"]) == 0


def test_log_without_netlists_fails(tmp_path):
    log = tmp_path / "crossings.slice.log"
    log.write_text("slice fs_cold: skew_ps=1\n")
    with pytest.raises(crossings.BadRun):
        crossings.netlists(log)

