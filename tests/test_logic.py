"""Tests of the logic testbench, the training wrapper and their readers."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import logic  # noqa: E402
import train  # noqa: E402

CASES = ROOT / "tests" / "cases"
TABLE_50M = CASES / "tables_50m.txt"


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    print("running the logic testbench", flush=True)
    return logic.run_bench(tmp_path_factory.mktemp("logic"))


def test_bench_passes_every_check(bench_figures):
    assert bench_figures["failures"] == 0
    assert bench_figures["unknown_outputs"] == 0


def test_bench_raises_its_flags(bench_figures):
    assert bench_figures["dark_timeout"] == 1
    assert bench_figures["cal_fail_flagged"] == 1
    assert bench_figures["codes_held"] == 1
    assert bench_figures["bits"] > 1_000_000


def test_figures_need_every_line():
    text = "failures = 0\nunknown_outputs = 0\ndark_timeout = 1\ncal_fail_flagged = 1\ncodes_held = 1\nbits = 10\n"
    assert logic.parse_figures(text)["bits"] == 10
    with pytest.raises(ValueError):
        logic.parse_figures(text.replace("codes_held = 1\n", ""))
    with pytest.raises(ValueError):
        logic.parse_figures(text + "failures = 2\n")
    with pytest.raises(ValueError):
        logic.parse_figures(text.replace("bits = 10", "bits = ten"))


def test_table_reader_on_a_case():
    table = train.read_table(TABLE_50M)
    assert table["low_na"] == 16700
    assert table["optimum"] == 11
    assert len(table["cursor"]) == 144
    assert table["up"][8][0] > 500 > table["up"][14][0]


def _garbled_tables(tmp_path):
    text = TABLE_50M.read_text()
    lines = text.splitlines()
    variants = {
        "letters": text.replace("cursor 3 0 ", "cursor 3 0 x", 1),
        "no_optimum": "\n".join(line for line in lines if not line.startswith("optimum")),
        "short": "\n".join(lines[:60]),
        "up_range": text.replace("up 4 ", "up 4 1200 ", 1),
        "unknown": text + "\nslope 3\n",
        "empty": "",
    }
    for name, content in variants.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        yield name, path


def test_table_reader_rejects_garbled_tables(tmp_path):
    for name, path in _garbled_tables(tmp_path):
        print(f"garbled table {name}", flush=True)
        with pytest.raises(train.TableError):
            train.read_table(path)


def test_testbench_reader_rejects_garbled_tables(tmp_path):
    binary = train.compile_bench(tmp_path)
    for name, path in _garbled_tables(tmp_path):
        print(f"garbled table {name} in the testbench", flush=True)
        run = subprocess.run(["vvp", "-n", str(binary), f"+table={path}", "+words=64"],
                             cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode != 0, name


def test_settle_words_from_above_and_below():
    # Overshoot to 13 leaves the band of 10 to 12 until word 2700
    from_below = [(0, 8), (900, 9), (1100, 10), (1300, 11), (2000, 12), (2500, 13), (2700, 12)]
    assert train.settle_words(from_below, 11, 8192) == 2700
    from_above = [(0, 14), (900, 13), (1100, 12), (1300, 11), (2000, 10), (2500, 9), (2700, 10)]
    assert train.settle_words(from_above, 11, 8192) == 2700
    assert train.settle_words([(0, 8), (1100, 10)], 11, 8192) == 1100


def test_settle_words_edges():
    assert train.settle_words([(0, 8), (900, 7)], 8, 8192) == 0
    assert train.settle_words([(0, 8), (900, 9)], 11, 8192) == 8193
    assert train.settle_words([(0, 8), (900, 10), (1200, 9)], 11, 8192) == 8193
    with pytest.raises(ValueError):
        train.settle_words([], 11, 8192)


def test_training_at_50m(tmp_path):
    result = train.train(TABLE_50M, tmp_path, data="prbs7", seed=3)
    print(f"code {result['code']}, settle_words {result['settle_words']}", flush=True)
    assert result["settled"]
    assert result["code_error"] <= 1
    assert result["settle_words"] < 4096
    assert not any(result["flags"].values())
    # calibration runs at code 0, and the adaptation starts from code 8
    assert result["trace"][0] == (0, 0)
    assert result["trace"][1][1] == 8


def test_training_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(TABLE_50M.read_text().replace("low_na 16700", "low_na"))
    with pytest.raises(train.TableError):
        train.train(path, tmp_path)
