"""Balance study over corners."""

import argparse
import copy
import json
import math
import pathlib
import sys

import numpy as np

from . import channel, eye, gain_search
from . import corner as corner_model
from .blocks import CTLE_CODES, Measurements
from .chain import Chain
from .prbs import prbs7

POLE_LP = 0.2
COUPLING_HZ = 1e6
SCALES = np.arange(0.8, 1.4 + 1e-9, 0.0025)


def log(message):
    print(f"balance_study: {message}", flush=True)


def pole_response(bit_rate, gain, poles, coupling_hz=COUPLING_HZ):
    """AC-coupled chain of first-order poles, poles in units of the bit rate."""
    def response(freq):
        freq = np.asarray(freq, dtype=float)
        value = gain * (1j * freq / coupling_hz) / (1 + 1j * freq / coupling_hz)
        for pole in poles:
            value = value / (1 + 1j * freq / (pole * bit_rate))
        return value
    return response


def power_ratio(response, lowpass, band, bit_rate, points=20001, top=8.0):
    """P_LPF / P_band of random NRZ through response, as Balance.spectrum_ratio."""
    freq = np.linspace(1.0 / points, top, points) * bit_rate
    shape = np.sinc(freq / bit_rate) ** 2 * np.abs(response(freq)) ** 2
    low = np.trapezoid(shape * np.abs(lowpass(freq)) ** 2, freq)
    high = np.trapezoid(shape * np.abs(band(freq)) ** 2, freq)
    return float(low / high)


def tap_response(measurements, length_m, code, gain, tap):
    """Photocurrent to the detector tap, through the channel."""
    frontend, ctle = measurements.frontend, measurements.ctle[code]
    postamp = measurements.postamp[gain]
    if tap == "postamp":
        return lambda freq: channel.transfer(freq, length_m) * frontend(freq) * ctle(freq) * postamp(freq)
    if tap == "ctle":
        return lambda freq: channel.transfer(freq, length_m) * frontend(freq) * ctle(freq)
    raise ValueError(f"unknown tap {tap}")


def load_case(model_path, measure_dir):
    """Eye optimum, chosen gain and block responses of one corner."""
    result = json.loads(pathlib.Path(model_path).read_text())
    measurements = Measurements(measure_dir)
    if str(measurements.scalars["corner"]) != str(result["corner"]):
        raise ValueError(f"{measure_dir} is not corner {result['corner']}")
    return result, measurements


def flat(freq):
    return np.ones_like(np.asarray(freq, dtype=float)) + 0j


def ratios_by_code(measurements, result, length, design):
    """P_LPF / P_band at every code for one filter design.

    An idealised low-pass carries the sinc2 gain of its band path, found on a
    flat chain, so that a scale of one is the sinc2 condition.
    """
    bit_rate = float(result["bit_rate"])
    gain = result["lengths"][str(length)]["gain"]
    if design == "measured":
        lowpass, band = measurements.filter_lp[gain], measurements.filter_band[gain]
        tap = "postamp"
    else:
        band = pole_response(bit_rate, 1.0, design["band_poles"])
        unit = pole_response(bit_rate, 1.0, [POLE_LP])
        gain_sinc2 = 1 / math.sqrt(power_ratio(flat, unit, band, bit_rate))
        lowpass = pole_response(bit_rate, gain_sinc2, [POLE_LP])
        tap = design["tap"]
    return [power_ratio(tap_response(measurements, length, code, gain, tap), lowpass, band, bit_rate)
            for code in range(CTLE_CODES)]


def distances_at(table, scale):
    """Distance of the settled code from the optimum at every case for one gain scale."""
    return {name: gain_search.settled(ratios, scale) - optimum for name, (ratios, optimum) in table.items()}


def best_scale(table, scales=SCALES):
    """Scale with the smallest worst distance, and the distances there."""
    best = None
    for scale in scales:
        distances = distances_at(table, scale)
        worst = max(abs(value) for value in distances.values())
        if best is None or worst < best[0] - 1e-12:
            best = (worst, float(scale), distances)
    return best


