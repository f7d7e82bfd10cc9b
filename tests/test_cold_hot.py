"""Temperature move of the lane bench's header"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from runner import BenchError  # noqa: E402


def write_header(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}


def test_moves_the_temperature(tmp_path):
    print("moving a header from 27 C to -20 C")
    setting = write_header(tmp_path, ".option seed=1\n.temp 27\n.param vdd=1.8\n")
    moved = lane.at_temperature(setting, tmp_path / "cold", -20)
    lines = pathlib.Path(moved["SIGNOFF_HEADER"]).read_text().splitlines()
    assert lines == [".option seed=1", ".temp -20", ".param vdd=1.8"]
    assert moved["SIGNOFF_TEMP"] == "-20"
    assert setting["SIGNOFF_TEMP"] == "27"
    assert pathlib.Path(setting["SIGNOFF_HEADER"]).read_text().count(".temp 27") == 1


def test_header_without_temperature_fails(tmp_path):
    print("refusing a header with no .temp line")
    setting = write_header(tmp_path, ".param vdd=1.8\n")
    with pytest.raises(BenchError):
        lane.at_temperature(setting, tmp_path / "hot", 85)


def test_header_with_two_temperatures_fails(tmp_path):
    print("refusing a header with two .temp lines")
    setting = write_header(tmp_path, ".temp 27\n.temp 85\n")
    with pytest.raises(BenchError):
        lane.at_temperature(setting, tmp_path / "hot", 85)
