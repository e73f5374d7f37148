"""Lets `pytest tests` find the vescel package without PYTHONPATH=python."""

import sys
from pathlib import Path

PYDIR = str(Path(__file__).resolve().parents[1] / "python")
if PYDIR not in sys.path:
    sys.path.insert(0, PYDIR)
