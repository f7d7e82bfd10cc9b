"""TIA bench loop-gain measurement tests"""

import cmath
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

BENCH = ROOT / "benches" / "tia.sp"
RUNS = ROOT / "build" / "tests" / "tia_bench"
TRANSCONDUCTANCE = 10e-3
DRIVER = 1e3
SERIES = 1e3
SHUNT_C = 1e-12


def loop_formula(text):
    """The bench's own loop-gain line."""
    lines = [line for line in text.splitlines() if line.startswith("let loop =")]
    if len(lines) != 1:
        raise ValueError("the bench has no single loop-gain line")
    return lines[0]


def expected_loop(frequency, transconductance=TRANSCONDUCTANCE, driver=DRIVER):
    # A transconductor into its own resistance drives the open node, whose load is a
    # series resistor into a capacitor that the transconductor senses.
    shunt = 1 / (2j * math.pi * frequency * SHUNT_C)
    return transconductance * driver * shunt / (driver + SERIES + shunt)


def run_formula(formula, name, transconductance=TRANSCONDUCTANCE, driver=DRIVER):
    # The first AC run stands for the bench's transimpedance sweep, so the voltage
    # injection lands in plot ac2 as it does in the bench.
    deck = f"""loop-gain stand-in
gdrive open_amp 0 sense 0 {transconductance}
rdriver open_amp 0 {driver}
vprobe open_fb open_amp dc 0 ac 1
iprobe 0 open_fb dc 0 ac 0
rseries open_fb sense {SERIES}
cshunt sense 0 {SHUNT_C}
.control
set num_threads=1
ac lin 10 100meg 1g
ac lin 10 100meg 1g
let open_v1 = v(open_fb)
let open_i1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac lin 10 100meg 1g
let open_v2 = v(open_fb)
let open_i2 = i(vprobe)
{formula}
let first_real = real(loop[0])
let first_imag = imag(loop[0])
let last_real = real(loop[9])
let last_imag = imag(loop[9])
print first_real first_imag last_real last_imag
.endc
.end
"""
    log = kit.run(deck, RUNS / name)
    values = dict(re.findall(r"^(first_real|first_imag|last_real|last_imag) = (\S+)$", log, re.M))
    if len(values) != 4:
        raise RuntimeError(f"no loop gain in {RUNS / name}")
    return [complex(float(values["first_real"]), float(values["first_imag"])),
            complex(float(values["last_real"]), float(values["last_imag"]))]


def test_loop_gain_matches_closed_form():
    print("running the bench formula on a known loop")
    measured = run_formula(loop_formula(BENCH.read_text()), "known")
    for frequency, value in zip((100e6, 1e9), measured):
        expected = expected_loop(frequency)
        print(f"{frequency / 1e6:.0f} MHz: {value:.4f} against {expected:.4f}")
        assert abs(value - expected) < 0.01 * abs(expected)
        assert abs(cmath.phase(value) - cmath.phase(expected)) < 0.01


def test_loop_gain_scales_with_transconductance():
    # A loop of half the gain must read half, which catches a swapped run or sign.
    print("running the bench formula at two gains")
    formula = loop_formula(BENCH.read_text())
    full = run_formula(formula, "full")[0]
    half = run_formula(formula, "half", transconductance=TRANSCONDUCTANCE / 2)[0]
    assert full.real > 0
    assert abs(full / half - 2) < 0.02


def test_missing_loop_line_fails():
    print("checking that a bench without the loop line is refused")
    with pytest.raises(ValueError):
        loop_formula("* no loop here\nlet other = 1\n")


def test_garbled_formula_fails():
    print("checking that a garbled formula gives no figure")
    with pytest.raises(RuntimeError):
        run_formula("let loop = open_missing*2", "garbled")
