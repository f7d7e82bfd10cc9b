"""Tests of the logic testbench, the training wrapper and their table readers."""

import pathlib
import random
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
TABLE_HALF = CASES / "tables_50m_625.txt"
TABLE_GRADED = CASES / "tables_graded.txt"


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
    assert bench_figures["adapt_timeout_words"] == 8192
    assert bench_figures["bits"] > 1_000_000
    assert bench_figures["flops"] > 300


def test_figures_need_every_line():
    text = "".join(f"{name} = {index}\n" for index, name in enumerate(logic.FIGURES))
    assert logic.parse_figures(text)["bits"] == logic.FIGURES.index("bits")
    with pytest.raises(ValueError):
        logic.parse_figures(text.replace("codes_held = ", "codes = "))
    with pytest.raises(ValueError):
        logic.parse_figures(text + "failures = 2\n")
    with pytest.raises(ValueError):
        logic.parse_figures(text.replace("bits = ", "bits = ten"))


def test_table_reader_on_a_case():
    table = train.read_table(TABLE_50M)
    assert table["low_na"] == 16700
    assert table["optimum"] == 11
    assert table["bit_rate_mbps"] == 1250
    assert len(table["cursor"]) == 144
    # drift asks for a higher code below the balance and a lower one above it
    assert table["drift"][11][0] > 0 > table["drift"][12][0]
    ramps = [table["rc_ramp_ns"][trim] for trim in range(16)]
    assert ramps == sorted(ramps)
    assert train.read_table(TABLE_HALF)["bit_rate_mbps"] == 625


def test_table_reader_takes_records_in_any_order(tmp_path):
    lines = TABLE_50M.read_text().splitlines()
    random.Random(5).shuffle(lines)
    path = tmp_path / "shuffled.txt"
    path.write_text("\n".join(lines) + "\n")
    assert train.read_table(path) == train.read_table(TABLE_50M)


def _garbled_tables(tmp_path):
    text = TABLE_50M.read_text()
    lines = text.splitlines()
    variants = {
        "letters": text.replace("cursor 3 0 ", "cursor 3 0 x", 1),
        "fraction": text.replace("mismatch_uv 1500", "mismatch_uv 1500.5"),
        "extra_field": text.replace("optimum 11", "optimum 11 12"),
        "no_optimum": "\n".join(line for line in lines if not line.startswith("optimum")),
        "no_rate": "\n".join(line for line in lines if not line.startswith("bit_rate_mbps")),
        "no_ramp": "\n".join(line for line in lines if not line.startswith("rc_ramp_ns 15 ")),
        "no_drift": "\n".join(line for line in lines if not line.startswith("drift 0 ")),
        "short": "\n".join(lines[:60]),
        "repeated": text + "cmp_offset_uv 700\n",
        "repeated_drift": text + "drift 3 10 10 10\n",
        "rate_range": text.replace("bit_rate_mbps 1250", "bit_rate_mbps 1000"),
        "sigma_range": text.replace("drift 4 1899 1896 400", "drift 4 1899 1896 -400"),
        "ramp_range": text.replace("rc_ramp_ns 3 2065", "rc_ramp_ns 16 2065"),
        "ramp_zero": text.replace("rc_ramp_ns 3 2065", "rc_ramp_ns 3 0"),
        "optimum_range": text.replace("optimum 11", "optimum 16"),
        "old_up_record": text + "up 4 500 500\n",
        "empty": "",
    }
    for name, content in variants.items():
        assert content != text, name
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
        assert run.returncode != 0 and "FATAL" in run.stdout, name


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


def test_trace_from_the_adaptation_start():
    trace = [(0, 0), (2000, 8), (2128, 9), (2256, 10)]
    assert train.trace_from(trace, 2000) == [(0, 8), (128, 9), (256, 10)]
    assert train.trace_from(trace, 1999) == [(0, 0), (1, 8), (129, 9), (257, 10)]
    assert train.settle_words(train.trace_from(trace, 2000), 11, 4000) == 256
    with pytest.raises(ValueError):
        train.trace_from(trace, -1)


def test_training_at_50m(tmp_path):
    result = train.train(TABLE_50M, tmp_path, data="prbs7", seed=3)
    print(f"code {result['code']}, settle_words {result['settle_words']}", flush=True)
    assert result["settled"] and result["locked"]
    assert result["code_error"] <= 1
    assert 0 < result["settle_words"] < 4096
    assert result["bringup_words"] == result["settle_words"] + result["adapt_start"]
    assert not any(result["flags"].values())
    assert not any(result[key] for key in train.FLAGS)
    assert result["rc_trim"] == 7 and result["half"] == 0
    # calibration runs at code 0, and the adaptation starts from code 8
    assert result["trace"][0] == (0, 0)
    assert result["trace"][1][1] == 8


