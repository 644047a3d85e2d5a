# ------------------------------------------------------------------------
# test_codes.py
# Recorded trim code lookup
# ------------------------------------------------------------------------
import os

import pytest

from kalo import codes
from kalo.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "codes.csv")


def test_nearer_the_best_point_comes_first():
    assert codes.lookup("tt", 1.8, 27, "typ", path=CASES) == (14, 13)
    assert codes.lookup("ff", 1.98, 85, "low", path=CASES) == (2, 3)


def test_unknown_conditions_fail():
    with pytest.raises(MeasureError):
        codes.lookup("nokit", 1.8, 27, "typ", path=CASES)


def test_codes_that_are_not_adjacent_fail():
    with pytest.raises(MeasureError):
        codes.lookup("ss", 1.62, -20, "high", path=CASES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        codes.lookup("tt", 1.8, 27, "typ", path=str(tmp_path / "none.csv"))


def test_bits_most_significant_first():
    assert codes.bits(13) == [0, 1, 1, 0, 1]
    with pytest.raises(MeasureError):
        codes.bits(32)
