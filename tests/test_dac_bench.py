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
    text = BENCH.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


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
