"""Trim mismatch tool tests"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import trim_mismatch  # noqa: E402


def test_worst_known_answer():
    print("worst of 1.0, -2.5 and 0.5 %")
    assert trim_mismatch.worst_error([1.0, -2.5, 0.5]) == pytest.approx(2.5)


def test_worst_in_both_orders():
    assert trim_mismatch.worst_error([3.0, -1.5]) == pytest.approx(3.0)
    assert trim_mismatch.worst_error([-1.5, 3.0]) == pytest.approx(3.0)


def test_worst_keeps_a_negative_error():
    assert trim_mismatch.worst_error([0.2, -4.0]) == pytest.approx(4.0)


def test_worst_without_errors_fails():
    with pytest.raises(ValueError):
        trim_mismatch.worst_error([])


def test_worst_with_a_garbled_error_fails():
    with pytest.raises(ValueError):
        trim_mismatch.worst_error([1.0, math.nan])
    with pytest.raises(ValueError):
        trim_mismatch.worst_error([math.inf])
    with pytest.raises(ValueError):
        trim_mismatch.worst_error(["high"])
