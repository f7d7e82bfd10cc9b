"""Runs in order, counted runs and the half-rate switch of the lane bench"""

import importlib
import json
import pathlib
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import runner  # noqa: E402
from runner import BenchError  # noqa: E402


def test_results_come_back_in_the_order_given():
    print("running three jobs that finish in reverse order")

    def job(value, delay):
        def run():
            time.sleep(delay)
            return value
        return run

    assert lane.in_order(job("a", 0.2), job("b", 0.1), job("c", 0.0)) == ["a", "b", "c"]


def test_runs_go_one_at_a_time():
    print("recording the start and end of three jobs")
    spans = []

    def job(delay):
        def run():
            started = time.monotonic()
            time.sleep(delay)
            spans.append((started, time.monotonic()))
        return run

    lane.in_order(job(0.05), job(0.02), job(0.01))
    assert len(spans) == 3
    for (_, end), (start, _) in zip(spans, spans[1:]):
        assert start >= end


def test_a_failed_run_fails_the_whole():
    print("a failing job among good ones must raise and stop the rest")
    calls = []

    def good():
        calls.append("good")
        return 1

    def bad():
        raise BenchError("ngspice failed")

    with pytest.raises(BenchError):
        lane.in_order(good, bad, good)
    assert calls == ["good"]
    with pytest.raises(BenchError):
        lane.in_order(bad, good)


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


def test_counted_run_gives_the_child_cpu_not_its_wall(tmp_path):
    print("timing a busy child and a sleeping one")
    busy = [sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
            "while time.process_time() < end: pass\nprint('busy done')"]
    code, cpu = runner.run_counted(busy, tmp_path, "busy")
    assert code == 0 and 0.35 < cpu < 2.0
    assert (tmp_path / "busy.out").read_text() == "busy done\n"

    idle = [sys.executable, "-c", "import sys, time\ntime.sleep(0.5)\nprint('idle', file=sys.stderr)"]
    code, cpu = runner.run_counted(idle, tmp_path, "idle")
    assert code == 0 and cpu < 0.3
    assert (tmp_path / "idle.err").read_text() == "idle\n"


def test_counted_run_keeps_the_exit_code(tmp_path):
    print("a child that fails must return its exit code")
    code, _ = runner.run_counted([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "fails")
    assert code == 3
    with pytest.raises(FileNotFoundError):
        runner.run_counted([str(tmp_path / "no_such_tool")], tmp_path, "missing")


def fake_blocks(monkeypatch, calls, chain_fails=False):
    """Stand-ins for every run of measure_blocks, which record what they were asked."""
    frequency = [1e6, 1e7]
    probes = {name: ([1.0, 1.0], [0.0, 0.0]) for name in ("tia", "ctle", "post", "lp", "band", "d1", "d2")}
    probes["crossed"] = {name: ([1.0, 1.0], [0.0, 0.0]) for name in ("post", "d1", "d2")}
    # DC points 40 mV above and 40 mV below zero at DAC codes 45 and 61 put the centre at 53
    operating = {"dc_50m_0": 0.04, "dc_50m_1": -0.04, "dc_10m_0": 0.1, "dc_10m_1": -0.1,
                 "i(vsupa)": -3e-3, "i(vsupd)": -1e-3}
    operating.update({f"@{name}[id]": 1e-6 for name in lane.PLATE_DEVICES.values()})

    def chain(setting, folder, trim):
        calls.append("chain")
        if chain_fails:
            raise BenchError("chain failed")
        responses = {(lane.ADAPT_CODE, gain): {"frequency": frequency, **probes} for gain in (0, 1)}
        return responses, operating

    def noise(setting, folder, trim, gain):
        calls.append(f"noise{gain}")
        return {(code, gain): (frequency, [1e-8, 1e-8]) for code in lane.CODES}

    def aperture(setting, folder, dac, trim):
        calls.append(f"aperture dac {dac}")
        return 98e-12, 84e-12

    def slicer(setting, folder, trim, found, gain):
        calls.append(f"slicer gain {gain:.0f}")
        return -4e-5

    monkeypatch.setattr(lane, "measure_chain", chain)
    monkeypatch.setattr(lane, "measure_noise", noise)
    monkeypatch.setattr(lane, "measure_aperture", aperture)
    monkeypatch.setattr(lane, "measure_slicer_offset", slicer)
    monkeypatch.setattr(lane.trim_measure, "rc_ramps", lambda setting, folder: [2e-6] * 16)
    monkeypatch.setattr(lane.adapt_measure, "detector_sweep", lambda setting, folder: ([0.0, 0.1], [0.0, 1e-6]))
    monkeypatch.setattr(lane.adapt_measure, "comparator_offset", lambda setting, folder: 1.5e-3)
    monkeypatch.setattr(lane.adapt_measure, "plate_capacitance", lambda setting, folder: 183e-15)


SETTING = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


@pytest.mark.parametrize("noise", [True, False])
def test_blocks_measure_noise_only_when_asked(monkeypatch, tmp_path, noise):
    print(f"measuring the blocks with stand-in runs, noise {noise}")
    calls = []
    fake_blocks(monkeypatch, calls)
    measure, scalars = lane.measure_blocks(SETTING, tmp_path, 6, noise=noise)
    assert ("noise0" in calls and "noise1" in calls) == noise
    assert ("noise0" in calls or "noise1" in calls) == noise
    assert len(list(measure.glob("noise_code*_gain*.csv"))) == (32 if noise else 0)

    # The slicer runs take the DAC code and the gain from the chain's DC points
    assert calls.index("chain") < calls.index("aperture dac 53")
    assert "slicer gain 2500" in calls
    assert scalars["clock_delay_s"] == 98e-12 and scalars["slicer_aperture_s"] == 84e-12
    assert scalars["slicer_offset_v"] == -4e-5 and scalars["comparator_offset_v"] == 1.5e-3
    assert json.loads((measure / "scalars.json").read_text())["rc_ramps_s"] == [2e-6] * 16


def test_blocks_fail_when_the_chain_fails(monkeypatch, tmp_path):
    print("a failed chain run must fail the block measurements")
    calls = []
    fake_blocks(monkeypatch, calls, chain_fails=True)
    with pytest.raises(BenchError, match="chain failed"):
        lane.measure_blocks(SETTING, tmp_path, 6, noise=False)
    assert not any(call.startswith(("aperture", "slicer")) for call in calls)
