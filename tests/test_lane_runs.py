"""Side-by-side runs and the half-rate switch of the lane bench"""

import importlib
import pathlib
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from runner import BenchError  # noqa: E402


def test_results_come_back_in_the_order_given():
    print("running three jobs that finish in reverse order")

    def job(value, delay):
        def run():
            time.sleep(delay)
            return value
        return run

    assert lane.side_by_side(job("a", 0.2), job("b", 0.1), job("c", 0.0)) == ["a", "b", "c"]


def test_a_failed_run_fails_the_whole():
    print("a failing job among good ones must raise")

    def good():
        return 1

    def bad():
        raise BenchError("ngspice failed")

    with pytest.raises(BenchError):
        lane.side_by_side(good, bad, good)
    with pytest.raises(BenchError):
        lane.side_by_side(bad, good)


def test_half_rate_halves_the_clock_and_sets_half():
    print("switching the bench to 625 Mb/s")
    module = importlib.reload(lane)
    assert module.code_levels(100, 8, 1)["half"] == 0
    assert module.UI == pytest.approx(800e-12)
    module.use_half_rate()
    assert module.BIT_RATE == pytest.approx(625e6)
    assert module.UI == pytest.approx(1.6e-9)
    assert module.code_levels(100, 8, 1)["half"] == 1
    assert module.trim_levels(100, 8, 1, 3)["half"] == 1
    importlib.reload(lane)
