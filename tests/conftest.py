# ----------------------------------------------------------------------------
# conftest.py    puts the script folders on the test import path
# ----------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / folder) for folder in ("scripts", "model", "layout")]
