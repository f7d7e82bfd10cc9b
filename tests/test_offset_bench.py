"""Offset bench trim and residual measurement tests"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

BENCH = ROOT / "benches" / "offset.sp"
RUNS = ROOT / "build" / "tests" / "offset_bench"
CELLS = ("bias", "rx_frontend", "ctle", "postamp", "clock_buffer", "slicer")
SLICER = "xslicer post_outp post_outm clk_bit q qb vdd 0 slicer"
CLOCK = "vclock clock_drive 0 pulse(0 {vdd} 0.4n 50p 50p 350p 800p)"
FORCED_MV = 4.0


def bench_deck(replace=None):
    """The bench at tt without mismatch, with the cells and any lines replaced."""
    title, body = BENCH.read_text().split("\n", 1)
    for old, new in (replace or {}).items():
        if old not in body:
            raise ValueError(f"the bench has no line {old!r}")
        body = body.replace(old, new)
    cells = "\n".join(f".include {ROOT / 'ip' / f'{cell}.spice'}" for cell in CELLS)
    return f"{title}\n{kit.header('tt')}{cells}\n{body}"


def figures(log):
    return dict((key, float(value)) for key, value in re.findall(r"^(\w+) = (\S+)$", log, re.M))


@pytest.fixture(scope="module")
def plain():
    print("running the bench at tt without mismatch")
    return figures(kit.run(bench_deck(), RUNS / "plain"))


def test_residual_is_the_input_less_the_threshold(plain):
    print(f"code {plain['trim_code']:.0f}, residual {plain['residual_mv']:.3f} mV, "
          f"DAC step {plain['dac_step_mv']:.3f} mV")
    assert plain["residual_mv"] == pytest.approx(plain["trimmed_input_mv"] - plain["slicer_threshold_mv"],
                                                 abs=1e-3)
    assert plain["offset_mv"] == pytest.approx(abs(plain["residual_mv"]), abs=1e-6)

    # the trim keeps the last code that decides one, so the residual lies within the next step
    assert 0 <= plain["residual_mv"] < plain["dac_step_mv"]
    assert 2 < plain["dac_step_mv"] < 8
    assert plain["bisection_mv"] < 0.05


def test_forced_offset_moves_the_threshold(plain):
    # A source in series with the slicer's plus input adds to what the slicer sees, so the
    # threshold referred to the postamplifier output must fall by exactly that much.
    print(f"forcing {FORCED_MV} mV in series with the slicer input")
    forced_line = f"xslicer forced_p post_outm clk_bit q qb vdd 0 slicer\nvforce forced_p post_outp dc {FORCED_MV}m"
    forced = figures(kit.run(bench_deck({SLICER: forced_line}), RUNS / "forced"))
    shift = forced["slicer_threshold_mv"] - plain["slicer_threshold_mv"]
    print(f"threshold moved by {shift:.4f} mV")
    assert shift == pytest.approx(-FORCED_MV, abs=0.05)
    assert 0 <= forced["residual_mv"] < forced["dac_step_mv"]
    assert forced["trim_code"] >= plain["trim_code"]


def test_stopped_clock_fails():
    print("running the bench with the slicer clock stopped")
    with pytest.raises(RuntimeError):
        kit.run(bench_deck({CLOCK: "vclock clock_drive 0 dc 0"}), RUNS / "stopped")
    log = (RUNS / "stopped" / "run.log").read_text()
    assert "error:" in log
    assert "offset_mv" not in figures(log)
