#!/usr/bin/env python3
"""Balance decisions traced node by node"""

import argparse
import json
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import adapt_measure  # noqa: E402
import lane  # noqa: E402
import runner  # noqa: E402
from runner import BenchError, say, spice  # noqa: E402
from model import adapt, channel  # noqa: E402
from model.blocks import Measurements  # noqa: E402
from model.chain import Chain  # noqa: E402
from model.photocurrent import periodic_waveform  # noqa: E402
from model.prbs import prbs7  # noqa: E402

LENGTH = 50
SAMPLES_PER_BIT = 16
COMMON_V = adapt_measure.POSTAMP_COMMON_V
PROBES = ("lpp", "lpm", "bandp", "bandm", "plp", "pband", "clp", "cband")


def model_drive(measure, code, gain, bit_rate, scale=1.0):
    """One PRBS7 period of the model's postamplifier output, volts against time."""
    chain = Chain(measure)
    low, high = channel.levels(LENGTH)
    half = 0.5 * (high - low) * scale
    wave = periodic_waveform(prbs7(127), bit_rate, SAMPLES_PER_BIT, chain.response(LENGTH, code, gain),
                             -half, half)
    times = numpy.arange(wave.size) / (bit_rate * SAMPLES_PER_BIT)
    return times, wave


def tiled(times, wave, stop, offset=0.0):
    """A periodic waveform repeated from time zero to stop."""
    period = times[-1] + (times[1] - times[0])
    grid = numpy.arange(0.0, stop + times[1], times[1] - times[0])
    return grid, numpy.interp((grid + offset) % period, numpy.append(times, period), numpy.append(wave, wave[0]))


def deck(header, netlist, drive_path, vdd, code_trim_gain, decisions, common_v, settled=False, hold=None):
    """Bias, filter, comparator and detectors as the lane wires them, the filter fed by a PWL."""
    trim, gain = code_trim_gain
    levels = {"en": 1, "gain": gain, "half": 0, "rc_start": 0}
    levels.update({f"rc_trim{bit}": (trim >> bit) & 1 for bit in range(4)})
    levels.update(adapt_measure.control_waveforms(vdd, decisions))
    if hold is not None:
        levels["det_swap"] = hold
    levels = {name: (level if isinstance(level, str) else bool(level)) for name, level in levels.items()}
    stop = adapt_measure.word_start(decisions, 1)
    return "\n".join([
        "CITRAL balance trace",
        f".include {header}",
        f".include {netlist}",
        f"vsupa vdda 0 dc {vdd}",
        f"vrstb rstb_drive 0 dc {vdd}" if settled else f"vrstb rstb_drive 0 pwl(0 0 1n 0 1.1n {vdd})",
        "rrstb rstb_drive rstb 1k",
        adapt_measure.control(vdd, levels),
        "vdrive drive 0 pwl(",
        *[f"+ {line}" for line in pathlib.Path(drive_path).read_text().splitlines()],
        "+ )",
        f"vcommon common 0 dc {common_v}",
        "epost_p post_outp common drive 0 0.5",
        "epost_m post_outm common drive 0 -0.5",
        "xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias",
        "rspare_dac ib_dac 0 10k", "rspare_ctle ib_ctle 0 10k", "rspare_post ib_post 0 10k",
        "xfilter post_outp post_outm lpp lpm bandp bandm rc_trim0 rc_trim1 rc_trim2 rc_trim3 half gain en "
        "ib_filt vdda 0 adapt_filter",
        "xtimer rc_start rc_done rc_trim0 rc_trim1 rc_trim2 rc_trim3 ib_timer vdda 0 rc_timer",
        "xcompare lpp lpm bandp bandm d1p d1m d2p d2m i1 i2 det_swap int_rst strobe adapt_cmp vdda 0 "
        "adapt_comparator",
        # Meter each detector's output current in a 0 V source
        "xdetector1 d1p d1m o1 en ib_det1 vdda 0 power_detector",
        "xdetector2 d2p d2m o2 en ib_det2 vdda 0 power_detector",
        "vmeter1 o1 i1 dc 0",
        "vmeter2 o2 i2 dc 0",
        "rcmp adapt_cmp 0 100k",
        # Gear without KLU, because trap or KLU stopped on a time step too small from the
        # settled operating point
        ".option method=gear",
        f".tran 5p {stop} 0 {lane.MAX_STEP}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save v(lpp) v(lpm) v(bandp) v(bandm) v(xcompare.plp) v(xcompare.pband) v(adapt_cmp) v(drive) "
        "i(vmeter1) i(vmeter2) v(d1p) v(d1m) v(d2p) v(d2m) v(xdetector1.mid) v(xdetector2.mid)",
        "run",
        "let vdiff = v(xcompare.pband) - v(xcompare.plp)",
        "let decision = v(adapt_cmp)",
        "let lp = v(lpp) - v(lpm)",
        "let band = v(bandp) - v(bandm)",
        "let d1 = v(d1p) - v(d1m)",
        "let d2 = v(d2p) - v(d2m)",
        "let i1 = -i(vmeter1)",
        "let i2 = -i(vmeter2)",
        "let drive_v = v(drive)",
        "let cm_lp = (v(lpp) + v(lpm)) / 2",
        "let cm_band = (v(bandp) + v(bandm)) / 2",
        "let mid1 = v(xdetector1.mid)",
        "let mid2 = v(xdetector2.mid)",
        "linearize",
        "wrdata trace.txt vdiff decision lp band d1 d2 i1 i2 drive_v cm_lp cm_band mid1 mid2",
        ".endc", ".end", ""])


