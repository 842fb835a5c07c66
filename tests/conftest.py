# ------------------------------------------------------------------------------
# conftest.py  puts the product package on the path
# ------------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
