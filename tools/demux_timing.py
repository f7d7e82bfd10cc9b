#!/usr/bin/env python3
"""Demultiplexer output timing"""

import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import kit  # noqa: E402
from model import prbs  # noqa: E402

UI = 0.8e-9
CLOCK_EDGE = 50e-12
STEP = "2p"
BITS = 200
START = 20e-9
SWING = 0.1
COMMON_MODE = 1.3
BYTES = [f"byte{bit}" for bit in range(8)]


def slicer_inputs(bits):
    """Differential PRBS7 at the slicer, each bit centred on a rising clock edge."""
    points = {"inp": [], "inm": []}
    for index, bit in enumerate(bits):
        level = SWING / 2 if bit else -SWING / 2
        begin = index * UI - UI / 2 + CLOCK_EDGE
        end = begin + UI - CLOCK_EDGE
        for time in (max(begin, 0.0), end):
            points["inp"].append(f"{time:.6g} {COMMON_MODE + level:.4g}")
            points["inm"].append(f"{time:.6g} {COMMON_MODE - level:.4g}")
    return {node: " ".join(values) for node, values in points.items()}


def deck(corner):
    vdd = kit.CORNERS[corner]["vdd"]
    inputs = slicer_inputs(prbs.prbs7(BITS))
    stop = BITS * UI
    lines = [f"CITRAL demultiplexer output timing at {corner}", kit.header(corner),
             f".include {ROOT / 'ip' / 'slicer.spice'}",
             f".include {ROOT / 'ip' / 'clock_buffer.spice'}",
             f".include {ROOT / 'ip' / 'demux.spice'}",
             f"vsupd vddd 0 dc {vdd}",
             f"vrstb rstb_drive 0 pwl(0 0 1n 0 1.1n {vdd})",
             "rrstb rstb_drive rstb 1k",
             f"vclock clock_drive 0 pulse(0 {vdd} {-CLOCK_EDGE / 2:.4g} {CLOCK_EDGE} {CLOCK_EDGE} "
             f"{UI / 2 - CLOCK_EDGE:.4g} {UI})",
             "rclock clock_drive clk_in 50",
             f"vinp inp 0 pwl({inputs['inp']})",
             f"vinm inm 0 pwl({inputs['inm']})",

             # Wire the blocks as the lane does
             "xclock clk_in clk_bit rstb vddd 0 clock_buffer",
             "xslicer inp inm clk_bit q qb vddd 0 slicer",
             f"xdemux q clk_bit rstb {' '.join(BYTES)} word_clk vddd 0 demux",
             "cwire_q q 0 6f",
             "cwire_clk clk_bit 0 25f",

             # Load the outputs as the logic does
             *[f"c{name} {name} 0 10f" for name in BYTES + ["word_clk"]],
             f".tran {STEP} {stop:.6g} 0 {STEP}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata demux.txt v(word_clk) {' '.join(f'v({name})' for name in BYTES)}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(time, wave, level):
    """Times at which `wave` crosses `level` either way."""
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def read_wave(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform at {path}")
    data = np.genfromtxt(path, names=True)
    names = [f"v{name}" for name in ["word_clk"] + BYTES]
    if data.dtype.names is None or not {"time", *names} <= set(data.dtype.names):
        raise ValueError(f"waveform {path} lacks time, word_clk or a byte column")
    columns = [data[name] for name in ["time"] + names]
    if len(columns[0]) < 2 or not all(np.all(np.isfinite(column)) for column in columns):
        raise ValueError(f"waveform {path} is empty or garbled")
    return columns[0], columns[1], columns[2:]


def output_delays(time, word_clk, outputs, vdd, after=START):
    """Earliest and latest byte change after the word_clk edge before it, in seconds."""
    level = vdd / 2
    edges = crossings(time, word_clk, level)
    edges = edges[edges > after]
    if edges.size < 4:
        raise ValueError("word_clk has fewer than four edges in the measured window")
    delays = []
    for bit, output in enumerate(outputs):
        changes = crossings(time, output, level)
        changes = changes[changes > edges[0]]
        if changes.size < 2:
            raise ValueError(f"byte{bit} does not toggle in the measured window")
        before = edges[np.searchsorted(edges, changes) - 1]
        delays.extend(changes - before)
    delays = np.array(delays)

    # Refuse a change near an edge, where the edge it follows is in doubt
    half_word = np.min(np.diff(edges))
    if delays.min() < half_word / 4 or delays.max() > 3 * half_word / 4:
        raise ValueError("a byte changes within a quarter word of a word_clk edge")
    return float(delays.min()), float(delays.max())


def measure(corner, folder):
    folder = pathlib.Path(folder) / corner
    print(f"simulating the demultiplexer at {corner}, {BITS} bits", flush=True)
    kit.run(deck(corner), folder, "demux")
    time, word_clk, outputs = read_wave(folder / "demux.txt")
    return output_delays(time, word_clk, outputs, kit.CORNERS[corner]["vdd"])


def main():
    kit.add_crossed_corners()
    parser = argparse.ArgumentParser(description="byte0 to byte7 against the word_clk edge before them")
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default="build/demux_timing")
    args = parser.parse_args()
    found = {}
    for corner in args.corner or ["ff", "ss"]:
        found[corner] = measure(corner, args.out)
        earliest, latest = found[corner]
        print(f"{corner}: byte change {earliest * 1e9:.3f} to {latest * 1e9:.3f} ns after each word_clk edge",
              flush=True)

    # Round the window outward to the picosecond
    earliest = math.floor(min(low for low, _ in found.values()) * 1e12) / 1e3
    latest = math.ceil(max(high for _, high in found.values()) * 1e12) / 1e3
    print(f"byte_in input delay over {' and '.join(found)}: min {earliest:.3f} ns, max {latest:.3f} ns")


if __name__ == "__main__":
    main()