def word_means(time_s, values, decision):
    """Mean of a vector over each word of one decision."""
    means = []
    for word in range(1, adapt_measure.WORDS + 1):
        begin = adapt_measure.word_start(decision, word) + adapt_measure.CLOCK_TO_OUTPUT
        end = begin + adapt_measure.WORD
        mask = (time_s >= begin) & (time_s < end)
        means.append(float(values[mask].mean()))
    return numpy.array(means)


def swap_profile(time_s, vectors, swap, decision, bins=16):
    """Each path's power at the detector inputs over its power at the filter output, by time in the word.

    The detector that carries a path follows the swap state of the word, so plate lp's detector
    is d1 in the straight state and d2 in the crossed state.
    """
    edges = numpy.linspace(0.0, adapt_measure.WORD, bins + 1)
    sums = {name: numpy.zeros(bins) for name in ("lp", "band", "lp_det", "band_det")}
    for word in range(2, adapt_measure.WORDS):
        begin = adapt_measure.word_start(decision, word) + adapt_measure.CLOCK_TO_OUTPUT
        mask = (time_s >= begin) & (time_s < begin + adapt_measure.WORD)
        where = numpy.digitize(time_s[mask] - begin, edges) - 1
        crossed = swap[word - 1]
        values = {"lp": vectors["lp"][mask], "band": vectors["band"][mask],
                  "lp_det": (vectors["d2"] if crossed else vectors["d1"])[mask],
                  "band_det": (vectors["d1"] if crossed else vectors["d2"])[mask]}
        for name, value in values.items():
            sums[name] += numpy.bincount(where, weights=value ** 2, minlength=bins)[:bins]
    ratios = {path: sums[f"{path}_det"].sum() / sums[path].sum() for path in ("lp", "band")}
    profile = {path: sums[f"{path}_det"] / sums[path] for path in ("lp", "band")}
    return ratios, profile, edges


