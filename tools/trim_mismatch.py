#!/usr/bin/env python3
"""Filter trim under mismatch"""

import argparse
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import kit  # noqa: E402
import runner  # noqa: E402
import trim_measure  # noqa: E402
import trim_study  # noqa: E402
from adapt_measure import mismatch_header  # noqa: E402

FIRST_SEED = 101
# the filter's draw takes a seed of its own, this far from the timer's
FILTER_SEED_OFFSET = 1000


def worst_error(errors):
    """Largest magnitude among the pole errors, in percent."""
    values = [float(value) for value in errors]
    if not values:
        raise ValueError("no pole errors")
    if any(value != value or value in (float("inf"), float("-inf")) for value in values):
        raise ValueError("a pole error is not a finite number")
    return max(abs(value) for value in values)


def with_header(setting, folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(text)
    return dict(setting, SIGNOFF_HEADER=str(path))


def main():
    parser = argparse.ArgumentParser(description="trim found and filter poles over fixed-seed mismatch samples")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--out", default="build/trim_mismatch")
    args = parser.parse_args()
    if args.samples < 1:
        raise ValueError("at least one sample")
    runner.PREFIX = "mismatch"
    work = (ROOT / args.out / args.corner).resolve()
    setting = trim_study.setting_for(args.corner, work)
    header = pathlib.Path(setting["SIGNOFF_HEADER"]).read_text()

    # Draw the timer and the filter in decks of their own. Local mismatch is uncorrelated
    # between blocks, so each pair of draws stands for one die.
    rows = []
    for seed in range(FIRST_SEED, FIRST_SEED + args.samples):
        sample = work / f"seed{seed}"
        timer = with_header(setting, sample / "timer", mismatch_header(header, seed))
        ramps = trim_measure.rc_ramps(timer, sample / "timer")
        code = trim_study.search(ramps)
        filter_setting = with_header(setting, sample / "filter",
                                     mismatch_header(header, seed + FILTER_SEED_OFFSET))
        low, band = trim_measure.filter_poles(filter_setting, sample / "filter", code)
        low_error = 100 * (low / trim_study.TARGETS_HZ[0][0] - 1)
        band_error = 100 * (band / trim_study.TARGETS_HZ[0][1] - 1)
        rows.append((seed, code, ramps[code], low_error, band_error))
        runner.say(f"seed {seed}: trim {code}, low-pass {low_error:+.1f} %, band {band_error:+.1f} %")

    print(f"\ncorner {args.corner}, {args.samples} mismatch samples")
    print("seed  trim  ramp_ns  lp_error_pct  band_error_pct")
    for seed, code, ramp, low_error, band_error in rows:
        print(f"{seed:4d} {code:5d} {ramp * 1e9:8.1f} {low_error:13.1f} {band_error:15.1f}")
    worst = worst_error([row[3] for row in rows] + [row[4] for row in rows])
    print(f"worst_pole_error_pct = {worst:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runner.BenchError, ValueError) as error:
        print(f"[mismatch] failed: {error}", file=sys.stderr)
        sys.exit(1)
