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
PHOTOCURRENT = 41.7e-6
DAC_CODE = 53
TRANSIMPEDANCE = 1e3
TIA_LEVEL = 0.80
REPLICA_LEVEL = 0.85
DRAW = 1.8e3

# The stand-in divides (inm - inp) by a series resistor bridged by the coded capacitors
# into a shunt resistor, so its response is known in closed form.
# Each code bit closes a conductance of v(code) siemens, because the ngspice sw element stays
# open in AC whatever its control.
STAND_IN = """
.subckt ctle inp inm outp outm code0 code1 code2 code3 en ib vdd vss
rsink ib vss 10k
rdraw vdd vss {draw}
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

# The stand-in front end holds pd at 0.4 V and turns the current it sinks there into
# tia_out through TRANSIMPEDANCE and one pole. Each DAC code step adds 1 mV to tia_out,
# so the DC level shows both the photocurrent and the code that the bench sets.
FRONT_END = """
.subckt rx_frontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd vss
vhold pd hold 0
vbias hold vss 0.4
rbias vdd vpd 100
rdac ib_dac vss 10k
btia raw vss v = {level} - {transimpedance}*i(vhold) + 1e-3*(v(dac0) + 2*v(dac1) + 4*v(dac2)
+ + 8*v(dac3) + 16*v(dac4) + 32*v(dac5) + 64*v(dac6) + 128*v(dac7))/v(vdd)
rpole raw tia_out 1k
cpole tia_out vss {pole_c}
vreplica rep_out vss {replica}
.ends rx_frontend
"""

BIAS = """
.subckt bias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdd vss
ictle vdd ib_ctle 20u
ipost vdd ib_post 20u
rdac ib_dac vss 10k
rfilt ib_filt vss 10k
rdet1 ib_det1 vss 10k
rdet2 ib_det2 vss 10k
rtimer ib_timer vss 10k
.ends bias
"""


def stand_in(weights=(1, 2, 4, 8), swap=False, extra=""):
    caps = {f"c{bit}": f"{UNIT * weight:g}" for bit, weight in enumerate(weights)}
    half, minus_half = (-0.5, 0.5) if swap else (0.5, -0.5)
    return STAND_IN.format(series=SERIES, shunt=SHUNT, extra=extra, half=half,
                           minus_half=minus_half, draw=DRAW, **caps)


def front_end(pole_hz=200e6):
    return FRONT_END.format(level=TIA_LEVEL, transimpedance=TRANSIMPEDANCE, replica=REPLICA_LEVEL,
                            pole_c=f"{1 / (2 * math.pi * 1e3 * pole_hz):g}")


def response(code, frequency, weights=(1, 2, 4, 8)):
    capacitance = UNIT * sum(w for bit, w in enumerate(weights) if code >> bit & 1)
    series = SERIES / (1 + 2j * math.pi * frequency * SERIES * capacitance)
    return SHUNT / (series + SHUNT)


def expected_peak(code, weights=(1, 2, 4, 8)):
    return 20 * math.log10(abs(response(code, 625e6, weights)) / abs(response(code, 10e6, weights)))


def run_bench(name, cell, frontend=None, bias=BIAS):
    bench = (ROOT / "benches" / "ctle.sp").read_text()
    title, body = bench.split("\n", 1)
    postamp = (ROOT / "ip" / "postamp.spice").read_text()
    frontend = front_end() if frontend is None else frontend
    deck = f"{title}\n{kit.header('tt')}{cell}\n{frontend}\n{bias}\n{postamp}\n{body}"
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


def test_front_end_response_stays_out():
    # The front end's pole takes 10 dB off tia_out at 625 MHz, which a figure taken
    # against the photocurrent would carry.
    print("running the bench behind front ends with poles at 200 MHz and 5 GHz")
    slow, _ = run_bench("pole_200meg", stand_in(), front_end(200e6))
    fast, _ = run_bench("pole_5g", stand_in(), front_end(5e9))
    for figures in (slow, fast):
        assert figures["peak_high_db"] == pytest.approx(expected_peak(15), abs=0.02)
        assert figures["peak_low_db"] == pytest.approx(expected_peak(0), abs=0.02)
        assert figures["dc_gain"] == pytest.approx(abs(response(0, 10e6)), rel=1e-3)


def test_input_levels_at_the_operating_point():
    figures, _ = run_bench("levels", stand_in())
    tia_out = TIA_LEVEL - TRANSIMPEDANCE * PHOTOCURRENT + 1e-3 * DAC_CODE
    print(f"tia_out {figures['tia_out_v']:.5f} V against {tia_out:.5f} V")
    assert figures["tia_out_v"] == pytest.approx(tia_out, abs=1e-4)
    assert figures["rep_out_v"] == pytest.approx(REPLICA_LEVEL, abs=1e-4)
    assert figures["input_cm_v"] == pytest.approx((tia_out + REPLICA_LEVEL) / 2, abs=1e-4)
    assert figures["output_cm_v"] == pytest.approx(1.25, abs=1e-3)
    # Only the CTLE's own draw is metered, not the postamplifier beside it.
    assert figures["power_mw"] == pytest.approx(1.8 ** 2 / DRAW * 1e3, rel=1e-3)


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


def test_missing_front_end_fails():
    figures, log = run_bench("missing_front_end", stand_in(), frontend="")
    assert "peak_high_db" not in figures
    assert "input_cm_v" not in figures


def test_garbled_cell_fails():
    cell = stand_in().replace("code3 en ib vdd vss", "code3 en ib vdd")
    figures, log = run_bench("garbled", cell)
    assert "peak_high_db" not in figures
    assert "peak_low_db" not in figures
