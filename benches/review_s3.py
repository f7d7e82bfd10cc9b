#!/usr/bin/env python3
"""CITRAL adaptation comparator decisions"""

import pathlib
import resource
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import adapt_measure  # noqa: E402
import lane_measure  # noqa: E402
from model.adapt import square_law  # noqa: E402
import runner  # noqa: E402
from runner import BenchError, environment, preamble, say, spice  # noqa: E402

INPUT_V = 0.01

# The two detectors' standing currents differ by 0.59 uA (1 sigma) in a 16-sample mismatch run at
# tt, so 2 uA, a little over 3 sigma, is split as +1 uA and -1 uA.
MISMATCH_A = 1.0e-6

# Decisions, each with its DC input on the low-pass pair and on the band pair and its mismatch.
# The first is not judged. It lets the high-impedance bias nodes settle to the charge that the
# switches pump into them, which moved the first decision by 4 mV at tt. A decision starts in the
# other swap state than the one before, so each mismatch decision is made in both.
DECISIONS = (
    ("settle", 0.0, 0.0, 0.0),
    ("up", INPUT_V, 0.0, 0.0),
    ("down", 0.0, INPUT_V, 0.0),
    ("up_mismatch", INPUT_V, 0.0, MISMATCH_A),
    ("down_mismatch", 0.0, INPUT_V, MISMATCH_A),
    ("down_mismatch_other", 0.0, INPUT_V, MISMATCH_A),
    ("up_mismatch_other", INPUT_V, 0.0, MISMATCH_A),
)
MISMATCH_UP = ("up_mismatch", "up_mismatch_other")
MISMATCH_DOWN = ("down_mismatch", "down_mismatch_other")
CASCODES = {
    "lp_top": "@m.xcompare.xklp.msky130_fd_pr__pfet_01v8",
    "band_top": "@m.xcompare.xkband.msky130_fd_pr__pfet_01v8",
    "lp_bottom": "@m.xcompare.xmklp.msky130_fd_pr__nfet_01v8",
    "band_bottom": "@m.xcompare.xmkband.msky130_fd_pr__nfet_01v8",
}


def stimulus():
    """Inputs of both filter paths and the bench's mismatch current, one setting a decision."""
    starts = [adapt_measure.word_start(index, 1) for index in range(len(DECISIONS))]
    lp = adapt_measure.stepped([entry[1] for entry in DECISIONS], starts, DECISIONS[0][1])
    band = adapt_measure.stepped([entry[2] for entry in DECISIONS], starts, DECISIONS[0][2])
    mismatch = adapt_measure.stepped([entry[3] for entry in DECISIONS], starts, DECISIONS[0][3])
    return lp, band, mismatch


def decision_deck(setting):
    vdd = float(setting["SIGNOFF_VDD"])
    netlist = adapt_measure.netlist_of(setting)
    lp, band, mismatch = stimulus()
    stop = adapt_measure.word_start(len(DECISIONS), 1)
    saves = " ".join(f"{device}[{name}]" for device in CASCODES.values() for name in ("vds", "vdsat"))
    margins = []
    for label, device in CASCODES.items():
        margins.append(f"let {label} = abs({device}[vds]) - abs({device}[vdsat])")
    deck = [preamble(setting, "CITRAL adaptation comparator decisions", lane=False),
            f"vsupa vdda 0 dc {vdd}",
            adapt_measure.control(vdd, {"en": 1, **adapt_measure.control_waveforms(vdd, len(DECISIONS))}),
            adapt_measure.adaptation_path(netlist, lp=("lp_plus", "lp_minus"),
                                          band=("band_plus", "band_minus")),
            # Hold each filter output at the filter's bias plus or minus half a DC input, which
            # the detectors square like the power of a signal
            f"vlp lp_input 0 {lp}",
            "elp_plus lp_plus common lp_input 0 0.5",
            "elp_minus lp_minus common lp_input 0 -0.5",
            f"vband band_input 0 {band}",
            "eband_plus band_plus common band_input 0 0.5",
            "eband_minus band_minus common band_input 0 -0.5",
            # Add the detectors' mismatch where their outputs meet the comparator
            f"imismatch_plus 0 i1 {mismatch}",
            f"imismatch_minus i2 0 {mismatch}",
            f".tran 0.1n {stop}",
            ".control",
            f"save all {saves}",
            "run",
            "set wr_singlescale",
            "set wr_vecnames",
            # Sign the plate difference so that positive asks for a higher code
            "let vdiff = v(xcompare.pband) - v(xcompare.plp)",
            "let plate_lp = v(xcompare.plp)",
            "let plate_band = v(xcompare.pband)",
            "let decision = v(adapt_cmp)",
            *margins,
            "linearize",
            "wrdata decisions.txt vdiff plate_lp plate_band decision " + " ".join(CASCODES),
            ".endc", ".end", ""]
    return "\n".join(deck)


