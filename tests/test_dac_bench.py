"""DAC range bench threshold tests"""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

BENCH = ROOT / "benches" / "dac.sp"


def control_section():
    """The bench's threshold searches, without the steps that read the front end's own nodes."""
    text = BENCH.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    control = text[start:end]
    drops = control.index("* Read the switch drops")
    control = control[:drops] + control[control.index("* Find the threshold at code 0"):]
    steps = control.index("* Step the code across the three carries")
    return control[:steps] + ".endc"


def step_deck(replace=None):
    """The bench at tt with only its code steps, and any lines replaced."""
    title, body = BENCH.read_text().split("\n", 1)
    start = body.index(".control")
    steps = body.index("* Step the code across the three carries")
    body = body[:start] + ".control\nset num_threads=1\n" + body[steps:]
    for old, new in (replace or {}).items():
        if old not in body:
            raise ValueError(f"the bench has no line {old!r}")
        body = body.replace(old, new)
    cells = "\n".join(f".include {ROOT / 'ip' / f'{cell}.spice'}" for cell in ("bias", "rx_frontend", "ctle"))
    return f"{title}\n{kit.header('tt')}{cells}\n{body}"


def step_figures(log):
    figures = dict((key, float(value)) for key, value in re.findall(r"^(dac_\w+) = (\S+)$", log, re.M))
    steps = re.findall(r"^step at (\d+) ns: code (\S+) to (\S+) switched (\S+) to (\S+)", log, re.M)
    return figures, [(int(start), float(before), float(after)) for start, before, after, _, _ in steps]


def run_stand_in(tmp_path, step, pedestal, slope):
    # A linear front end whose output crosses the replica level where the
    # photocurrent equals the DAC current less the pedestal.
    deck = f"""DAC threshold stand-in
.param code=255
iphoto 0 diode dc 0
rsense diode 0 1
btia tia_out 0 v = 0.9 + {slope}*(v(diode) - ({step}*code - {pedestal}))
vreplica rep_out 0 0.9
{control_section()}
.end
"""
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    (tmp_path / "stand_in.sp").write_text(deck)
    print(f"running the DAC bench's measurement on a {step * 1e6:g} uA step stand-in")
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(dac_\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@pytest.mark.parametrize("slope", [-1000.0, 1000.0])
def test_known_range_in_both_polarities(tmp_path, slope):
    figures, _ = run_stand_in(tmp_path, 2e-6, 64e-6, slope)
    assert figures["dac_top_ua"] == pytest.approx(446, abs=0.5)
    assert figures["dac_bottom_ua"] == pytest.approx(-64, abs=0.3)
    assert figures["dac_step_ua"] == pytest.approx(2.0, abs=0.005)


def test_smaller_step_reads_smaller(tmp_path):
    figures, _ = run_stand_in(tmp_path, 1e-6, 40e-6, -1000.0)
    assert figures["dac_top_ua"] == pytest.approx(215, abs=0.5)
    assert figures["dac_step_ua"] == pytest.approx(1.0, abs=0.005)


def test_top_out_of_sweep_prints_no_figure(tmp_path):
    figures, output = run_stand_in(tmp_path, 3e-6, 64e-6, -1000.0)
    assert "dac_top_ua" not in figures and "dac_step_ua" not in figures
    assert "error: no threshold" in output


def test_steps_read_the_codes_they_drive():
    print("running the bench's code steps at tt")
    log = kit.run(step_deck(), ROOT / "build" / "tests" / "dac_steps" / "plain")
    figures, steps = step_figures(log)
    print(f"glitch {figures['dac_glitch_cells']:.3f} cells")
    assert steps == [(8, 95, 96), (24, 127, 128), (40, 159, 160)]
    assert 0 <= figures["dac_glitch_cells"] <= 1


def test_late_top_bit_shows_as_a_glitch():
    # With dac7 1 ns late the code passes through 0 on its way from 127 to 128, so three
    # cells and 31 units leave and the step glitches by about four cells.
    print("running the code steps with dac7 1 ns late")
    late = {"vdac7 dac7_drive 0 dc {vdd*floor(code/128)} pwl(0 0 24n 0 24.1n {vdd})":
            "vdac7 dac7_drive 0 dc {vdd*floor(code/128)} pwl(0 0 25n 0 25.1n {vdd})"}
    log = kit.run(step_deck(late), ROOT / "build" / "tests" / "dac_steps" / "late")
    figures, steps = step_figures(log)
    print(f"glitch {figures['dac_glitch_cells']:.3f} cells")
    assert figures["dac_glitch_cells"] == pytest.approx(127 / 32, abs=0.05)