def study(cases, designs):
    """Worst distance of each design, with its own gain scale at each length.

    Each length runs at its own postamplifier gain, which has its own
    low-pass gain, so the scale is searched per length.
    """
    rows = []
    for label, design in designs:
        row = {"design": label, "worst_codes": 0.0, "scales": {}, "distances": {}}
        for length in (10, 50):
            table = {}
            for result, measurements in cases:
                record = result["lengths"][str(length)]
                table[result["corner"]] = (ratios_by_code(measurements, result, length, design),
                                           record["optimum_code"])
            worst, scale, distances = best_scale(table)
            row["worst_codes"] = max(row["worst_codes"], worst)
            row["scales"][length] = scale
            row["distances"][length] = distances
        reference = "the drawn G" if design == "measured" else "the sinc2 gain"
        log(f"{label}: worst {row['worst_codes']:.2f} codes; "
            + "; ".join(f"{length} m at {row['scales'][length]:.4f} x {reference}: "
                        + ", ".join(f"{name} {value:+.2f}" for name, value in row["distances"][length].items())
                        for length in (10, 50)))
        rows.append(row)
    return rows


def eye_optimum(measurements, result, length):
    """Eye-height optimum of a chain, each code at its own centre, as the model picks it."""
    bit_rate = float(result["bit_rate"])
    gain = result["lengths"][str(length)]["gain"]
    chain = Chain(measurements)
    bits = prbs7(127)
    heights = [corner_model._eye_entry(chain, bits, length, code, gain, bit_rate)[0]["eye_mv"] / 1e3
               for code in range(CTLE_CODES)]
    return eye.optimum_code(heights), heights


def swapped(base, other, block):
    """Measurements of base with one block taken from other."""
    hybrid = copy.copy(base)
    names = {"filter": ("filter_lp", "filter_band")}.get(block, (block,))
    for name in names:
        setattr(hybrid, name, getattr(other, name))
    return hybrid


def decompose(cases, reference):
    """Optimum and balance of the reference corner with one block of another corner at a time."""
    base_result, base = next(case for case in cases if case[0]["corner"] == reference)
    for result, measurements in cases:
        if result["corner"] == reference:
            continue
        for block in ("none", "frontend", "ctle", "postamp", "filter", "all"):
            if block == "none":
                hybrid = base
            elif block == "all":
                hybrid = measurements
            else:
                hybrid = swapped(base, measurements, block)
            for length in (10, 50):
                optimum, _ = eye_optimum(hybrid, base_result, length)
                ratios = ratios_by_code(hybrid, base_result, length, "measured")
                crossing = gain_search.crossing(ratios, 1.0)
                what = {"none": "no block", "all": "every block"}.get(block, f"the {block}")
                log(f"{reference} with {what} of {result['corner']}, {length} m: optimum {optimum}, "
                    f"balance crossing {crossing:.2f}, code minus optimum "
                    f"{gain_search.settled(ratios, 1.0) - optimum:+.2f}")


def designs_to_search():
    """The drawn filters, then one or two band poles at either tap."""
    designs = [("measured filters", "measured")]
    for tap in ("postamp", "ctle"):
        for pole in np.arange(0.25, 2.0 + 1e-9, 0.05):
            for second in (None, 1.0, 2.0):
                poles = [round(float(pole), 2)] + ([second] if second else [])
                label = f"{tap} tap, band poles " + " and ".join(f"{value:g}" for value in poles) + " Rb"
                designs.append((label, {"tap": tap, "band_poles": poles}))
    return designs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Balance against the eye optimum over corners")
    parser.add_argument("cases", nargs="+", help="pairs of model.json and measurement folder")
    parser.add_argument("--json", help="write the rows here")
    parser.add_argument("--decompose", metavar="CORNER",
                        help="swap each block of the other corners into this one instead of searching")
    arguments = parser.parse_args(argv)
    if len(arguments.cases) % 2:
        parser.error("give a measurement folder after every model.json")
    pairs = zip(arguments.cases[::2], arguments.cases[1::2])
    cases = [load_case(model_path, measure_dir) for model_path, measure_dir in pairs]
    for result, _ in cases:
        log(f"{result['corner']}: optimum codes {result['optimum_codes']}, "
            f"balance codes {result['balance_codes']}")
    if arguments.decompose:
        decompose(cases, arguments.decompose)
        return 0
    rows = study(cases, designs_to_search())
    if arguments.json:
        pathlib.Path(arguments.json).write_text(json.dumps(rows, indent=1))
    best = min(rows, key=lambda row: row["worst_codes"])
    log(f"best over both lengths: {best['design']}, worst {best['worst_codes']:.2f} codes")
    for length in (10, 50):
        best = min(rows, key=lambda row: max(abs(value) for value in row["distances"][length].values()))
        worst = max(abs(value) for value in best["distances"][length].values())
        log(f"best at {length} m alone: {best['design']}, worst {worst:.2f} codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
