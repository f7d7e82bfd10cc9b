"""Front-end photocurrent step deck tests"""

import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import frontend_step  # noqa: E402
import kit  # noqa: E402

RUNS = ROOT / "build" / "tests" / "frontend_step"


def test_deck_keeps_the_bench_circuit_and_runs_only_the_steps():
    print("writing the step deck from the frontend bench")
    deck = frontend_step.step_deck(frontend_step.BENCH.read_text())
    circuit = frontend_step.BENCH.read_text().split("\n", 1)[1].split(".control\n", 1)[0]
    assert deck.startswith(frontend_step.TITLE + "\n")
    assert circuit in deck
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")
    assert "tran 4p 250n 0 $max_step" in deck
    assert "ac dec" not in deck and "show m" not in deck


def test_a_bench_without_control_section_fails():
    print("writing a step deck from a bench without .control")
    with pytest.raises(ValueError):
        frontend_step.step_deck("title\niphoto a 0 1u\nistep a 0 0\n.end\n")


def test_a_bench_without_the_step_source_fails():
    print("writing a step deck from a bench without istep")
    with pytest.raises(ValueError):
        frontend_step.step_deck("title\niphoto a 0 1u\n.control\nop\n.endc\n.end\n")


def run_stand_in(lag_s, name):
    # A 1 kOhm transimpedance behind a lag, against a quiet replica, so that the
    # high level of the step settles toward its operating point with the lag.
    deck = f"""front-end step stand-in
vground vssa 0 0
iphoto vssa pd dc 41.7u
istep vssa pd dc 0 pwl(0 0 150n 0 150.1n 25u)
rin pd vssa 1k
etia lagged vssa pd vssa 1
rlag lagged tia_out 1k
clag tia_out vssa {lag_s / 1e3}
vrep rep_out vssa 0
{frontend_step.STEP}"""
    log = kit.run(deck, RUNS / name)
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


@pytest.mark.parametrize("lag_s", [20e-9, 15e-9])
def test_a_lagging_step_reads_its_error(lag_s):
    print(f"stepping a stand-in with a {lag_s * 1e9:.0f} ns lag")
    figures = run_stand_in(lag_s, f"lag_{lag_s * 1e9:.0f}ns")
    # mean of exp(-t/lag) from 70 to 100 ns after the step
    expected = 100 * lag_s / 30e-9 * (math.exp(-70e-9 / lag_s) - math.exp(-100e-9 / lag_s))
    print(f"step error {figures['step_error_pct']:.4f} % against {expected:.4f} %")
    assert figures["step_error_pct"] == pytest.approx(expected, rel=0.03)
