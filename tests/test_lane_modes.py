"""Modes, training figures and the rate of the lane bench"""

import importlib
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import lane_deck  # noqa: E402
from runner import BenchError  # noqa: E402


def test_settling_is_320_ns_at_either_rate():
    print("settle bits at 1.25 Gb/s and at 625 Mb/s")
    module = importlib.reload(lane)
    assert module.settle_bits() == 400
    module.use_half_rate()
    assert module.settle_bits() == 200
    importlib.reload(lane)


def test_half_rate_lane_trains_both_lengths_and_runs_the_lane_at_50m():
    print("checking the lane_half and lane10 modes")
    half = lane.MODES["lane_half"]
    assert half.half and not half.full
    assert half.lengths == (10, 50) and half.runs == 4 and half.poles and half.lane == 50
    ten = lane.MODES["lane10"]
    assert not ten.half and not ten.full
    assert ten.lengths == (10,) and ten.runs == 1 and ten.lane == 10
    assert lane.MODES["lane"].lengths == (50,) and lane.MODES["lane"].lane == 50
    assert lane.MODES["model"].lane is None and lane.MODES["model_half"].half


def record(optimum, balance):
    return {"optimum_code": optimum, "balance_code": balance}


def run(code, dac, error):
    return {"code": code, "dac": dac, "code_error": error}


def test_code_figures_known_answer():
    print("codes of the first run and the worst code error at both lengths")
    result = {"lengths": {"10": record(4, 7), "50": record(7, 10)}}
    trained = {10: {"first": run(7, 132, 3), "runs": [run(7, 132, 3), run(8, 132, 4)], "code_error": 4},
               50: {"first": run(10, 53, 3), "runs": [run(10, 53, 3)], "code_error": 3}}
    figures = lane.code_figures(result, trained, (10, 50))
    assert figures == {
        "optimum_code_10m": 4, "balance_code_10m": 7, "trained_code_10m": 7, "trained_dac_10m": 132,
        "code_error_10m": 4,
        "optimum_code_50m": 7, "balance_code_50m": 10, "trained_code_50m": 10, "trained_dac_50m": 53,
        "code_error_50m": 3,
    }


def test_code_figures_fail_without_a_length():
    print("a length missing from the model or the training must fail")
    result = {"lengths": {"50": record(7, 10)}}
    trained = {50: {"first": run(10, 53, 3), "runs": [run(10, 53, 3)], "code_error": 3}}
    with pytest.raises(BenchError, match="10 m"):
        lane.code_figures(result, trained, (10, 50))
    with pytest.raises(BenchError, match="50 m"):
        lane.code_figures(result, {}, (50,))
    garbled = {50: {"first": {"code": 10}, "runs": [], "code_error": 3}}
    with pytest.raises(BenchError):
        lane.code_figures(result, garbled, (50,))


@pytest.mark.parametrize("order", [1, -1])
def test_training_keeps_the_first_run_and_the_worst(monkeypatch, tmp_path, order):
    print(f"training stand-ins at two lengths, errors in order {order}")
    calls = []
    errors = [1, 3][::order]

    def fake_train(table, work, data, seed):
        calls.append((pathlib.Path(table).name, data, seed))
        index = (len(calls) - 1) % 2
        return {"code": 9 + index, "optimum": 8, "dac": 53, "code_error": errors[index],
                "settle_words": 900, "settled": True, "locked": True, "adapt_timeout": False}

    monkeypatch.setattr(lane.train, "train", fake_train)
    trained = lane.train_runs(tmp_path, tmp_path, (10, 50), lane.TRAINING_RUNS[:2])
    assert calls == [("tables_10m.txt", "prbs7", 1), ("tables_10m.txt", "random", 11),
                     ("tables_50m.txt", "prbs7", 1), ("tables_50m.txt", "random", 11)]
    for length in (10, 50):
        assert trained[length]["first"]["code"] == 9
        assert trained[length]["code_error"] == 3


def test_training_failure_stops_the_runs(monkeypatch, tmp_path):
    print("a failed training run must fail the training")
    calls = []

    def failing(table, work, data, seed):
        calls.append(seed)
        raise RuntimeError("training run failed")

    monkeypatch.setattr(lane.train, "train", failing)
    with pytest.raises(RuntimeError):
        lane.train_runs(tmp_path, tmp_path, (10,), lane.TRAINING_RUNS)
    assert calls == [1]


def test_trim_is_read_from_the_modelled_length(monkeypatch, tmp_path):
    print("the trim run takes the table of the length asked for")
    seen = []

    def fake_train(table, work, data, seed, stop_after_trim):
        seen.append(pathlib.Path(table).name)
        return {"rc_trim": 6}

    monkeypatch.setattr(lane.train, "train", fake_train)
    assert lane.find_trim(tmp_path, tmp_path, 10) == 6
    assert seen == ["tables_10m.txt"]
    monkeypatch.setattr(lane.train, "train", lambda *args, **kwargs: {"rc_trim": 16})
    with pytest.raises(BenchError):
        lane.find_trim(tmp_path, tmp_path, 50)


def test_filter_deck_sets_half_from_its_argument():
    print("the deck parts take the rate select as given")
    assert lane_deck.code_levels(53, 8, 1, 1)["half"] == 1
    assert lane_deck.code_levels(53, 8, 1, 0)["half"] == 0
    levels = lane_deck.code_levels(53, 10, 0, 0)
    assert [levels[f"code{bit}"] for bit in range(4)] == [0, 1, 0, 1]
    assert [levels[f"dac{bit}"] for bit in range(8)] == [1, 0, 1, 0, 1, 1, 0, 0]


def test_trim_measure_does_not_import_the_lane_bench():
    print("importing trim_measure alone")
    code = ("import sys; sys.path.insert(0, 'benches'); import trim_measure; "
            "print('lane' in sys.modules)")
    found = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    assert found.stdout.strip() == "False"
