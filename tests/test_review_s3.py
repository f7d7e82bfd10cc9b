"""One-decision bench tests"""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adapt_measure  # noqa: E402
import review_s3  # noqa: E402
from runner import BenchError  # noqa: E402

VDD = 1.8


def report(message):
    print(f"test_review_s3: {message}", flush=True)


def decision_run(rates, ups, step=0.05e-9):
    """Plates, decision and cascode margins of a run whose decisions integrate at given rates."""
    count = len(review_s3.DECISIONS)
    time = numpy.arange(0, adapt_measure.word_start(count, 1), step)
    vdiff = numpy.zeros_like(time)
    decision = numpy.zeros_like(time)
    for index, (rate, up) in enumerate(zip(rates, ups)):
        begin = adapt_measure.word_start(index, 2) + adapt_measure.CLOCK_TO_OUTPUT
        end = adapt_measure.word_start(index + 1, 1)
        inside = (time >= begin) & (time < end)
        vdiff[inside] = rate * (time[inside] - begin)
        strobed = adapt_measure.word_start(index, adapt_measure.WORDS) + 1e-9
        decision[(time >= strobed) & (time < end)] = VDD if up else 0.0
    vectors = {"time": time, "vdiff": vdiff, "plate_lp": 0.75 - vdiff / 2, "plate_band": 0.75 + vdiff / 2,
               "decision": decision}
    for number, label in enumerate(review_s3.CASCODES):
        vectors[label] = numpy.full_like(time, 0.2 + 0.01 * number)
    return vectors


def test_judge_known_answer():
    rates = [0.0, 5e4, -5e4, 6e4, -4e4]
    vectors = decision_run(rates, [False, True, False, True, False])
    results = review_s3.judge(vectors, VDD)
    for rate, (name, *_) in zip(rates, review_s3.DECISIONS):
        length = results[name]["length_s"]
        assert results[name]["integrated_v"] == pytest.approx(rate * length, abs=1e-5)
    report(f"up decision integrates {results['up']['integrated_v'] * 1e3:.2f} mV")
    assert results["up"]["up"] and not results["down"]["up"]
    assert results["up"]["margin_v"] == pytest.approx(0.2)
    assert results["up"]["plate_high_v"] > results["up"]["plate_low_v"]


def test_mismatch_decisions_need_both_swap_states():
    rates = [0.0, 5e4, -5e4, 5e4, -5e4, -5e4, 5e4]
    right = [False, True, False, True, False, False, True]
    results = review_s3.judge(decision_run(rates, right), VDD)
    assert review_s3.mismatch_decisions_ok(results)
    for wrong in (4, 5, 6):
        flipped = list(right)
        flipped[wrong] = not flipped[wrong]
        results = review_s3.judge(decision_run(rates, flipped), VDD)
        report(f"decision {wrong} flipped: {review_s3.mismatch_decisions_ok(results)}")
        assert not review_s3.mismatch_decisions_ok(results)


def test_judge_reads_swapped_decisions():
    vectors = decision_run([0.0, 5e4, -5e4, 5e4, -5e4], [False, False, True, False, True])
    results = review_s3.judge(vectors, VDD)
    assert not results["up"]["up"] and results["down"]["up"]


def test_judge_short_run_fails():
    vectors = decision_run([0.0, 5e4, -5e4, 5e4, -5e4], [False, True, False, True, False])
    half = {name: values[: len(values) // 2] for name, values in vectors.items()}
    with pytest.raises(BenchError):
        review_s3.judge(half, VDD)


def test_expected_voltage_known_answer():
    vin = numpy.linspace(-0.15, 0.15, 121)
    iout = -5e-6 + 1e-4 * vin ** 2
    expected, current = review_s3.expected_voltage(vin, iout, 185e-15, 384e-9)
    assert current == pytest.approx(1e-4 * review_s3.INPUT_V ** 2, rel=0.01)
    assert expected == pytest.approx(current * 384e-9 / 185e-15)
