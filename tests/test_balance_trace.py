"""Balance trace measurement tests"""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import adapt_measure  # noqa: E402
import balance_trace  # noqa: E402
from runner import BenchError  # noqa: E402

DETECTOR = {"coefficient_a_per_v2": 100e-6}
PLATE_F = 180e-15
INTEGRATED_S = 30 * adapt_measure.WORD


def report(message):
    print(f"test_balance_trace: {message}", flush=True)


class Filters:
    """Flat low-pass and band gains, as the model's measured responses are called."""

    def __init__(self, lp_gain, band_gain):
        self.filter_lp = [None, lambda freq: numpy.full(numpy.shape(freq), lp_gain, dtype=complex)]
        self.filter_band = [None, lambda freq: numpy.full(numpy.shape(freq), band_gain, dtype=complex)]


def sine_record(amplitude=0.1, decisions=2):
    time = numpy.arange(0.0, adapt_measure.word_start(decisions, 1), 10e-12)
    return time, amplitude * numpy.sin(2 * numpy.pi * 100e6 * time)


def test_prediction_known_answer():
    time, wave = sine_record()
    powers, plates = balance_trace.predicted_from_drive(Filters(2.0, 1.0), 1, time, wave, 1, DETECTOR, PLATE_F)
    expected = DETECTOR["coefficient_a_per_v2"] * (0.02 - 0.005) * INTEGRATED_S / PLATE_F
    report(f"powers {powers}, plates {plates * 1e3:.2f} mV against {expected * 1e3:.2f} mV")
    assert powers["lp"] == pytest.approx(0.02, rel=0.02)
    assert powers["band"] == pytest.approx(0.005, rel=0.02)
    assert plates == pytest.approx(expected, rel=0.02)


def test_prediction_sign_follows_the_larger_path():
    time, wave = sine_record()
    _, plates = balance_trace.predicted_from_drive(Filters(1.0, 2.0), 1, time, wave, 1, DETECTOR, PLATE_F)
    report(f"band path larger: {plates * 1e3:+.2f} mV")
    assert plates < 0


def test_prediction_short_record_fails():
    time, wave = sine_record(decisions=1)
    with pytest.raises(BenchError):
        balance_trace.predicted_from_drive(Filters(2.0, 1.0), 1, time, wave, 1, DETECTOR, PLATE_F)
    with pytest.raises(BenchError):
        balance_trace.predicted_from_drive(Filters(2.0, 1.0), 1, [], [], 0, DETECTOR, PLATE_F)


def test_word_means_known_answer():
    time = numpy.arange(0.0, adapt_measure.word_start(1, 1), 0.05e-9)
    word = numpy.floor((time - adapt_measure.SETTLE - adapt_measure.CLOCK_TO_OUTPUT) / adapt_measure.WORD) + 1
    means = balance_trace.word_means(time, word, 0)
    report(f"word means {means[:3]} ... {means[-2:]}")
    assert numpy.allclose(means, numpy.arange(1, 33), atol=0.01)


def traced(lp_current_a, band_current_a, lp_amplitude, band_amplitude):
    """Vectors of one decision whose plates take given currents in both swap states."""
    time = numpy.arange(0.0, adapt_measure.word_start(1, 1), 0.05e-9)
    swap = numpy.array(adapt_measure.swap_levels(1), dtype=bool)
    index = numpy.clip(((time - adapt_measure.SETTLE - adapt_measure.CLOCK_TO_OUTPUT) // adapt_measure.WORD)
                       .astype(int), 0, 31)
    crossed = swap[index]
    carrier = numpy.sin(2 * numpy.pi * 200e6 * time)
    rate = (lp_current_a - band_current_a) / PLATE_F
    released = adapt_measure.word_start(0, 2)
    return {"time": time, "vdiff": rate * numpy.clip(time - released, 0, None),
            "decision": numpy.full_like(time, 1.8 if rate > 0 else 0.0),
            "lp": lp_amplitude * carrier, "band": band_amplitude * carrier,
            "d1": carrier, "d2": carrier,
            "i1": numpy.where(crossed, band_current_a, lp_current_a),
            "i2": numpy.where(crossed, lp_current_a, band_current_a),
            "cm_lp": numpy.zeros_like(time), "cm_band": numpy.zeros_like(time)}


def test_report_known_answer():
    vectors = traced(-4.99e-6, -5.0e-6, 0.1, 0.05)
    figures = balance_trace.report(vectors, 1, 1.8, DETECTOR, PLATE_F, None)[0]
    from_currents = 10e-9 * INTEGRATED_S / PLATE_F
    predicted = DETECTOR["coefficient_a_per_v2"] * (0.005 - 0.00125) * INTEGRATED_S / PLATE_F
    report(f"{figures}")
    assert figures["from_currents"] == pytest.approx(from_currents, rel=0.02)
    assert figures["predicted"] == pytest.approx(predicted, rel=0.02)
    assert figures["plates"] == pytest.approx(from_currents, rel=0.02)


def test_report_swapped_currents():
    figures = balance_trace.report(traced(-5.0e-6, -4.99e-6, 0.05, 0.1), 1, 1.8, DETECTOR, PLATE_F, None)[0]
    report(f"{figures}")
    assert figures["from_currents"] < 0 and figures["predicted"] < 0 and figures["plates"] < 0


def detector_inputs(lp_loss, band_loss, hold=None):
    """Vectors whose detector inputs carry each path scaled by its own loss, as det_swap moves them."""
    vectors = traced(-5.0e-6, -5.0e-6, 0.1, 0.05)
    time = vectors["time"]
    levels = adapt_measure.swap_levels(1) if hold is None else [hold] * 32
    index = numpy.clip(((time - adapt_measure.SETTLE - adapt_measure.CLOCK_TO_OUTPUT) // adapt_measure.WORD)
                       .astype(int), 0, 31)
    crossed = numpy.array(levels, dtype=bool)[index]
    lp = vectors["lp"] * numpy.sqrt(lp_loss)
    band = vectors["band"] * numpy.sqrt(band_loss)
    vectors["d1"] = numpy.where(crossed, band, lp)
    vectors["d2"] = numpy.where(crossed, lp, band)
    return vectors, levels


@pytest.mark.parametrize("hold", [None, 0, 1])
def test_swap_profile_known_answer(hold):
    vectors, levels = detector_inputs(0.94, 0.91, hold)
    ratios, profile, _ = balance_trace.swap_profile(vectors["time"], vectors, levels, 0)
    report(f"det_swap {'running' if hold is None else hold}: {ratios}")
    # a sample on a word edge may fall to either word
    assert ratios["lp"] == pytest.approx(0.94, abs=5e-3)
    assert ratios["band"] == pytest.approx(0.91, abs=5e-3)
    assert numpy.allclose(profile["lp"], 0.94, atol=0.02)


def test_swap_profile_wrong_state_reads_wrong():
    vectors, levels = detector_inputs(0.94, 0.5)
    ratios, _, _ = balance_trace.swap_profile(vectors["time"], vectors, [1 - level for level in levels], 0)
    report(f"states read inverted: {ratios}")
    assert ratios["lp"] < 0.5 and ratios["band"] > 1.5


def test_missing_vector_fails(tmp_path):
    with pytest.raises(BenchError):
        adapt_measure.read(ROOT / "tests" / "cases" / "wrdata_garbled.txt", ("time", "post_diff"))
