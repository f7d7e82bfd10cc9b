#!/usr/bin/env python3
"""Inverter delay table"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTH = 0.15
NFET_WIDTH = 1.0
RATIOS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0)
PERIOD = 2e-9
COLUMNS = ("wp_over_wn", "wn_um", "wp_um", "tplh_ps", "tphl_ps", "fo4_ps", "rise_ps", "fall_ps")


def inverter(name, node_in, node_out, wn, wp):
    def device(kind, width, rail):
        area = width * 0.29
        perim = 2 * (width + 0.29)
        return (f"X{name}{kind} {node_out} {node_in} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 "
                f"w={width:g} l={LENGTH} ad={area:.4g} as={area:.4g} pd={perim:.4g} ps={perim:.4g}")
    return device("n", wn, "0") + "\n" + device("p", wp, "vdd") + "\n"


def fo4_deck(corner, wn, wp):
    vdd = kit.CORNERS[corner]["vdd"]
    deck = [f"FO4 inverter delay wn={wn:g} wp={wp:g}", kit.header(corner),
            f"vsup vdd 0 {vdd}",
            f"vsrc src 0 pulse(0 {vdd} 0.2n 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})"]

    # shape the input edge with two stages of the same inverter
    deck.append(inverter("a", "src", "shape", wn, wp))
    deck.append(inverter("b", "shape", "in", wn, wp))
    deck.append(inverter("dut", "in", "out", wn, wp))

    # load with four copies, each with its own fanout of four
    for k in range(4):
        deck.append(inverter(f"l{k}", "out", f"far{k}", wn, wp))
        for m in range(4):
            deck.append(inverter(f"f{k}{m}", f"far{k}", f"end{k}{m}", wn, wp))
    deck.append(f".tran 0.5p {2 * PERIOD + 0.2e-9:.4g}")
    deck.append(".control\nset wr_singlescale\nset wr_vecnames\nrun\nlinearize\n"
                "wrdata wave.txt in out\n.endc\n.end\n")
    return "\n".join(deck)


def crossing(time, wave, level, rising, after):
    """First time after `after` at which `wave` crosses `level` in the given direction."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not np.all(np.isfinite(wave)):
        raise ValueError("waveform is empty or garbled")
    above = wave > level
    step = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    index = np.nonzero(step & (time[1:] > after))[0]
    if index.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    k = index[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def measure(time, node_in, node_out, vdd, after=0.0):
    """Delays and 20-80 % edges of an inverting stage, in seconds."""
    half = vdd / 2
    in_rise = crossing(time, node_in, half, True, after)
    out_fall = crossing(time, node_out, half, False, in_rise)
    in_fall = crossing(time, node_in, half, False, out_fall)
    out_rise = crossing(time, node_out, half, True, in_fall)
    fall_start = crossing(time, node_out, 0.8 * vdd, False, in_rise)
    fall_end = crossing(time, node_out, 0.2 * vdd, False, fall_start)
    rise_start = crossing(time, node_out, 0.2 * vdd, True, in_fall)
    rise_end = crossing(time, node_out, 0.8 * vdd, True, rise_start)
    result = {
        "tphl": out_fall - in_rise,
        "tplh": out_rise - in_fall,
        "fall": fall_end - fall_start,
        "rise": rise_end - rise_start,
    }
    if min(result.values()) <= 0:
        raise ValueError("negative delay or edge, the input is not an inverter response")
    return result


def read_wave(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform at {path}")
    data = np.genfromtxt(path, names=True)
    if data.dtype.names is None or not {"time", "in", "out"} <= set(data.dtype.names):
        raise ValueError(f"waveform {path} lacks time, in and out columns")
    return data["time"], data["in"], data["out"]


def table(corner, folder):
    vdd = kit.CORNERS[corner]["vdd"]
    rows = []
    for ratio in RATIOS:
        wp = round(NFET_WIDTH * ratio, 3)
        print(f"simulating FO4 at {corner}, Wp/Wn {ratio:g}", flush=True)
        run_folder = pathlib.Path(folder) / "runs" / corner / f"ratio_{ratio:g}"
        kit.run(fo4_deck(corner, NFET_WIDTH, wp), run_folder)
        time, node_in, node_out = read_wave(run_folder / "wave.txt")
        found = measure(time, node_in, node_out, vdd, after=PERIOD / 2)
        rows.append((ratio, NFET_WIDTH, wp, found["tplh"] * 1e12, found["tphl"] * 1e12,
                     (found["tplh"] + found["tphl"]) * 0.5e12, found["rise"] * 1e12, found["fall"] * 1e12))
    return rows


def main():
    parser = argparse.ArgumentParser(description="FO4 delay and edges of an L 0.15 inverter against Wp/Wn")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default="build/delay")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    rows = table(args.corner, out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{args.corner}.csv"
    with path.open("w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.4g}" for value in row) + "\n")
    print(f"table in {path}")


if __name__ == "__main__":
    main()
