#!/usr/bin/env python3
"""CITRAL detector square-law fit"""

import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import adapt_measure  # noqa: E402
import lane_measure  # noqa: E402
import runner  # noqa: E402
from model.adapt import square_law  # noqa: E402
from model.blocks import read_detector  # noqa: E402
from runner import environment, say  # noqa: E402


def write_detector(vin, iout, path):
    with open(path, "w") as handle:
        handle.write("vin_v,iout_a\n")
        for row in zip(vin, iout):
            handle.write(",".join("%.9e" % value for value in row) + "\n")


def fit(vin, iout, folder):
    """The model's square-law fit of a sweep, read back from the file that the model reads."""
    path = pathlib.Path(folder) / "detector.csv"
    write_detector(vin, iout, path)
    return square_law(*read_detector(path))


def main():
    runner.PREFIX = "detector"
    started = time.time()
    try:
        setting = environment()
        work = pathlib.Path(setting["SIGNOFF_DIR"])

        # Sweep detector 1 and fit it as the model does
        vin, iout = adapt_measure.detector_sweep(setting, work / "detector")
        result = fit(vin, iout, work)
        say(f"square law {result['coefficient_a_per_v2'] * 1e6:.1f} uA/V2 over +-{result['range_v'] * 1e3:.0f} mV, "
            f"largest deviation {result['error_db']:.3f} dB")
        figures = {
            "detector_fit_error_db": result["error_db"],
            "detector_coefficient_ua_per_v2": result["coefficient_a_per_v2"] * 1e6,
            "detector_offset_ua": result["offset_a"] * 1e6,
        }
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
        figures["wall_seconds"] = time.time() - started
    except Exception as error:  # every failure must end the bench non-zero
        print(f"[detector] failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(lane_measure.text_figures(figures), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
