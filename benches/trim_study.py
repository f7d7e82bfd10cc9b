#!/usr/bin/env python3
"""Filter trim study"""

import argparse
import math
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402
import runner  # noqa: E402
import trim_measure  # noqa: E402

CELLS = ("bias", "rx_frontend", "ctle", "postamp", "slicer", "clock_buffer", "demux", "adapt_filter",
         "rc_timer", "power_detector", "adapt_comparator")
WORD_PERIOD_S = 12.8e-9
EXPECTED_COUNT = 200
LIMIT_COUNT = 1023
TARGETS_HZ = {0: (250e6, 625e6), 1: (125e6, 312.5e6)}


def word_count(ramp_s):
    """word_clk periods from start to done, at most the logic's limit."""
    return min(LIMIT_COUNT, math.ceil(ramp_s / WORD_PERIOD_S))


def search(ramps):
    """Successive approximation on the ramp times, then the closer of k and k+1."""
    code = 0
    for bit in (3, 2, 1, 0):
        if word_count(ramps[code | 1 << bit]) <= EXPECTED_COUNT:
            code |= 1 << bit
    if code < 15:
        here = abs(word_count(ramps[code]) - EXPECTED_COUNT)
        above = abs(word_count(ramps[code + 1]) - EXPECTED_COUNT)
        if above < here:
            code += 1
    return code


def setting_for(corner, work):
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(kit.header(corner))
    netlist = work / "cells.spice"
    netlist.write_text("\n".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(work),
            "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(kit.CORNERS[corner]["vdd"]),
            "SIGNOFF_TEMP": str(kit.CORNERS[corner]["temp"])}


def main():
    kit.add_crossed_corners()
    parser = argparse.ArgumentParser(description="rc_timer ramps, the trim found and the filter poles there")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default="build/trim")
    args = parser.parse_args()
    runner.PREFIX = "trim"
    work = (ROOT / args.out / args.corner).resolve()
    setting = setting_for(args.corner, work)

    # Time the ramps and run the search
    ramps = trim_measure.rc_ramps(setting, work / "ramps")
    code = search(ramps)
    runner.say(f"{args.corner}: trim {code}, ramp {ramps[code] * 1e9:.1f} ns, "
               f"{word_count(ramps[code])} word_clk periods")

    # Measure both poles at the trim found, at both rates
    rows = []
    for half, (low_target, band_target) in TARGETS_HZ.items():
        low, band = trim_measure.filter_poles(setting, work / f"poles_half{half}", code, half)
        rows.append((half, low, 100 * (low / low_target - 1), band, 100 * (band / band_target - 1)))

    print(f"\ncorner {args.corner}, trim {code}")
    print("trim  ramp_ns  count")
    for trim, ramp in enumerate(ramps):
        print(f"{trim:4d} {ramp * 1e9:8.1f} {word_count(ramp):6d}")
    print("half  lp_mhz  lp_error_pct  band_mhz  band_error_pct")
    for half, low, low_error, band, band_error in rows:
        print(f"{half:4d} {low / 1e6:7.1f} {low_error:13.1f} {band / 1e6:9.1f} {band_error:15.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runner.BenchError, ValueError) as error:
        print(f"[trim] failed: {error}", file=sys.stderr)
        sys.exit(1)