def report(vectors, decisions, vdd, detector, plate_f, model_row, hold=None):
    time_s = vectors["time"]
    word = adapt_measure.WORD
    figures = {}
    for index in range(decisions):
        if hold is None:
            swap_words = adapt_measure.swap_levels(decisions)[index * 32:(index + 1) * 32]
        else:
            swap_words = [hold] * 32
        ratios, profile, edges = swap_profile(time_s, vectors, swap_words, index)
        say(f"decision {index}: detector input over filter output power, lp {ratios['lp']:.4f}, band "
            f"{ratios['band']:.4f}")
        for path in ("lp", "band"):
            say(f"decision {index}: {path} ratio by time after the word edge ("
                + ", ".join(f"{edges[bin_] * 1e9:.1f} ns {profile[path][bin_]:.3f}" for bin_ in range(edges.size - 1))
                + ")")
        lp = word_means(time_s, vectors["lp"] ** 2, index)
        band = word_means(time_s, vectors["band"] ** 2, index)
        d1 = word_means(time_s, vectors["d1"] ** 2, index)
        d2 = word_means(time_s, vectors["d2"] ** 2, index)
        i1 = word_means(time_s, vectors["i1"], index)
        i2 = word_means(time_s, vectors["i2"], index)
        cm_gap = word_means(time_s, vectors["cm_lp"] - vectors["cm_band"], index)
        lp_dc = word_means(time_s, vectors["lp"], index)
        band_dc = word_means(time_s, vectors["band"], index)
        swap = numpy.array(swap_words, dtype=bool)
        # plate lp takes i1 in the straight state and i2 in the crossed state
        lp_current = numpy.where(swap, i2, i1)
        band_current = numpy.where(swap, i1, i2)
        inner = slice(1, 31)
        power_difference = float((lp[inner] - band[inner]).mean())
        # More power raises a detector's current, which lowers its plate
        predicted = detector["coefficient_a_per_v2"] * power_difference * word * 30 / plate_f
        current_difference = float((lp_current[inner] - band_current[inner]).mean())
        from_currents = current_difference * word * 30 / plate_f
        found = adapt_measure.integrated(time_s, vectors["vdiff"], index)[0]
        level = float(numpy.interp(adapt_measure.word_start(index + 1, 1) - 0.2e-9, time_s, vectors["decision"]))
        say(f"decision {index}: P_lp {lp[inner].mean() * 1e6:.1f}, P_band {band[inner].mean() * 1e6:.1f} uV^2 "
            f"(detector inputs {d1[inner].mean() * 1e6:.1f}, {d2[inner].mean() * 1e6:.1f}), DC at the filter "
            f"outputs lp {lp_dc[inner].mean() * 1e3:+.2f} mV (first word {lp_dc[1] * 1e3:+.2f}), band "
            f"{band_dc[inner].mean() * 1e3:+.2f} mV (first word {band_dc[1] * 1e3:+.2f})")
        say(f"decision {index}: square law predicts {predicted * 1e3:+.2f} mV (pband - plp), detector currents "
            f"give {from_currents * 1e3:+.2f} mV, plates {found * 1e3:+.2f} mV, decision "
            f"{'up' if level > vdd / 2 else 'down'}; lp plate current {lp_current[inner].mean() * 1e6:.3f} uA, "
            f"band plate current {band_current[inner].mean() * 1e6:.3f} uA")
        say(f"decision {index}: common mode lp - band {cm_gap[inner].mean() * 1e6:+.1f} uV (first word "
            f"{cm_gap[1] * 1e6:+.1f}, last {cm_gap[30] * 1e6:+.1f}), cm lp {word_means(time_s, vectors['cm_lp'], index)[1]:.4f} V")
        say(f"decision {index}: per word lp-band current (nA) "
            + " ".join(f"{(a - b) * 1e9:+.0f}" for a, b in zip(lp_current, band_current)))
        figures[index] = {"p_lp": lp[inner].mean(), "p_band": band[inner].mean(), "plates": found,
                          "predicted": predicted, "from_currents": from_currents}
    if model_row:
        say(f"model: P_lp {model_row['p_lpf_prbs7_v2'] * 1e6:.1f}, P_band {model_row['p_band_prbs7_v2'] * 1e6:.1f} "
            f"uV^2, plates {adapt.DECISION_WORDS * model_row['drift_prbs7_v'] * 1e3:+.2f} mV a decision")
    return figures


