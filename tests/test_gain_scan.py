"""Tests of the low-pass gain scan's response scaling and its inputs."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gain_scan  # noqa: E402


def report(message):
    print(f"test_gain_scan: {message}", flush=True)


def write(path, text):
    path.write_text(text)
    return path


def test_scale_multiplies_both_parts(tmp_path):
    path = write(tmp_path / "filter_lp_gain1.csv",
                 "freq_hz,re,im\n1.0e6,-0.5,0.25\n2.0e8,0.3,-0.4\n")
    gain_scan.scale_response(path, 1.01)
    rows = [[float(field) for field in line.split(",")] for line in path.read_text().splitlines()[1:]]
    report(f"scaled rows: {rows}")
    assert rows[0] == pytest.approx([1.0e6, -0.505, 0.2525], rel=1e-9)
    assert rows[1] == pytest.approx([2.0e8, 0.303, -0.404], rel=1e-9)


def test_scale_below_one_lowers_the_magnitude(tmp_path):
    path = write(tmp_path / "lp.csv", "freq_hz,re,im\n5.0e7,1.2,0.0\n")
    gain_scan.scale_response(path, 0.991)
    real = float(path.read_text().splitlines()[1].split(",")[1])
    report(f"1.2 scaled by 0.991: {real}")
    assert real == pytest.approx(1.1892, rel=1e-9)


@pytest.mark.parametrize("text", ["", "freq,re,im\n1e6,1,0\n", "freq_hz,re,im\n1e6,1\n",
                                  "freq_hz,re,im\n", "freq_hz,re,im\n1e6,one,0\n"])
def test_garbled_response_fails(tmp_path, text):
    path = write(tmp_path / "lp.csv", text)
    with pytest.raises(ValueError):
        gain_scan.scale_response(path, 1.01)
    report(f"refused {text!r}")


def test_missing_measurement_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "gain_scan.py"), str(tmp_path), "tt",
                             "--gain", "1", "--scales", "1.01", "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, check=False)
    report(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "missing" in result.stderr
