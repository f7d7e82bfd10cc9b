"""Low-pass gain that puts the balance on the eye optimum over corners."""

import argparse
import json
import pathlib
import sys

import numpy as np

SCALES = np.arange(0.9, 1.1 + 1e-9, 0.0005)


def crossing(ratios, scale):
    """Fractional code where scale^2 * P_LPF/P_band falls through one.

    Below the first code it is -0.5 and beyond the last it is the last code
    plus 0.5, the end stops that the loop settles against.
    """
    scaled = np.asarray(ratios, dtype=float) * scale ** 2
    below = np.flatnonzero(scaled < 1)
    if below.size == 0:
        return len(scaled) - 0.5
    code = int(below[0])
    if code == 0:
        return -0.5
    return code - 1 + (scaled[code - 1] - 1) / (scaled[code - 1] - scaled[code])


def settled(ratios, scale):
    """Code that the loop settles on for a balance crossing.

    The loop dithers between the two codes around the crossing and settles
    on the lower one, so the estimate is half a code below the crossing,
    held inside the code range.
    """
    return min(max(crossing(ratios, scale) - 0.5, 0.0), len(ratios) - 1.0)


def search(corners):
    """Scale of the low-pass gain with the smallest worst distance from settled code to optimum.

    corners maps a name to (ratios by code, optimum code). Returns the scale
    and the distance at each corner.
    """
    if not corners:
        raise ValueError("no corners to search over")
    best = None
    for scale in SCALES:
        distances = {name: settled(ratios, scale) - optimum
                     for name, (ratios, optimum) in corners.items()}
        worst = max(abs(value) for value in distances.values())
        if best is None or worst < best[0] - 1e-12:
            best = (worst, float(scale), distances)
    return best[1], best[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Low-pass gain for the balance at the optimum")
    parser.add_argument("models", nargs="+", help="model.json of each corner")
    arguments = parser.parse_args(argv)
    results = [json.loads(pathlib.Path(path).read_text()) for path in arguments.models]
    for length in ("10", "50"):
        corners = {}
        for result in results:
            record = result["lengths"][length]
            ratios = [row["ratio_random"] for row in record["balance"]]
            corners[result["corner"]] = (ratios, record["optimum_code"])
        scale, distances = search(corners)
        print(f"{length} m: low-pass gain x {scale:.4f}, settled code minus optimum "
              + ", ".join(f"{name} {value:+.2f}" for name, value in distances.items()))
        for result in results:
            gain = result["lengths"][length]["lowpass_gain"]
            print(f"  {result['corner']}: measured {gain:.4f}, new {gain * scale:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
