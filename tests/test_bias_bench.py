"""Bias bench drift tests"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

RUNS = ROOT / "build" / "tests" / "bias_bench"

# Every output sources a current that moves linearly with temperature, so the
# drift from -20 to 85 C is known in closed form.
STAND_IN = """
.subckt bias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdd vss
bdac vdd ib_dac i={dac}*(1+{dac_slope}*(temper-27))
bctle vdd ib_ctle i=20u*(1+{ctle_slope}*(temper-27))
bpost vdd ib_post i=20u
bfilt vdd ib_filt i=20u
bdet1 vdd ib_det1 i=20u
bdet2 vdd ib_det2 i=20u
btimer vdd ib_timer i=20u
.ends bias
"""


def stand_in(dac=20e-6, dac_slope=1e-3, ctle_slope=2e-3):
    return STAND_IN.format(dac=dac, dac_slope=dac_slope, ctle_slope=ctle_slope)


def drift(slope):
    return 100 * abs(slope) * 105


def run_bench(name, cell):
    bench = (ROOT / "benches" / "bias.sp").read_text()
    title, body = bench.split("\n", 1)
    deck = f"{title}\n{kit.header('tt')}{cell}\n{body}"
    print(f"running the bias bench on the {name} stand-in")
    try:
        log = kit.run(deck, RUNS / name)
    except RuntimeError as error:
        return {}, str(error)
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


@pytest.mark.parametrize("slope", [1e-3, -1e-3])
def test_known_drift_in_both_directions(slope):
    figures, _ = run_bench(f"slope_{slope:g}", stand_in(dac_slope=slope))
    assert figures["ib_dac_ua"] == pytest.approx(20, abs=0.01)
    assert figures["ib_dac_drift_pct"] == pytest.approx(drift(slope), abs=0.02)


def test_double_slope_reads_double():
    figures, _ = run_bench("double", stand_in(dac=10e-6, dac_slope=2e-3))
    assert figures["ib_dac_ua"] == pytest.approx(10, abs=0.01)
    assert figures["ib_dac_drift_pct"] == pytest.approx(21.0, abs=0.02)


def test_ctle_drift_is_taken_from_the_cold_current():
    figures, _ = run_bench("ctle", stand_in(ctle_slope=2e-3))
    cold = 1 + 2e-3 * (-20 - 27)
    assert figures["ib_ctle_drift_pct"] == pytest.approx(100 * 2e-3 * 105 / cold, abs=0.02)


def test_every_output_is_printed_at_each_temperature():
    _, log = run_bench("table", stand_in(dac_slope=1e-3, ctle_slope=-1e-3))
    rows = {match.group(1): [float(value) for value in match.group(2).split()[1::2]]
            for match in re.finditer(r"^(op\d): (.*) uA$", log, re.M)}
    assert sorted(rows) == ["op1", "op2", "op3"]
    assert rows["op1"][:2] == pytest.approx([20 * (1 - 47e-3), 20 * (1 + 47e-3)], abs=0.01)
    assert rows["op2"][:2] == pytest.approx([20 * (1 + 58e-3), 20 * (1 - 58e-3)], abs=0.01)
    assert rows["op3"] == pytest.approx([20] * 7, abs=0.01)


def test_missing_cell_fails():
    figures, _ = run_bench("missing", "")
    assert "ib_dac_drift_pct" not in figures


def test_garbled_cell_fails():
    cell = stand_in().replace("ib_timer vdd vss", "ib_timer vdd")
    figures, _ = run_bench("garbled", cell)
    assert "ib_dac_drift_pct" not in figures