def test_training_stops_after_the_trim_at_half_rate(tmp_path):
    result = train.train(TABLE_HALF, tmp_path, stop_after_trim=True)
    print(f"rc_trim {result['rc_trim']} after {result['trim_end']} words", flush=True)
    # the ramps are the full-rate table's, so the trim is the same at 100 half-rate words
    assert result["rc_trim"] == 7
    assert result["half"] == 1
    assert result["adapt_start"] == -1 and not result["locked"]
    assert result["trim_end"] < 1024


def test_training_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(TABLE_50M.read_text().replace("low_na 16700", "low_na"))
    with pytest.raises(train.TableError):
        train.train(path, tmp_path)


def test_settle_figures_of_a_run_that_stops_outside_the_band():
    # A run that stopped 256 words after lock with the code four away from the optimum
    # must not read as settled within the word limit.
    print("checking the settle figures of a short run that ends off the optimum")
    trace = [(0, 0), (1500, 8), (2200, 10), (2600, 11)]
    figures = train.settle_figures(trace, 15, 1500, 12288)
    assert figures["settle_words"] == 12289
    assert figures["bringup_words"] == 12289
    inside = train.settle_figures([(0, 0), (1500, 8), (2200, 12), (2600, 14)], 15, 1500, 12288)
    assert inside["settle_words"] == 1100
    assert inside["bringup_words"] == 2600
    assert train.settle_figures(trace, 15, -1, 12288)["settle_words"] == 12289


def _window_bounds(table, offset_na):
    """Least and most ones of a 256-bit PRBS7 window at every DAC code, as the stand-in decides at code 0."""
    state, pattern = 0x7F, []
    for _ in range(127 + 8):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        pattern.append(bit)
    levels = [table["low_na"] + sum(table["cursor"][(0, tap)] * pattern[i + 6 - tap] for tap in train.TAPS)
              for i in range(127)]
    bounds = []
    for code in range(256):
        threshold = table["dac_step_na"] * code - 64000 + table["offset_na"] + offset_na
        above = [level > threshold for level in levels]
        pairs = [2 * sum(above) + above[i] + above[(i + 1) % 127] for i in range(127)]
        bounds.append((min(pairs), max(pairs)))
    return bounds


def _rule_dac(table, offset_na):
    """DAC code of the interpolation rule, with both crossings as (code, least and most eighths)."""
    bounds = _window_bounds(table, offset_na)
    crossings = []
    for level in (192, 64):
        assert not any(least < level <= most for least, most in bounds), "a count straddles the level"
        kept = max(code for code, (least, _) in enumerate(bounds) if least >= level)
        eighths = [(16 * (bounds[kept][side] - level) + bounds[kept][side] - bounds[kept + 1][side])
                   // (2 * (bounds[kept][side] - bounds[kept + 1][side])) for side in (0, 1)]
        crossings.append((kept, *eighths))
    (high, high_least, high_most), (low, low_least, low_most) = crossings
    least = (8 * (high + low) + high_least + low_least + 8) // 16
    most = (8 * (high + low) + high_most + low_most + 8) // 16
    assert least == most, "the window phases leave the code open"
    return {"dac": least, "crossings": crossings, "integer": (high + low + 1) // 2}


def test_interpolation_arithmetic(tmp_path):
    binary = tmp_path / "eighths_tb.vvp"
    print("compiling the interpolation bench", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "dc_calibration.sv"),
                    str(ROOT / "rtl" / "bench" / "eighths_tb.sv")], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    figures = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            figures[fields[0]] = int(fields[2])
    print(f"checked {figures.get('checked')}, wrong {figures.get('wrong')}", flush=True)
    # every kept count from 192 to 256 against every refused count below 192, and five end cases
    assert figures["checked"] == 65 * 192 + 5
    assert figures["wrong"] == 0


def test_rule_on_the_graded_table():
    print("interpolation rule on the graded table at 1325 and 325 nA", flush=True)
    table = train.read_table(TABLE_GRADED)
    above = _rule_dac(table, 1325)
    assert above["crossings"] == [(43, 5, 6), (63, 5, 6)]
    assert (above["dac"], above["integer"]) == (54, 53)
    below = _rule_dac(table, 325)
    assert below["crossings"] == [(44, 1, 2), (64, 1, 2)]
    assert (below["dac"], below["integer"]) == (54, 54)


def test_training_lands_on_the_interpolated_code(tmp_path):
    table = train.read_table(TABLE_GRADED)
    for offset_na in (1325, 325):
        expected = _rule_dac(table, offset_na)["dac"]
        result = train.train(TABLE_GRADED, tmp_path / str(offset_na), offset_na=offset_na)
        print(f"offset {offset_na} nA: dac {result['dac']}, rule {expected}", flush=True)
        assert result["dac"] == expected
        assert not result["cal_failed"] and not result["no_light"]
