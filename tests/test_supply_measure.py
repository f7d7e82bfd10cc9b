"""Supply ripple measurement tests"""

import math
import pathlib
import shutil
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import supply_measure  # noqa: E402

FREQUENCY = numpy.logspace(math.log10(8e6), math.log10(1.4e9), 200)


def peaked(centre, height):
    return 0.5 + (height - 0.5) * numpy.exp(-numpy.log(FREQUENCY / centre) ** 2 / 0.02)


def transient(frequency, gain, amplitude=0.01, stop=60e-9, step=5e-12, phase=0.7):
    time = numpy.arange(0, stop + step / 2, step)
    ripple_in = 1.8 + amplitude * numpy.sin(2 * math.pi * frequency * time)
    ripple_out = 0.1 + gain * amplitude * numpy.sin(2 * math.pi * frequency * time + phase)
    return {"time": time, "ripple_in": ripple_in, "ripple_out": ripple_out}


def write(path, vectors):
    names = list(vectors)
    rows = numpy.column_stack([vectors[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_worst_gain_finds_the_peak():
    print("finding a 3 V/V peak at 600 MHz")
    gain, frequency = supply_measure.worst_gain(FREQUENCY, peaked(600e6, 3.0))
    assert gain == pytest.approx(3.0, rel=1e-2)
    assert frequency == pytest.approx(600e6, rel=0.03)


@pytest.mark.parametrize("order", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_gain_takes_the_larger_of_two_peaks(order):
    print("two peaks of unequal height, in both orders", order)
    gain = numpy.maximum(peaked(100e6, order[0]), peaked(900e6, order[1]))
    worst, frequency = supply_measure.worst_gain(FREQUENCY, gain)
    assert worst == pytest.approx(3.0, rel=1e-2)
    assert frequency == pytest.approx(100e6 if order[0] > order[1] else 900e6, rel=0.03)


def test_worst_gain_ignores_the_sweep_outside_the_band():
    print("9 V/V above 1.3 GHz lies outside the band")
    gain = peaked(300e6, 2.0)
    gain[FREQUENCY > 1.3e9] = 9.0
    worst, frequency = supply_measure.worst_gain(FREQUENCY, gain)
    assert worst == pytest.approx(2.0, rel=1e-2)
    assert frequency == pytest.approx(300e6, rel=0.03)


def test_worst_gain_rejects_a_short_sweep():
    print("a sweep that stops at 1 GHz")
    inside = FREQUENCY <= 1e9
    with pytest.raises(ValueError, match="does not cover"):
        supply_measure.worst_gain(FREQUENCY[inside], peaked(600e6, 3.0)[inside])


def test_worst_gain_rejects_non_finite_values():
    gain = peaked(600e6, 3.0)
    gain[10] = numpy.nan
    with pytest.raises(ValueError, match="non-finite"):
        supply_measure.worst_gain(FREQUENCY, gain)


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_tone_gain_reads_amplitude_and_not_phase(gain):
    print("tone at 623 MHz with gain", gain)
    vectors = transient(623e6, gain)
    assert supply_measure.tone_gain(vectors, 623e6) == pytest.approx(gain, rel=1e-3)


def test_tone_gain_rejects_the_wrong_frequency():
    print("board tone at 500 MHz read as 623 MHz")
    vectors = transient(500e6, 2.0)
    with pytest.raises(ValueError, match="not a tone"):
        supply_measure.tone_gain(vectors, 623e6)


def test_tone_gain_rejects_a_run_too_short_to_settle():
    vectors = transient(100e6, 1.0, stop=35e-9)
    with pytest.raises(ValueError, match="whole period"):
        supply_measure.tone_gain(vectors, 100e6)


def test_tone_gain_needs_both_vectors():
    vectors = transient(623e6, 1.0)
    del vectors["ripple_out"]
    with pytest.raises(ValueError, match="ripple_out"):
        supply_measure.tone_gain(vectors, 623e6)


def test_error_is_relative_to_the_reference():
    assert supply_measure.error_pct(2.0, 1.9) == pytest.approx(5.0)
    assert supply_measure.error_pct(1.9, 2.0) == pytest.approx(5.0 / 0.95)
    with pytest.raises(ValueError):
        supply_measure.error_pct(0.0, 1.0)


def run_folder(tmp_path, tran_gain=1.2):
    gain = peaked(400e6, 1.2)
    write(tmp_path / "supply_ac.txt", {"frequency": FREQUENCY, "ripple_gain": gain})
    worst = FREQUENCY[numpy.argmax(gain)]
    write(tmp_path / "supply_tran_20ps.txt", transient(worst, tran_gain, step=20e-12))
    write(tmp_path / "supply_tran_5ps.txt", transient(worst, 1.2))
    return tmp_path


def test_figures_of_a_whole_run(tmp_path):
    print("sweep and transients that agree at 400 MHz")
    values = supply_measure.figures(run_folder(tmp_path))
    assert values["ripple_gain_vv"] == pytest.approx(1.2, rel=1e-2)
    assert values["ripple_freq_mhz"] == pytest.approx(400, rel=0.03)
    assert values["tran_error_pct"] < 0.5
    assert values["tran_step_change_pct"] < 0.5


def test_figures_report_a_transient_that_disagrees(tmp_path):
    print("the 20 ps transient gives twice the sweep")
    values = supply_measure.figures(run_folder(tmp_path, tran_gain=2.4))
    assert values["tran_error_pct"] == pytest.approx(100, rel=1e-2)
    assert values["tran_step_change_pct"] == pytest.approx(100, rel=1e-2)


def test_figures_fail_without_a_transient(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "supply_tran_5ps.txt").unlink()
    with pytest.raises(ValueError, match="no such file"):
        supply_measure.figures(folder)


def test_figures_fail_on_a_garbled_sweep(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copy(CASES / "wrdata_garbled.txt", folder / "supply_ac.txt")
    with pytest.raises(ValueError):
        supply_measure.figures(folder)


def test_main_exits_non_zero_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply_measure.main() == 1
    assert "failed" in capsys.readouterr().err
