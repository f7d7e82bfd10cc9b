"""TIA bench loop-gain and replica offset measurement tests"""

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
REPLICA = ROOT / "benches" / "replica.sp"
RUNS = ROOT / "build" / "tests" / "tia_bench"
TRANSCONDUCTANCE = 10e-3
DRIVER = 1e3
SERIES = 1e3
SHUNT_C = 1e-12
FEEDBACK = 1e3
AMPLIFIER_GAIN = 100
TRIP = 0.9
OFFSET_FIGURES = ("dark_zt_ohm", "rep_offset_mv", "rep_offset_ua")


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
    # The voltage injection lands in plot ac1, as it does in the replica bench.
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
    measured = run_formula(loop_formula(REPLICA.read_text()), "known")
    for frequency, value in zip((100e6, 1e9), measured):
        expected = expected_loop(frequency)
        print(f"{frequency / 1e6:.0f} MHz: {value:.4f} against {expected:.4f}")
        assert abs(value - expected) < 0.01 * abs(expected)
        assert abs(cmath.phase(value) - cmath.phase(expected)) < 0.01


def test_loop_gain_scales_with_transconductance():
    # A loop of half the gain must read half, which catches a swapped run or sign.
    print("running the bench formula at two gains")
    formula = loop_formula(REPLICA.read_text())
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


def offset_block(text):
    """The bench's dark offset section, up to the end of its control block."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line == "* Read the replica offset in the dark"]
    if len(starts) != 1:
        raise ValueError("the bench has no single dark offset section")
    block = []
    for line in lines[starts[0]:]:
        if line.strip() == ".endc":
            return "\n".join(block)
        block.append(line)
    raise ValueError("the dark offset section has no end")


def run_offset(block, name, replica=0.92, dac_error=3e-6, with_replica=True):
    # An ideal inverting amplifier around R_F trips at TRIP with no current in R_F,
    # and the DAC's leftover current moves tia_out away from that point.
    replica_line = f"vreplica rep_out 0 {replica}" if with_replica else ""
    dac_lines = "\n".join(f"vdac{bit} dac{bit} 0 0" for bit in range(8))
    deck = f"""dark offset stand-in
iphoto 0 pd dc 0
idac pd 0 dc {dac_error}
{dac_lines}
rfeedback pd tia_out {FEEDBACK}
vtrip trip 0 {TRIP}
eamp tia_out trip pd trip {-AMPLIFIER_GAIN}
{replica_line}
.control
set num_threads=1
{block}
.endc
.end
"""
    log = kit.run(deck, RUNS / name)
    values = {}
    for figure in OFFSET_FIGURES:
        found = re.findall(rf"^{figure} = (\S+)$", log, re.M)
        try:
            values[figure] = float(found[0]) if len(found) == 1 else None
        except ValueError:
            values[figure] = None
        if values[figure] is None:
            raise RuntimeError(f"no {figure} in {RUNS / name}")
    sides = re.findall(r"^rep_out lies (above|below) tia_out in the dark$", log, re.M)
    if len(sides) != 1:
        raise RuntimeError(f"no side of the offset in {RUNS / name}")
    values["side"] = sides[0]
    return values


@pytest.mark.parametrize("replica, dac_error, side", [(0.92, 3e-6, "above"), (0.88, -3e-6, "below")])
def test_offset_matches_closed_form(replica, dac_error, side):
    print(f"running the dark offset section with the replica at {replica} V and {dac_error * 1e6:.0f} uA left")
    measured = run_offset(offset_block(BENCH.read_text()), f"offset_{side}", replica, dac_error)
    transimpedance = FEEDBACK * AMPLIFIER_GAIN / (AMPLIFIER_GAIN + 1)
    offset = abs(replica - TRIP)
    print(f"{measured['rep_offset_mv']:.3f} mV, {measured['rep_offset_ua']:.3f} uA, "
          f"{measured['dark_zt_ohm']:.1f} Ohm, {measured['side']}")
    assert measured["dark_zt_ohm"] == pytest.approx(transimpedance, rel=1e-3)
    assert measured["rep_offset_mv"] == pytest.approx(1e3 * offset, rel=1e-3)
    assert measured["rep_offset_ua"] == pytest.approx(1e6 * offset / transimpedance, rel=1e-3)
    assert measured["side"] == side


def test_offset_ignores_the_dac_error():
    # The leftover DAC current moves tia_out by 3 mV, which must not reach the figure.
    print("running the dark offset section with opposite DAC errors")
    block = offset_block(BENCH.read_text())
    sinking = run_offset(block, "offset_sinking", dac_error=3e-6)
    sourcing = run_offset(block, "offset_sourcing", dac_error=-3e-6)
    assert sinking["rep_offset_mv"] == pytest.approx(sourcing["rep_offset_mv"], abs=1e-3)


def test_missing_offset_section_fails():
    print("checking that a bench without the dark offset section is refused")
    with pytest.raises(ValueError):
        offset_block("* no offset here\n.endc\n")


def test_missing_replica_output_fails():
    print("checking that a circuit without rep_out gives no offset")
    with pytest.raises(RuntimeError):
        run_offset(offset_block(BENCH.read_text()), "offset_no_replica", with_replica=False)
