# ----------------------------------------------------------------------------
# test_draw_order.py    mismatch draws follow netlist order
# ----------------------------------------------------------------------------
"""The same seed must give the same array only where the same devices come first."""

import os
import pathlib
import shutil
import subprocess

import pytest

import inl

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
SEED = 4711


def run(tmp_path, case):
    """Cell currents of one case at the typical mismatch corner and a fixed seed."""
    if shutil.which("ngspice") is None or not MODELS.is_dir():
        pytest.fail("ngspice or the kit's models are missing, so the draw order can't be shown")
    folder = tmp_path / case
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {MODELS}/osdi/psp103.osdi\nosdi {MODELS}/osdi/r3_cmc.osdi\n")
    blocks = "".join(f".include {ROOT}/spice/{name}.spice\n" for name in ("bias", "unit_array", "switch_row"))
    body = (CASES / f"{case}.sp").read_text().replace("../../benches/", f"{ROOT}/benches/")
    title, rest = body.split("\n", 1)
    # Tight tolerances, so that the operating point does not move by the
    # solver's own 3e-5 when an idle node is added after the design.
    deck = (f"{title}\n.lib {MODELS}/models/cornerMOSlv.lib mos_tt_mismatch\n"
            f".lib {MODELS}/models/cornerCAP.lib cap_typ_mismatch\n"
            f".option seed={SEED} reltol=1e-9 abstol=1e-18 vntol=1e-12\n{blocks}{rest}")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    lsb, msb = inl.read_currents(done.stdout)
    return list(lsb) + list(msb)


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    folder = tmp_path_factory.mktemp("draws")
    return {case: run(folder, case) for case in ("draw_order_plain", "draw_order_ahead", "draw_order_after")}


def test_same_order_same_draws(tmp_path, currents):
    again = run(tmp_path, "draw_order_plain")
    assert again == currents["draw_order_plain"]


def test_device_after_the_array_leaves_draws(currents):
    assert currents["draw_order_after"] == pytest.approx(currents["draw_order_plain"], rel=1e-9, abs=1e-15)


def test_device_ahead_of_the_array_moves_draws(currents):
    plain, ahead = currents["draw_order_plain"], currents["draw_order_ahead"]
    moved = [abs(a / b - 1) for a, b in zip(ahead, plain)]
    # A shifted draw moves each cell by about its own sigma, far above solver noise.
    assert sum(change > 1e-3 for change in moved) >= 19
