# ----------------------------------------------------------------------------
# conftest.py    puts the script folders on the test import path
# ----------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / folder) for folder in ("scripts", "model", "layout")]


import pytest


@pytest.fixture
def wrap_at_32(tmp_path, monkeypatch):
    """Builds the model into a folder with the DWA pointer planted to wrap at 32, and returns the folder."""
    import model
    decoder = model.ROOT / "rtl" / "decoder.sv"
    text = decoder.read_text()
    assert "6'd31" in text, "the pointer wrap of rtl/decoder.sv is not where this fixture plants its fault"
    planted = tmp_path / "decoder.sv"
    planted.write_text(text.replace("6'd31", "6'd32"))
    monkeypatch.setattr(model, "SOURCES", [*model.SOURCES[:2], planted])
    folder = tmp_path / "model"
    model.build(folder)
    return folder