def predicted_from_drive(measure, gain, time_s, post_v, decision, detector, plate_f):
    """The model's plate difference of one decision, on a recorded postamplifier output.

    The record from the start of the data is filtered through the model's path responses to
    the detector inputs (taken as periodic over the record), and the powers are averaged over
    the decision's integrated words.
    """
    time_s = numpy.asarray(time_s, dtype=float)
    post_v = numpy.asarray(post_v, dtype=float)
    if time_s.size < 2 or time_s.size != post_v.size or time_s[-1] < adapt_measure.word_start(decision, 32):
        raise BenchError("postamplifier record ends before the decision's strobe")
    step = lane.UI / SAMPLES_PER_BIT
    grid = numpy.arange(adapt_measure.SETTLE, time_s[-1], step)
    wave = numpy.interp(grid, time_s, post_v)
    freq = numpy.fft.rfftfreq(grid.size, step)
    spectrum = numpy.fft.rfft(wave - wave.mean())
    outputs = {}
    for name, response in (("lp", measure.filter_lp[gain]), ("band", measure.filter_band[gain])):
        outputs[name] = numpy.fft.irfft(spectrum * response(freq), n=grid.size)
    begin = adapt_measure.word_start(decision, 2)
    end = adapt_measure.word_start(decision, adapt_measure.WORDS)
    inside = (grid >= begin) & (grid < end)
    powers = {name: float((value[inside] ** 2).mean()) for name, value in outputs.items()}
    plates = detector["coefficient_a_per_v2"] * (powers["lp"] - powers["band"]) * (end - begin) / plate_f
    return powers, plates


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-run", required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--gain", type=int, default=1)
    parser.add_argument("--decisions", type=int, default=3)
    parser.add_argument("--drive", help="drive.txt of a lane run (post_diff) instead of the model's output")
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--common", type=float, default=COMMON_V)
    parser.add_argument("--settled", action="store_true", help="start from the operating point with rstb high")
    parser.add_argument("--hold", type=int, choices=(0, 1), help="hold det_swap at this level")
    parser.add_argument("--out")
    parser.add_argument("--predict", help="drive.txt of a lane run: the model's plates on its postamplifier output")
    args = parser.parse_args()
    runner.PREFIX = "balance_trace"

    run = pathlib.Path(args.model_run).resolve()
    measure = Measurements(run / f"measure_trim{args.trim}")
    result = json.loads((run / f"model_trim{args.trim}" / "model.json").read_text())
    record = result["lengths"][str(LENGTH)]
    row = next(row for row in record["balance"] if int(row["code"]) == args.code)
    supply = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", (run / "header.spice").read_text(), re.I | re.M)
    if not supply:
        raise BenchError(f"{run / 'header.spice'}: no vdd parameter")
    vdd = float(supply.group(1))
    bit_rate = float(result["bit_rate"])

    # Predict from a lane's own postamplifier output, without a run
    if args.predict:
        vectors = adapt_measure.read(pathlib.Path(args.predict), ("time", "post_diff"))
        for decision in (0, 1):
            powers, plates = predicted_from_drive(measure, args.gain, vectors["time"], vectors["post_diff"], decision,
                                                  result["detector"], result["plate_capacitance_f"])
            say(f"decision {decision}: model filters on the lane's postamplifier output: P_lp "
                f"{powers['lp'] * 1e6:.1f}, P_band {powers['band'] * 1e6:.1f} uV^2, plates {plates * 1e3:+.2f} mV")
        say(f"model over PRBS7 at code {args.code}: P_lp {row['p_lpf_prbs7_v2'] * 1e6:.1f}, P_band "
            f"{row['p_band_prbs7_v2'] * 1e6:.1f} uV^2, plates {adapt.DECISION_WORDS * row['drift_prbs7_v'] * 1e3:+.2f} mV")
        return 0
    if not args.out:
        parser.error("--out is needed for a run")
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    stop = adapt_measure.word_start(args.decisions, 1)

    # Write the drive
    if args.drive:
        vectors = adapt_measure.read(pathlib.Path(args.drive), ("time", "post_diff"))
        grid = numpy.arange(0.0, stop, lane.UI / SAMPLES_PER_BIT)
        wave = numpy.interp(grid, vectors["time"], vectors["post_diff"]) * args.scale
    else:
        times, period = model_drive(measure, args.code, args.gain, bit_rate, args.scale)
        grid, wave = tiled(times, period, stop)
    (out / "drive.pwl").write_text("".join(f"{when:.6e} {value:.6e}\n" for when, value in zip(grid, wave)))
    say(f"drive {'lane ' + args.drive if args.drive else 'model'}: {wave.std() * 1e3:.1f} mV rms, "
        f"mean {wave.mean() * 1e3:+.2f} mV")

    text = deck(run / "header.spice", run / "cells.spice", out / "drive.pwl", vdd, (args.trim, args.gain),
                args.decisions, args.common, args.settled, args.hold)
    spice(text, out, "trace")
    vectors = adapt_measure.read(out / "trace.txt", ("time", "vdiff", "decision", "lp", "band", "d1", "d2", "i1",
                                                     "i2", "drive_v", "cm_lp", "cm_band"))
    report(vectors, args.decisions, vdd, result["detector"], result["plate_capacitance_f"], row, args.hold)
    return 0


if __name__ == "__main__":
    sys.exit(main())
