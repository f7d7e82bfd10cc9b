"""CTLE bench measurement tests"""

import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

RUNS = ROOT / "build" / "tests" / "ctle_bench"
SERIES = 1e3
SHUNT = 1e3
UNIT = 20e-15

# The stand-in divides (inm - inp) by a series resistor bridged by the coded capacitors
# into a shunt resistor, so its response is known in closed form.
# Each code bit closes a conductance of v(code) siemens, because the ngspice sw element stays
# open in AC whatever its control.
STAND_IN = """
.subckt ctle inp inm outp outm code0 code1 code2 code3 en ib vdd vss
rsink ib vss 10k
vcm cm vss 1.25
edrive drive vss inm inp 1
rseries drive mid {series}
rshunt mid vss {shunt}
cbit0 drive bit0 {c0}
bbit0 bit0 mid i=v(code0)*v(bit0,mid)
rbit0 bit0 mid 1e12
cbit1 drive bit1 {c1}
bbit1 bit1 mid i=v(code1)*v(bit1,mid)
rbit1 bit1 mid 1e12
cbit2 drive bit2 {c2}
bbit2 bit2 mid i=v(code2)*v(bit2,mid)
rbit2 bit2 mid 1e12
cbit3 drive bit3 {c3}
bbit3 bit3 mid i=v(code3)*v(bit3,mid)
rbit3 bit3 mid 1e12
{extra}
eplus outp cm mid vss {half}
eminus outm cm mid vss {minus_half}
.ends ctle
"""


def stand_in(weights=(1, 2, 4, 8), swap=False, extra=""):
    caps = {f"c{bit}": f"{UNIT * weight:g}" for bit, weight in enumerate(weights)}
    half, minus_half = (-0.5, 0.5) if swap else (0.5, -0.5)
    return STAND_IN.format(series=SERIES, shunt=SHUNT, extra=extra, half=half,
                           minus_half=minus_half, **caps)


def response(code, frequency, weights=(1, 2, 4, 8)):
    capacitance = UNIT * sum(w for bit, w in enumerate(weights) if code >> bit & 1)
    series = SERIES / (1 + 2j * math.pi * frequency * SERIES * capacitance)
    return SHUNT / (series + SHUNT)


def expected_peak(code, weights=(1, 2, 4, 8)):
    return 20 * math.log10(abs(response(code, 625e6, weights)) / abs(response(code, 10e6, weights)))


def run_bench(name, cell):
    bench = (ROOT / "benches" / "ctle.sp").read_text()
    title, body = bench.split("\n", 1)
    postamp = (ROOT / "ip" / "postamp.spice").read_text()
    deck = f"{title}\n{kit.header('tt')}{cell}\n{postamp}\n{body}"
    print(f"running the ctle bench on the {name} stand-in")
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


def test_known_peaking_at_every_code():
    figures, _ = run_bench("binary", stand_in())
    for code in range(16):
        assert figures[f"peak_code_{code}_db"] == pytest.approx(expected_peak(code), abs=0.02)
    assert figures["peak_low_db"] == pytest.approx(expected_peak(0), abs=0.02)
    assert figures["peak_high_db"] == pytest.approx(expected_peak(15), abs=0.02)
    assert expected_peak(15) > 2
    assert figures["dc_gain"] == pytest.approx(abs(response(0, 10e6)), rel=1e-3)
    assert figures["monotonic"] == 1


def test_swapped_outputs_give_negative_gain():
    figures, _ = run_bench("swapped", stand_in(swap=True))
    assert figures["dc_gain"] == pytest.approx(-abs(response(0, 10e6)), rel=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(response(0, 10e6))), abs=0.01)
    assert figures["dc_gain_spread_db"] == pytest.approx(0, abs=0.01)
    assert figures["peak_high_db"] == pytest.approx(expected_peak(15), abs=0.02)


def test_short_top_bit_is_not_monotonic():
    weights = (1, 2, 4, 6)
    figures, _ = run_bench("short_top_bit", stand_in(weights))
    assert figures["peak_code_8_db"] == pytest.approx(expected_peak(8, weights), abs=0.02)
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("name, extra, ratio", [
    ("gain_falls", "rfall mid fall 1k\nbfall fall vss i=v(code3)*v(fall)\nrfallleak fall vss 1e12", 1.5),
    ("gain_rises", "rrise drive rise 1k\nbrise rise mid i=v(code3)*v(rise,mid)\nrriseleak rise mid 1e12", 4 / 3),
])
def test_gain_spread_in_both_orders(name, extra, ratio):
    figures, _ = run_bench(name, stand_in(extra=extra))
    assert figures["dc_gain_spread_db"] == pytest.approx(20 * math.log10(ratio), abs=0.01)


def test_missing_cell_fails():
    figures, log = run_bench("missing", "")
    assert "peak_high_db" not in figures
    assert "peak_low_db" not in figures


def test_garbled_cell_fails():
    cell = stand_in().replace("code3 en ib vdd vss", "code3 en ib vdd")
    figures, log = run_bench("garbled", cell)
    assert "peak_high_db" not in figures
    assert "peak_low_db" not in figures