def judge(vectors, vdd):
    """Decision, integrated plate voltage and cascode margin of every decision."""
    time_s = numpy.asarray(vectors["time"], dtype=float)
    results = {}
    for index, (name, *_) in enumerate(DECISIONS):
        voltage, length = adapt_measure.integrated(time_s, vectors["vdiff"], index)
        strobed = adapt_measure.word_start(index, adapt_measure.WORDS) + adapt_measure.CLOCK_TO_OUTPUT
        inside = (time_s >= strobed - length) & (time_s <= strobed)
        read = adapt_measure.word_start(index + 1, 1) - 0.2e-9
        margin = min(float(numpy.min(vectors[label][inside])) for label in CASCODES)
        results[name] = {
            "up": bool(numpy.interp(read, time_s, vectors["decision"]) > vdd / 2),
            "integrated_v": voltage,
            "length_s": length,
            "margin_v": margin,
            "plate_high_v": float(numpy.max(numpy.maximum(vectors["plate_lp"][inside],
                                                          vectors["plate_band"][inside]))),
            "plate_low_v": float(numpy.min(numpy.minimum(vectors["plate_lp"][inside],
                                                         vectors["plate_band"][inside]))),
        }
    return results


def mismatch_decisions_ok(results):
    """Every mismatch decision in both swap states decides the way of its input."""
    return all(results[name]["up"] for name in MISMATCH_UP) and \
        not any(results[name]["up"] for name in MISMATCH_DOWN)


def expected_voltage(vin, iout, capacitance, length):
    """Integrated plate difference of the DC input's detector current over a decision."""
    standing = numpy.interp(0.0, vin, iout)
    current = numpy.interp(INPUT_V, vin, iout) - standing
    return current * length / capacitance, current


def main():
    runner.PREFIX = "review_s3"
    started = time.time()
    try:
        setting = environment()
        vdd = float(setting["SIGNOFF_VDD"])
        work = pathlib.Path(setting["SIGNOFF_DIR"])
        vin, iout = adapt_measure.detector_sweep(setting, work / "detector")
        fit = square_law(vin, iout)
        say(f"square law within {fit['error_db']:.3f} dB up to {fit['range_v'] * 1e3:.0f} mV")
        capacitance = adapt_measure.plate_capacitance(setting, work / "plates")
        offset = adapt_measure.comparator_offset(setting, work / "offset")

        say(f"running {len(DECISIONS) - 1} decisions")
        spice(decision_deck(setting), work / "decisions", "decisions")
        vectors = adapt_measure.read(work / "decisions" / "decisions.txt",
                                     ("time", "vdiff", "plate_lp", "plate_band", "decision", *CASCODES))
        results = judge(vectors, vdd)
        expected, current = expected_voltage(vin, iout, capacitance, results["up"]["length_s"])
        say(f"{INPUT_V * 1e3:.0f} mV DC gives {current * 1e9:.2f} nA of detector difference, "
            f"{expected * 1e3:.2f} mV over a decision on {capacitance * 1e15:.1f} fF")
        for name, result in results.items():
            say(f"{name}: {'up' if result['up'] else 'down'}, {result['integrated_v'] * 1e3:+.2f} mV, "
                f"plates {result['plate_low_v']:.3f} to {result['plate_high_v']:.3f} V, "
                f"cascode margin {result['margin_v'] * 1e3:.0f} mV")

        up, down = results["up"], results["down"]
        mismatched = [results[name] for name in MISMATCH_UP + MISMATCH_DOWN]
        shifts = [results[name]["integrated_v"] - up["integrated_v"] for name in MISMATCH_UP] + \
            [results[name]["integrated_v"] - down["integrated_v"] for name in MISMATCH_DOWN]
        figures = {
            "decision_ok": int(up["up"] and not down["up"]),
            "mismatch_decision_ok": int(mismatch_decisions_ok(results)),
            "plate_up_mv": up["integrated_v"] * 1e3,
            "plate_down_mv": down["integrated_v"] * 1e3,
            "plate_expected_mv": expected * 1e3,
            "plate_error_pct": 100 * abs(up["integrated_v"] - down["integrated_v"] - 2 * expected)
            / abs(2 * expected),
            "mismatch_shift_mv": 1e3 * max(abs(shift) for shift in shifts),
            "mismatch_margin_mv": 1e3 * min(result["margin_v"] for result in mismatched),
            "margin_mv": 1e3 * min(up["margin_v"], down["margin_v"]),
            "plate_capacitance_ff": capacitance * 1e15,
            "comparator_offset_mv": offset * 1e3,
            "square_law_db": fit["error_db"],
            "detector_na": current * 1e9,
        }
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime
        figures["wall_seconds"] = time.time() - started
    except Exception as error:  # every failure must end the bench non-zero
        print(f"[review_s3] failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(lane_measure.text_figures(figures), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
