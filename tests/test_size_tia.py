"""Main TIA loop tool tests"""

import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402
import size_tia  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "tests" / "size_tia"
FEEDBACK = 1e3
INPUT_C = 1e-12
POLE_R = 1e3
POLE_C = 0.1e-12


def known_circuit(gain):
    # An inverting gain with one pole and a buffer closes the loop through R_F into
    # the input capacitance, so the loop gain has two real poles.
    return f"""iphoto 0 pd dc 0 ac 1
cin pd 0 {INPUT_C}
eamp amp 0 pd 0 {-gain}
rpole amp pole {POLE_R}
cpole pole 0 {POLE_C}
ebuffer tia_out 0 pole 0 1
rf pd rf_end {FEEDBACK}
"""


def expected(gain):
    frequency = numpy.logspace(6, math.log10(20e9), 200001)
    input_pole = 1 / (2 * math.pi * FEEDBACK * INPUT_C)
    amplifier_pole = 1 / (2 * math.pi * POLE_R * POLE_C)
    loop = gain / ((1 + 1j * frequency / input_pole) * (1 + 1j * frequency / amplifier_pole))
    zt = 20 * numpy.log10(abs(FEEDBACK * loop / (1 + loop)))
    low = numpy.interp(10e6, frequency, zt)
    bandwidth = frequency[numpy.argmax(zt < low - 3)]
    crossing = frequency[numpy.argmax(abs(loop) < 1)]
    margin = 180 - math.degrees(math.atan(crossing / input_pole) + math.atan(crossing / amplifier_pole))
    return {"zt_dbohm": low, "bw_hz": bandwidth, "peaking_db": zt.max() - low,
            "gain_db": 20 * math.log10(gain), "cross_hz": crossing, "margin_deg": margin}


def run_known(gain, name):
    log = kit.run(size_tia.loop_deck("* ideal loop", known_circuit(gain)), RUNS / name)
    return size_tia.parse_loop(log)


@pytest.mark.parametrize("gain", [10, 5])
def test_loop_matches_closed_form(gain):
    print(f"running the loop deck on a known loop of gain {gain}")
    measured = run_known(gain, f"gain_{gain}")
    answer = expected(gain)
    for name, value in answer.items():
        print(f"{name}: {measured[name]:.4g} against {value:.4g}")
    assert abs(measured["zt_dbohm"] - answer["zt_dbohm"]) < 0.05
    assert abs(measured["gain_db"] - answer["gain_db"]) < 0.05
    assert abs(measured["peaking_db"] - answer["peaking_db"]) < 0.05
    assert abs(measured["bw_hz"] / answer["bw_hz"] - 1) < 0.02
    assert abs(measured["cross_hz"] / answer["cross_hz"] - 1) < 0.02
    assert abs(measured["margin_deg"] - answer["margin_deg"]) < 1


def test_margin_grows_as_gain_falls():
    # Halving the gain must lower the crossing and raise the margin, which catches
    # a swapped injection or sign.
    print("running the loop deck at two gains")
    full = run_known(10, "order_full")
    half = run_known(5, "order_half")
    assert full["gain_db"] - half["gain_db"] == pytest.approx(6.02, abs=0.05)
    assert half["cross_hz"] < full["cross_hz"]
    assert half["margin_deg"] > full["margin_deg"]


def test_front_end_opens_once():
    print("checking that R_F is opened at the front end's own line")
    opened = size_tia.open_frontend((ROOT / "ip" / "rx_frontend.spice").read_text())
    assert ".subckt rx_frontend pd vpd tia_out rf_end " in opened
    assert "\nxrf pd rf_end " in opened


def test_extracted_front_end_opens_at_its_numbered_resistor():
    print("checking that R_F of the extracted netlist is opened")
    opened = size_tia.open_frontend((CASES / "size_tia_extracted.spice").read_text())
    assert ".subckt rx_frontend pd vpd tia_out rf_end rep_out " in opened
    assert "\nX382 pd rf_end vss sky130_fd_pr__res_high_po w=2 l=3.6\n" in opened
    assert "\nX26 tia_out xtia_xmain_n2 " in opened


def test_front_end_without_feedback_fails():
    print("checking that a front end without R_F is refused")
    with pytest.raises(ValueError):
        size_tia.open_frontend(".subckt rx_frontend pd vpd tia_out rep_out\n.ends\n")


@pytest.mark.parametrize("case", ["size_tia_loop_missing.log", "size_tia_loop_garbled.log"])
def test_bad_log_fails(case):
    print(f"checking that {case} gives no figure")
    with pytest.raises(ValueError):
        size_tia.parse_loop((CASES / case).read_text())
