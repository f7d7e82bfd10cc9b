"""Front-end bandwidth bench measurement tests"""

import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

BENCH = ROOT / "benches" / "frontend.sp"
RUNS = ROOT / "build" / "tests" / "frontend_bench"
FEEDBACK = 1e3


def sweep_section(text):
    """The bench's operating point and transimpedance sweep, without the idle listings."""
    start = text.index(".control")
    end = text.index("* List the idle front end")
    return text[start:end] + ".endc\n"


def run_stand_in(pole_hz, name, rep_in_phase=0.0):
    # A 1 kOhm transimpedance with one pole, read against a replica output that
    # carries a fraction of the signal.
    capacitance = 1 / (2 * math.pi * FEEDBACK * pole_hz)
    deck = f"""front-end stand-in
vsupa vdda 0 1.8
vground vssa 0 0
iphoto vssa pd dc 0 ac 1
rfeedback pd vssa {FEEDBACK}
cinput pd vssa {capacitance}
etia tia_out vssa pd vssa 1
erep rep_out vssa pd vssa {rep_in_phase}
{sweep_section(BENCH.read_text())}.end
"""
    log = kit.run(deck, RUNS / name)
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    return figures, log


def test_known_pole_and_gain():
    print("running the sweep on a 1 kOhm stand-in with its pole at 500 MHz")
    figures, _ = run_stand_in(500e6, "pole_500")
    assert figures["zt_dbohm"] == pytest.approx(60.0, abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(500, rel=0.01)
    assert figures["peaking_db"] == pytest.approx(0, abs=0.01)


def test_lower_pole_reads_lower():
    print("running the sweep with the pole at 250 MHz")
    figures, _ = run_stand_in(250e6, "pole_250")
    assert figures["bw_mhz"] == pytest.approx(250, rel=0.01)


def test_output_is_taken_against_rep_out():
    # Half the signal on rep_out halves the difference, 6 dB less, with the same pole.
    print("running the sweep with half the signal on rep_out")
    figures, _ = run_stand_in(500e6, "half_on_rep", rep_in_phase=0.5)
    assert figures["zt_dbohm"] == pytest.approx(60.0 - 20 * math.log10(2), abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(500, rel=0.01)


def test_pole_beyond_the_sweep_gives_no_bandwidth():
    print("running the sweep with the pole at 50 GHz, past its end")
    figures, log = run_stand_in(50e9, "pole_out_of_sweep")
    assert "bw_mhz" not in figures
    assert "error: no -3 dB point below 20 GHz" in log


def test_missing_sweep_section_fails():
    print("checking that a bench without its idle section is refused")
    with pytest.raises(ValueError):
        sweep_section(".control\nop\n.endc\n")
