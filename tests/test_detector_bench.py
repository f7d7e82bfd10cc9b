"""Detector fit bench tests"""

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import detector  # noqa: E402
from model.adapt import square_law  # noqa: E402
from model.blocks import MeasurementError  # noqa: E402

VIN = numpy.linspace(-0.15, 0.15, 61)
OFFSET, LINEAR, COEFFICIENT = -5e-6, 2e-7, 100e-6


def sweep(bumps=()):
    """A square-law sweep with the quadratic part of some points scaled by given dB."""
    quadratic = COEFFICIENT * VIN ** 2
    for index, decibels in bumps:
        quadratic[index] *= 10 ** (decibels / 10)
    return OFFSET + LINEAR * VIN + quadratic


def test_pure_square_law_fits_exactly(tmp_path):
    print("fitting a pure square law")
    result = detector.fit(VIN, sweep(), tmp_path)
    assert result["error_db"] < 1e-6
    assert result["coefficient_a_per_v2"] == pytest.approx(COEFFICIENT, rel=1e-6)
    assert result["offset_a"] == pytest.approx(OFFSET, rel=1e-6)


def deviations_db(current):
    """Deviation of each point in the upper 90 % of the range from a quadratic fit, in dB."""
    quadratic, linear, offset = numpy.polyfit(VIN, current, 2)
    upper = numpy.abs(VIN) > 0.1 * numpy.abs(VIN).max()
    measured = current[upper] - offset - linear * VIN[upper]
    return 10 * numpy.log10(measured / (quadratic * VIN[upper] ** 2))


def test_a_bent_point_reads_its_own_deviation(tmp_path):
    print("fitting a sweep with one point 1 dB high")
    current = sweep([(50, 1.0)])
    expected = numpy.abs(deviations_db(current)).max()
    result = detector.fit(VIN, current, tmp_path)
    print(f"largest deviation {result['error_db']:.4f} dB against {expected:.4f} dB")
    assert 0.9 < expected < 1.5
    assert result["error_db"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("bumps", [[(8, 0.8), (52, -0.3)], [(8, -0.3), (52, 0.8)]])
def test_the_larger_deviation_is_read_in_either_order(tmp_path, bumps):
    print(f"fitting a sweep bent by {bumps}")
    current = sweep(bumps)
    found = deviations_db(current)
    assert found.max() > 0.5 and found.min() < -0.1
    result = detector.fit(VIN, current, tmp_path)
    assert result["error_db"] == pytest.approx(numpy.abs(found).max(), rel=1e-4)


def test_fit_is_the_models(tmp_path):
    print("comparing the bench's fit with the model's on the same sweep")
    current = sweep([(10, 0.2), (40, -0.1)])
    assert detector.fit(VIN, current, tmp_path)["error_db"] == pytest.approx(
        square_law(VIN, current)["error_db"], rel=1e-6)


def test_a_falling_sweep_fails(tmp_path):
    print("fitting a detector that falls with its input")
    with pytest.raises(ValueError):
        detector.fit(VIN, OFFSET - COEFFICIENT * VIN ** 2, tmp_path)


def test_a_non_finite_point_fails(tmp_path):
    print("fitting a sweep with a non-finite current")
    current = sweep()
    current[7] = math.nan
    with pytest.raises(MeasurementError):
        detector.fit(VIN, current, tmp_path)


def test_the_bench_fails_outside_signoff(tmp_path):
    print("running the bench without the signoff environment")
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "detector.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failed" in result.stderr
    assert "detector_fit_error_db" not in result.stdout
