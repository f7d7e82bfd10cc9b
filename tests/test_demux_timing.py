"""Demultiplexer output timing"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import demux_timing  # noqa: E402

VDD = 1.8
EDGE = 40e-12
HALF_WORD = 6.4e-9


def ramp_wave(time, changes, start_high=False):
    """Logic wave with linear edges centred on each change time."""
    level = np.full(time.shape, VDD if start_high else 0.0)
    for change in changes:
        before = level[np.searchsorted(time, change - EDGE)]
        after = VDD - before
        fraction = np.clip((time - change) / EDGE + 0.5, 0.0, 1.0)
        level = np.where(time >= change - EDGE / 2, before + (after - before) * fraction, level)
    return level


def waves(delays_by_byte):
    """word_clk with edges every half word and each byte changing after given edges."""
    time = np.arange(0.0, 80e-9, 1e-12)
    edges = [demux_timing.START + 1e-9 + k * HALF_WORD for k in range(8)]
    word_clk = ramp_wave(time, edges)
    outputs = []
    for delays in delays_by_byte:
        changes = [edges[k] + delay for k, delay in enumerate(delays)]
        outputs.append(ramp_wave(time, changes))
    return time, word_clk, outputs


def test_known_window():
    print("checking a window of 3.215 to 3.270 ns spread over two bytes", flush=True)
    delays = [[3.240e-9] * 7 for _ in range(8)]
    delays[2][3] = 3.215e-9
    delays[5][4] = 3.270e-9
    time, word_clk, outputs = waves(delays)
    earliest, latest = demux_timing.output_delays(time, word_clk, outputs, VDD)
    assert earliest == pytest.approx(3.215e-9, abs=0.5e-12)
    assert latest == pytest.approx(3.270e-9, abs=0.5e-12)


def test_window_in_the_other_order():
    print("checking the same window with the earliest and latest bytes swapped", flush=True)
    delays = [[3.240e-9] * 7 for _ in range(8)]
    delays[5][3] = 3.215e-9
    delays[2][4] = 3.270e-9
    time, word_clk, outputs = waves(delays)
    earliest, latest = demux_timing.output_delays(time, word_clk, outputs, VDD)
    assert earliest == pytest.approx(3.215e-9, abs=0.5e-12)
    assert latest == pytest.approx(3.270e-9, abs=0.5e-12)


def test_change_near_an_edge_fails():
    for late in (HALF_WORD + 0.3e-9, HALF_WORD - 0.3e-9):
        delays = [[3.240e-9] * 7 for _ in range(8)]
        delays[0][2] = late
        time, word_clk, outputs = waves(delays)
        with pytest.raises(ValueError, match="within a quarter word"):
            demux_timing.output_delays(time, word_clk, outputs, VDD)


def test_byte_that_never_toggles_fails():
    time, word_clk, outputs = waves([[3.240e-9] * 7 for _ in range(8)])
    outputs[6] = np.zeros_like(time)
    with pytest.raises(ValueError, match="byte6 does not toggle"):
        demux_timing.output_delays(time, word_clk, outputs, VDD)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        demux_timing.read_wave(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("time v(word_clk) v(byte0)\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(ValueError, match="lacks"):
        demux_timing.read_wave(short)
    names = ["time", "v(word_clk)"] + [f"v(byte{bit})" for bit in range(8)]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" ".join(names) + "\n" + " ".join(["0"] * 10) + "\n" + " ".join(["nan"] * 10) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        demux_timing.read_wave(garbled)


def test_deck_wires_the_lane_blocks_and_loads():
    print("writing the ss deck", flush=True)
    deck = demux_timing.deck("ss")
    assert "xclock clk_in clk_bit rstb vddd 0 clock_buffer" in deck
    assert "xslicer inp inm clk_bit q qb vddd 0 slicer" in deck
    assert "xdemux q clk_bit rstb byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 word_clk vddd 0 demux" in deck
    for name in demux_timing.BYTES + ["word_clk"]:
        assert f"c{name} {name} 0 10f" in deck
    assert "vsupd vddd 0 dc 1.71" in deck
    assert f".tran {demux_timing.STEP}" in deck and deck.count(demux_timing.STEP) >= 2
