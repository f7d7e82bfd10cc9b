#!/usr/bin/env python3
"""CITRAL model and lane bench"""

import dataclasses
import json
import pathlib
import resource
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import adapt_measure  # noqa: E402
import lane_deck  # noqa: E402
import lane_measure  # noqa: E402
import runner  # noqa: E402
import train  # noqa: E402
import trim_measure  # noqa: E402
from lane_deck import (ADAPT_CODE, FIRST_TRIM, LANE_PORTS, control_sources, dac_for,  # noqa: E402
                       photodiode, supplies)
from runner import BenchError, environment, preamble, say, spice  # noqa: E402
from model import channel, plots  # noqa: E402
from model import corner as model_corner  # noqa: E402
from model import photocurrent, prbs  # noqa: E402

BIT_RATE = 1.25e9
UI = 1.0 / BIT_RATE
HALF = 0
CODES = range(16)
# Compare from 320 ns after rstb. The lane raises en with rstb, where the chip waits 64 words,
# and at ss the DAC reference and the pedestal mirror need about 280 ns from rstb to settle
# within 1 mV, because the bias slews about 5 pF of DAC unit gates with 20 uA.
SETTLE_S = 320e-9
CLOCK_EDGE = 50e-12
MAX_STEP = "20p"
CLOCK_START = 1e-9
# time step ceilings with gear: fine for the aperture's edges, the lane's own for the slow ramp
APERTURE_STEP = 10e-12
# the search for the slicer's instant spans +-80 ps about a first guess 100 ps after the pin edge
APERTURE_GUESS = 100e-12
APERTURE_SPAN = 80e-12
OFFSET_STEP = 20e-12
COMPARED_BITS = 127
LENGTHS = (10, 50)
NOMINAL_DAC_STEP_A = 2e-6
POLE_LP = 0.2
POLE_BAND = 0.5
# average photocurrent, gain and two DAC codes about the threshold, for the DC transfer
DC_POINTS = {10: (200e-6, 0, (124, 140)), 50: (41.7e-6, 1, (45, 61))}
# average photocurrent and length of the operating point of each gain, for the noise runs
NOISE_POINTS = {1: (41.7e-6, 50), 0: (200e-6, 10)}
# slicer offset ramp, +-OFFSET_SPAN_V at the slicer input over OFFSET_BITS clock periods, wide
# because the transient sits up to 11 mV from the operating point of the DC transfer at ss
OFFSET_SPAN_V = 15e-3
OFFSET_BITS = 30
TRAINING_RUNS = (("prbs7", 1), ("random", 11), ("random", 12), ("random", 13))
LANE_LENGTH = 50


@dataclasses.dataclass(frozen=True)
class Mode:
    """What one mode of the bench models, trains and runs.

    full adds the noise, the error-rate budgets and the plots, which leave the eyes, tables and
    codes unchanged. The lane holds the codes of the first training run at its length.
    """
    full: bool = False
    half: bool = False
    lengths: tuple = (LANE_LENGTH,)
    runs: int = 1
    poles: bool = False
    lane: int | None = LANE_LENGTH
    package: bool = False


MODES = {
    "model": Mode(full=True, lengths=LENGTHS, runs=len(TRAINING_RUNS), poles=True, lane=None),
    "model_half": Mode(full=True, half=True, lengths=LENGTHS, runs=len(TRAINING_RUNS), poles=True, lane=None),
    "lane": Mode(),
    "lane_package": Mode(package=True),
    "lane_half": Mode(half=True, lengths=LENGTHS, runs=len(TRAINING_RUNS), poles=True),
    "lane10": Mode(lengths=(10,), lane=10),
    "cold_hot": Mode(),
}

PLATE_DEVICES = {
    "source_lp": "m.xlane.xcompare.xklp.msky130_fd_pr__pfet_01v8",
    "sink_lp": "m.xlane.xcompare.xmklp.msky130_fd_pr__nfet_01v8",
    "source_band": "m.xlane.xcompare.xkband.msky130_fd_pr__pfet_01v8",
    "sink_band": "m.xlane.xcompare.xmkband.msky130_fd_pr__nfet_01v8",
}
# the logic's inputs on the demultiplexer outputs and word_clk
OUTPUT_LOADS = "\n".join([f"cbyte{bit} byte{bit} 0 10f" for bit in range(8)] + ["cword word_clk 0 10f"])

def package_supplies(vdd):
    """Both supplies and both grounds from the board through 1 nH and 0.2 Ohm a pin."""
    lines = [f"vsupa vdda_board 0 dc {vdd}", f"vsupd vddd_board 0 dc {vdd}"]
    for pin, board in (("vdda", "vdda_board"), ("vssa", "0"), ("vddd", "vddd_board"), ("vssd", "0")):
        lines += [f"rpkg_{pin} {board} {pin}_bond 0.2", f"lpkg_{pin} {pin}_bond {pin} 1n"]
    return "\n".join(lines)


def code_levels(dac, code, gain, en=1):
    return lane_deck.code_levels(dac, code, gain, HALF, en)


def use_half_rate():
    """Run every measurement at 625 Mb/s: the bench clock halved and the filter's half set."""
    global BIT_RATE, UI, HALF
    BIT_RATE = 625e6
    UI = 1.0 / BIT_RATE
    HALF = 1


def pwl_source(path):
    """The model's photocurrent file as an inline PWL source into the photodiode node."""
    pairs = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "#")):
            continue
        if len(fields) != 2:
            raise BenchError(f"photocurrent file {path}: bad line {line!r}")
        pairs.append(f"+ {float(fields[0]):.6e} {float(fields[1]):.6e}")
    if len(pairs) < 2:
        raise BenchError(f"photocurrent file {path} holds no waveform")
    return "\n".join(["iphoto 0 pd_die pwl("] + pairs + ["+ )"])


# block responses

def trim_levels(dac, code, gain, trim):
    levels = code_levels(dac, code, gain)
    levels.update({f"rc_trim{bit}": (trim >> bit) & 1 for bit in range(4)})
    return levels


def alter_bits(name, value, count, vdd):
    return [f"alter v_{name}{bit} dc = {vdd if (value >> bit) & 1 else 0}" for bit in range(count)]


def chain_deck(setting, title, trim):
    """The lane at the 50 m operating point with its controls, for small-signal runs."""
    vdd = float(setting["SIGNOFF_VDD"])
    average = NOISE_POINTS[1][0]
    levels = trim_levels(dac_for(average), ADAPT_CODE, 1, trim)
    return [preamble(setting, title),
            photodiode(f"iphoto 0 pd_die dc {average} ac 1"),
            supplies(vdd),
            f"vrstb rstb 0 dc {vdd}",
            "vclock clock_drive 0 dc 0",
            "rclock clock_drive clk_in 50",
            "vcmp adapt_cmp_load 0 dc 0",
            "rcmp adapt_cmp adapt_cmp_load 100k",
            control_sources(vdd, levels),
            f"xlane {LANE_PORTS} rx_lane"]


def measure_chain(setting, folder, trim, full=True):
    """AC responses of every block in place, with its real neighbours as loads.

    With full set, the deck also takes the DC transfer at two DAC codes and
    the integrator's plate currents.
    """
    vdd = float(setting["SIGNOFF_VDD"])
    average = NOISE_POINTS[1][0]
    # KLU gives the same responses and operating points as the default solver to 1e-9 here,
    # in a quarter less time; it is kept out of the noise decks, which it breaks.
    deck = chain_deck(setting, "CITRAL block responses", trim) + [
            ".option klu",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            # keep only the probed nodes, because 17 AC plots of the whole lane take gigabytes
            "save v(xlane.tia_out) v(xlane.rep_out) v(xlane.ctle_outp) v(xlane.ctle_outm) "
            "v(xlane.post_outp) v(xlane.post_outm) v(xlane.lpp) v(xlane.lpm) v(xlane.bandp) "
            "v(xlane.bandm) v(xlane.d1p) v(xlane.d1m) v(xlane.d2p) v(xlane.d2m) i(vsupa) i(vsupd) "
            + " ".join(f"@{name}[id]" for name in PLATE_DEVICES.values())]
    probes = {
        "tia": "v(xlane.tia_out)-v(xlane.rep_out)",
        "ctle": "v(xlane.ctle_outp)-v(xlane.ctle_outm)",
        "post": "v(xlane.post_outp)-v(xlane.post_outm)",
        "lp": "v(xlane.lpp)-v(xlane.lpm)",
        "band": "v(xlane.bandp)-v(xlane.bandm)",
        "d1": "v(xlane.d1p)-v(xlane.d1m)",
        "d2": "v(xlane.d2p)-v(xlane.d2m)",
    }
    runs = ([(code, 1) for code in CODES] if full else [(ADAPT_CODE, 1)]) + [(ADAPT_CODE, 0)]
    # Take the filter paths again with det_swap high, for their detector inputs in both states
    crossed = [(ADAPT_CODE, 1), (ADAPT_CODE, 0)]
    columns = " ".join(f"{name}_re {name}_im" for name in probes)
    for code, gain, swap in [(code, gain, 0) for code, gain in runs] + [(code, gain, 1) for code, gain in crossed]:
        deck += alter_bits("code", code, 4, vdd)
        deck.append(f"alter v_gain dc = {vdd if gain else 0}")
        deck.append(f"alter v_det_swap dc = {vdd if swap else 0}")
        deck.append("ac dec 40 1e6 20e9")
        for name, expression in probes.items():
            deck.append(f"let {name}_re = real({expression})")
            deck.append(f"let {name}_im = imag({expression})")
        deck.append(f"wrdata ac_code{code}_gain{gain}{'_crossed' if swap else ''}.txt {columns}")
    deck.append("alter v_det_swap dc = 0")
    if full:
        for length, (current, gain, codes) in DC_POINTS.items():
            deck.append(f"alter iphoto dc = {current}")
            deck.append(f"alter v_gain dc = {vdd if gain else 0}")
            for index, dac in enumerate(codes):
                deck += alter_bits("dac", dac, 8, vdd)
                deck.append("op")
                deck.append(f"let dc_{length}m_{index} = v(xlane.post_outp)-v(xlane.post_outm)")
                deck.append(f"print dc_{length}m_{index}")

        # Plate currents with the integrator in reset at the 50 m point
        deck += alter_bits("dac", dac_for(average), 8, vdd)
        deck += alter_bits("code", ADAPT_CODE, 4, vdd)
        deck += [f"alter iphoto dc = {average}", f"alter v_gain dc = {vdd}", "op",
                 "print v(xlane.ctle_outp) v(xlane.ctle_outm) v(xlane.post_outp) v(xlane.post_outm) "
                 "i(vsupa) i(vsupd)",
                 "print " + " ".join(f"@{device}[id]" for device in PLATE_DEVICES.values())]
    deck += [".endc", ".end", ""]
    log = spice("\n".join(deck), folder, "chain" if full else "filter")

    # Read the printed values
    operating = {}
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].startswith(("v(", "i(", "dc_", "@m.")):
            try:
                operating[parts[0]] = float(parts[1])
            except ValueError:
                pass
    responses = {}
    for code, gain in runs:
        vectors = lane_measure.read_vectors(folder / f"ac_code{code}_gain{gain}.txt")
        responses[(code, gain)] = {"frequency": vectors["frequency"]}
        for name in probes:
            responses[(code, gain)][name] = (vectors[f"{name}_re"], vectors[f"{name}_im"])
    for code, gain in crossed:
        vectors = lane_measure.read_vectors(folder / f"ac_code{code}_gain{gain}_crossed.txt")
        if len(vectors["frequency"]) != len(responses[(code, gain)]["frequency"]):
            raise BenchError(f"chain: crossed run at code {code}, gain {gain} on another frequency grid")
        responses[(code, gain)]["crossed"] = {name: (vectors[f"{name}_re"], vectors[f"{name}_im"])
                                              for name in probes}
    if not full:
        return responses, operating
    missing = [name for name in PLATE_DEVICES.values() if f"@{name}[id]" not in operating]
    if missing:
        raise BenchError(f"chain: no plate current printed for {', '.join(missing)}")
    return responses, operating


def measure_noise(setting, folder, trim, gain):
    """Output noise of the chain at every code, at the operating point of one gain's length."""
    vdd = float(setting["SIGNOFF_VDD"])
    current, _ = NOISE_POINTS[gain]
    deck = chain_deck(setting, f"CITRAL chain noise, gain {gain}", trim) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames"]
    deck += alter_bits("dac", dac_for(current), 8, vdd)
    deck += [f"alter iphoto dc = {current}", f"alter v_gain dc = {vdd if gain else 0}"]
    for code in CODES:
        deck += alter_bits("code", code, 4, vdd)
        deck.append("noise v(xlane.post_outp,xlane.post_outm) iphoto dec 10 1e6 20e9 1")
        # each noise run ends on its total plot, after its spectrum plot
        deck.append("setplot previous")
        deck.append(f"wrdata noise_code{code}_gain{gain}.txt onoise_spectrum")
        # free every plot, because the noise plots of 32 runs grew to 8 GB
        deck.append("destroy all")
    deck += [".endc", ".end", ""]
    for old in folder.glob(f"noise_code*_gain{gain}.txt"):
        old.unlink()
    spice("\n".join(deck), folder, f"noise_gain{gain}")
    noise = {}
    for code in CODES:
        vectors = lane_measure.read_vectors(folder / f"noise_code{code}_gain{gain}.txt")
        if "onoise_spectrum" not in vectors:
            raise BenchError(f"chain: no noise spectrum at code {code}, gain {gain}")
        noise[(code, gain)] = (vectors["frequency"], vectors["onoise_spectrum"])
    return noise


def plate_mismatch_a(operating):
    """Net current into plate lp minus plate band with det_swap low.

    A PMOS cascode feeds each plate and an NMOS sink drains it, and ngspice
    gives both drain currents as positive.
    """
    current = {key: operating[f"@{name}[id]"] for key, name in PLATE_DEVICES.items()}
    return lane_measure.plate_mismatch(current["source_lp"], current["sink_lp"], current["source_band"],
                                       current["sink_band"])


def write_csv(path, header, columns):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(*columns):
            handle.write(",".join("%.9e" % value for value in row) + "\n")


def write_responses(responses, folder):
    folder.mkdir(parents=True, exist_ok=True)

    def ratio(vectors, top, bottom):
        top_re, top_im = vectors[top]
        bottom_re, bottom_im = vectors[bottom]
        value = complex_array(top_re, top_im) / complex_array(bottom_re, bottom_im)
        return value.real, value.imag

    full = len(responses) > 2
    for (code, gain), vectors in responses.items():
        freq = vectors["frequency"]
        if full and gain == 1:
            write_csv(folder / f"ctle_code{code}.csv", "freq_hz,re,im", (freq, *ratio(vectors, "ctle", "tia")))
        if full and code == ADAPT_CODE:
            write_csv(folder / f"postamp_gain{gain}.csv", "freq_hz,re,im", (freq, *ratio(vectors, "post", "ctle")))
        if full and (code, gain) == (ADAPT_CODE, 1):
            write_csv(folder / "frontend.csv", "freq_hz,re,im", (freq, *vectors["tia"]))
        if code == ADAPT_CODE:
            # The balance takes each path at its detector inputs, behind the swap switches
            lp, band = adapt_measure.detector_input_responses({0: vectors, 1: vectors["crossed"]})
            write_csv(folder / f"filter_lp_gain{gain}.csv", "freq_hz,re,im", (freq, lp.real, lp.imag))
            write_csv(folder / f"filter_band_gain{gain}.csv", "freq_hz,re,im", (freq, band.real, band.imag))


def write_noise(noise, folder):
    for (code, gain), (freq, density) in noise.items():
        write_csv(folder / f"noise_code{code}_gain{gain}.csv", "freq_hz,v_per_rthz", (freq, density))


def complex_array(real, imag):
    import numpy
    return numpy.asarray(real) + 1j * numpy.asarray(imag)


def centre_dac(operating, length):
    """DAC code that puts the slicer input at zero, from the two DC points."""
    codes = DC_POINTS[length][2]
    try:
        return lane_measure.centre_dac(codes, [operating[f"dc_{length}m_{index}"] for index in range(2)])
    except (KeyError, ValueError) as error:
        raise BenchError(f"DC transfer at {length} m: {error}") from None


def slicer_deck(setting, title, source, dac, trim, stop, step, measures):
    """The lane with one photocurrent waveform and the bench clock, for the slicer runs."""
    vdd = float(setting["SIGNOFF_VDD"])
    return "\n".join([
        preamble(setting, title),
        photodiode(source),
        supplies(vdd),
        f"vrstb rstb 0 dc {vdd}",
        f"vclock clock_drive 0 pulse(0 {vdd} {CLOCK_START - CLOCK_EDGE / 2} {CLOCK_EDGE} {CLOCK_EDGE} "
        f"{UI / 2 - CLOCK_EDGE} {UI})",
        "rclock clock_drive clk_in 50",
        "rcmp adapt_cmp 0 100k",
        control_sources(vdd, trim_levels(dac, ADAPT_CODE, 1, trim)),
        f"xlane {LANE_PORTS} rx_lane",
        # KLU gives the same decision and edge times as the default solver, in a third less time
        ".option method=gear klu",
        f".tran {step / 4} {stop} 0 {step}",
        ".control", "run"] + measures + [".endc", ".end", ""])


def read_measures(log, names, what):
    values = {}
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0] in names:
            try:
                values[parts[0]] = float(parts[1])
            except ValueError:
                pass
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{what}: no {', '.join(missing)} measured")
    return values


def measure_aperture(setting, folder, dac, trim, steps=5):
    """Sampling instant of the slicer after the clock pin edge, and its aperture.

    The slicer is driven from the postamplifier in the lane. A photocurrent
    step at the 50 m levels is moved until the decision after the clock edge
    flips, and the instant is where the slicer input crossed zero in that
    run. The aperture runs from the slicer's clock edge until the first sense
    node falls through mid supply.
    """
    vdd = float(setting["SIGNOFF_VDD"])
    low, high = channel.levels(50)
    edge = CLOCK_START + UI
    half = vdd / 2
    folder = pathlib.Path(folder)

    def run(step_time):
        source = (f"iphoto 0 pd_die pwl(0 {low} {step_time - 10e-12} {low} "
                  f"{step_time + 10e-12} {high})")
        # the sense node that falls is the lower of the two
        measures = [
            "let vdiff = v(xlane.post_outp)-v(xlane.post_outm)",
            "let sense_p = v(xlane.xslicer.sense_p)",
            "let sense_m = v(xlane.xslicer.sense_m)",
            "let sense_low = (sense_p+sense_m-abs(sense_p-sense_m))/2",
            f"meas tran decision find v(xlane.q) at={edge + 0.55e-9}",
            f"meas tran clock_bit when v(xlane.clk_bit)={half} rise=1 from={edge - 0.2e-9}",
            f"meas tran sense when sense_low={half} fall=1 from={edge - 0.2e-9}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata aperture.txt vdiff",
        ]
        deck = slicer_deck(setting, "CITRAL slicer aperture", source, dac, trim, edge + 0.6e-9,
                           APERTURE_STEP, measures)
        values = read_measures(spice(deck, folder, "aperture"), ("decision", "clock_bit", "sense"), "aperture")
        vectors = lane_measure.read_vectors(folder / "aperture.txt")
        values["waveform"] = (vectors["time"], vectors["vdiff"])
        return values["decision"] > half, values

    # Aim the search with the chain's own delay from a step well ahead of the edge
    probe = edge - 0.8e-9
    _, values = run(probe)
    time, vdiff = values["waveform"]
    rising = lane_measure.crossings(time, vdiff, 0.0, rising=True)
    rising = rising[rising > probe]
    if rising.size == 0:
        raise BenchError("aperture: the slicer input never crossed zero after the step")
    aim = edge + APERTURE_GUESS - (rising[0] - probe)

    # Bisect on the step time until the decision after the edge flips
    early, late = aim - APERTURE_SPAN, aim + APERTURE_SPAN
    found, seen_one = None, False
    for _ in range(steps):
        middle = 0.5 * (early + late)
        decides_one, values = run(middle)
        if decides_one:
            early, seen_one = middle, True
        else:
            late, found = middle, values
    if found is None or not seen_one:
        raise BenchError("aperture: the decision did not flip inside the search")

    # Take the slicer input's zero crossing of the run that just missed
    time, vdiff = found["waveform"]
    rising = lane_measure.crossings(time, vdiff, 0.0, rising=True)
    rising = rising[rising > late]
    if rising.size == 0:
        raise BenchError("aperture: the slicer input never crossed zero after the step")
    delay = rising[0] - edge
    window = found["sense"] - found["clock_bit"]
    if not 0 < window < UI:
        raise BenchError(f"aperture: sense window of {window * 1e12:.1f} ps")
    return delay, window


def measure_slicer_offset(setting, folder, trim, operating, chain_gain_v_per_a):
    """Slicer input voltage at which its decisions turn from zero to one.

    The photocurrent ramps slowly through the threshold while the clock runs,
    and the offset is the mean slicer input at the last zero and the first
    one. The DAC stays at the measured DC point nearer the threshold, because
    the binary DAC's carry steps make any other code's threshold uncertain by
    several millivolts at the slicer.
    """
    vdd = float(setting["SIGNOFF_VDD"])
    span = OFFSET_SPAN_V / chain_gain_v_per_a
    current, _, codes = DC_POINTS[50]
    index = min(range(2), key=lambda point: abs(operating[f"dc_50m_{point}"]))
    dac = codes[index]
    centre = current - operating[f"dc_50m_{index}"] / chain_gain_v_per_a
    start = CLOCK_START + 4 * UI
    stop = start + OFFSET_BITS * UI
    source = (f"iphoto 0 pd_die pwl(0 {centre - span} {start} {centre - span} {stop} {centre + span})")
    measures = ["set wr_singlescale", "set wr_vecnames",
                "wrdata offset.txt v(xlane.q) v(xlane.clk_bit) v(xlane.post_outp,xlane.post_outm)"]
    deck = slicer_deck(setting, "CITRAL slicer offset", source, dac, trim, stop + 2 * UI, OFFSET_STEP,
                       measures)
    spice(deck, folder, "offset")
    vectors = lane_measure.read_vectors(folder / "offset.txt")
    names = list(vectors)
    return lane_measure.slicer_offset(vectors["time"], vectors[names[3]], vectors[names[1]],
                                      vectors[names[2]], vdd, start, stop)


def write_detector(vin, iout, path):
    write_csv(path, "vin_v,iout_a", (vin, iout))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def stage(name, job):
    """Run one step of the bench and log its wall and CPU time."""
    started, spent = time.time(), cpu_seconds()
    result = job()
    say(f"{name} took {time.time() - started:.1f} s, {cpu_seconds() - spent:.1f} CPU s")
    return result


def in_order(*jobs):
    """Results of independent runs, one at a time in the order given, stopping at a failure.

    signoff already runs eight benches at once, so a bench starts one process at a time.
    """
    return [job() for job in jobs]


def measure_blocks(setting, work, trim, noise=True):
    """Every block measurement of the model at one trim, with the timer ramps."""
    measure = work / f"measure_trim{trim}"
    runs = work / "runs" / f"trim{trim}"
    measure.mkdir(parents=True, exist_ok=True)
    say(f"measuring the blocks at {setting['SIGNOFF_CORNER']}, rc_trim {trim}, one run at a time")

    # Chain first, because the slicer runs start from its DC points
    responses, operating = measure_chain(setting, runs / "chain", trim)
    dac = centre_dac(operating, 50)
    chain_gain = abs(operating["dc_50m_0"] - operating["dc_50m_1"]) / (
        (DC_POINTS[50][2][1] - DC_POINTS[50][2][0]) * NOMINAL_DAC_STEP_A)

    # Noise, timer, adaptation path and slicer
    found = {}
    if noise:
        found["noise_high"] = measure_noise(setting, runs / "noise", trim, 1)
        found["noise_low"] = measure_noise(setting, runs / "noise", trim, 0)
    ramps = trim_measure.rc_ramps(setting, work / "runs" / "rc_timer")
    detector = adapt_measure.detector_sweep(setting, runs / "detector")
    cmp_offset = adapt_measure.comparator_offset(setting, runs / "comparator")
    plate = adapt_measure.plate_capacitance(setting, runs / "plate")
    delay, window = measure_aperture(setting, runs / "aperture", dac, trim)
    slicer_offset = measure_slicer_offset(setting, runs / "offset", trim, operating, chain_gain)

    write_responses(responses, measure)
    if noise:
        write_noise({**found["noise_high"], **found["noise_low"]}, measure)
    say("rc_timer ramps, ns: " + " ".join(f"{ramp * 1e9:.0f}" for ramp in ramps))
    write_detector(*detector, measure / "detector.csv")
    say(f"comparator offset {cmp_offset * 1e3:.2f} mV, plate {plate * 1e15:.1f} fF")
    say(f"slicer samples {delay * 1e12:.1f} ps after the clock pin edge, aperture {window * 1e12:.1f} ps")
    say(f"slicer offset {slicer_offset * 1e3:+.2f} mV")

    scalars = {
        "corner": setting["SIGNOFF_CORNER"],
        "vdd": float(setting["SIGNOFF_VDD"]),
        "temp": float(setting["SIGNOFF_TEMP"]),
        "bit_rate": BIT_RATE,
        "clock_delay_s": delay,
        "slicer_aperture_s": window,
        "comparator_offset_v": cmp_offset,
        "slicer_offset_v": slicer_offset,
        "plate_capacitance_f": plate,
        "plate_mismatch_a": plate_mismatch_a(operating),
        "rc_trim": trim,
        "rc_ramps_s": list(ramps),
        "supply_current_a": abs(operating["i(vsupa)"]) + abs(operating["i(vsupd)"]),
        "dc_transfer": {
            str(length): {"photocurrent_a": current, "gain": gain, "code": ADAPT_CODE,
                          "dac_codes": list(codes),
                          "vdiff_v": [operating[f"dc_{length}m_{index}"] for index in range(len(codes))]}
            for length, (current, gain, codes) in DC_POINTS.items()},
        "operating_point": operating,
    }
    (measure / "scalars.json").write_text(json.dumps(scalars, indent=1))
    return measure, scalars


def remeasure_filter(setting, work, measure, trim):
    """The filter paths again at the trim that the logic found, into a copy of the measurements."""
    folder = work / f"measure_trim{trim}"
    shutil.copytree(measure, folder)
    responses, _ = measure_chain(setting, work / "runs" / f"trim{trim}" / "filter", trim, full=False)
    write_responses(responses, folder)
    scalars = json.loads((folder / "scalars.json").read_text())
    scalars["rc_trim"] = trim
    (folder / "scalars.json").write_text(json.dumps(scalars, indent=1))
    return folder


# training

def train_runs(model_dir, work, lengths, runs):
    """Train on each run at each length, one at a time, keeping the first run and the worst."""
    cases = [(length, data, seed) for length in lengths for data, seed in runs]

    def run(case):
        length, data, seed = case
        return train.train(str(model_dir / f"tables_{length}m.txt"),
                           str(work / f"train_{length}m_{data}_{seed}"), data=data, seed=seed)

    results = in_order(*[lambda case=case: run(case) for case in cases])
    trained = {}
    for length in lengths:
        kept = []
        for (case_length, data, seed), result in zip(cases, results):
            if case_length != length:
                continue
            say(f"{length} m {data} seed {seed}: code {result['code']} (optimum {result['optimum']}), "
                f"dac {result['dac']}, settled {int(result['settled'])} after {result['settle_words']} words, "
                f"locked {int(result['locked'])}, time-out {int(result['adapt_timeout'])}")
            kept.append(result)
        trained[length] = {"runs": kept, "first": kept[0]}
        trained[length].update(lane_measure.worst_training(kept))
    return trained


def find_trim(model_dir, work, length):
    """The trim that the logic's sequencer sets from the timer ramps."""
    result = train.train(str(model_dir / f"tables_{length}m.txt"), str(work / "trim"), data="prbs7", seed=1,
                         stop_after_trim=True)
    trim = int(result["rc_trim"])
    if not 0 <= trim < 16:
        raise BenchError(f"the logic returned rc_trim {trim}")
    return trim


def pole_errors(setting, work, trim):
    lp_hz, band_hz = trim_measure.filter_poles(setting, work / "runs" / "poles", trim, HALF)
    lp_error = abs(lp_hz / (POLE_LP * BIT_RATE) - 1) * 100
    band_error = abs(band_hz / (POLE_BAND * BIT_RATE) - 1) * 100
    say(f"filter poles at rc_trim {trim}: {lp_hz / 1e6:.1f} MHz ({lp_error:.2f} %), "
        f"{band_hz / 1e6:.1f} MHz ({band_error:.2f} %)")
    return {"pole_lp_mhz": lp_hz / 1e6, "pole_band_mhz": band_hz / 1e6,
            "pole_lp_error_pct": lp_error, "pole_band_error_pct": band_error}


def code_figures(result, trained, lengths):
    """Eye optimum, balance, the first run's codes and the worst code error at each length."""
    figures = {}
    for length in lengths:
        try:
            record = result["lengths"][str(length)]
            summary = trained[length]
            first = summary["first"]
            figures.update({
                f"optimum_code_{length}m": int(record["optimum_code"]),
                f"balance_code_{length}m": int(record["balance_code"]),
                f"trained_code_{length}m": int(first["code"]),
                f"trained_dac_{length}m": int(first["dac"]),
                f"code_error_{length}m": int(summary["code_error"]),
            })
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"no codes at {length} m: {error!r}") from None
    return figures


def model_figures(result, trained):
    """Figures of the model and the training at the trained 50 m operating point."""
    figures = code_figures(result, trained, LENGTHS)
    for length in LENGTHS:
        record = result["lengths"][str(length)]
        summary = trained[length]
        for key in ("settle_words", "settled", "adapt_timeout", "locked"):
            figures[f"{key}_{length}m"] = summary[key]
        figures[f"lowpass_gain_{length}m"] = record["lowpass_gain"]
        figures[f"lowpass_gain_for_optimum_{length}m"] = record["lowpass_gain_for_optimum"]
    code = trained[50]["first"]["code"]
    record = result["lengths"]["50"]
    point = record["budgets"][code]
    figures["eye_mv_50m"] = point["eye_mv"]
    figures["slicer_noise_mv_rms_50m"] = point["noise_mv_rms"]
    figures["input_noise_ua_rms_50m"] = point["input_noise_ua_rms"]
    figures["ber_exponent_50m"] = -point["log10_error_rate_estimate"]
    if point["sensitivity_dbm_estimate"] is None:
        say("no sensitivity estimate: the error rate stays above 1e-12 at 20 dB more power")
    else:
        figures["sensitivity_dbm_50m"] = point["sensitivity_dbm_estimate"]
    figures["clock_jitter_ps_rms"] = point["jitter_ps_rms"]
    figures["detector_fit_error_db"] = result["detector"]["error_db"]
    return figures


# transistor lane

def settle_bits():
    return round(SETTLE_S * BIT_RATE)


def lane_run(setting, work, trained, result, scalars, package=False, length=LANE_LENGTH):
    vdd = float(setting["SIGNOFF_VDD"])
    codes = trained[length]
    phase = model_corner.clock_phase_s(result, length, codes["code"], codes["gain"])
    start = 20e-9
    total_bits = settle_bits() + COMPARED_BITS + 48
    bits = prbs.prbs7(total_bits)
    folder = work / "runs" / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    pwl = folder / "photocurrent.pwl"
    photocurrent.write_pwl(str(pwl), bits, length, BIT_RATE, start, UI / 16)
    # the pulse source crosses vdd/2 half an edge after its delay
    clock_delay = (start + phase - CLOCK_EDGE / 2) % UI
    stop = start + (total_bits + 2) * UI
    levels = trim_levels(codes["dac"], codes["code"], codes["gain"], codes["rc_trim"])
    save = ("v(xlane.post_outp) v(xlane.post_outm) v(byte0) v(byte1) v(byte2) v(byte3) v(byte4) "
            "v(byte5) v(byte6) v(byte7) v(word_clk) v(xlane.clk_bit) v(clk_in) i(vsupa) i(vsupd)")
    ports = LANE_PORTS.replace("vdda 0 vddd 0", "vdda vssa vddd vssd") if package else LANE_PORTS
    deck = [preamble(setting, "CITRAL transistor lane"),
            photodiode(pwl_source(pwl), "vssa" if package else "0"),
            package_supplies(vdd) if package else supplies(vdd),
            f"vrstb rstb_drive 0 pwl(0 0 1n 0 1.1n {vdd})",
            "rrstb rstb_drive rstb 1k",
            f"vclock clock_drive 0 pulse(0 {vdd} {clock_delay} {CLOCK_EDGE} {CLOCK_EDGE} "
            f"{UI / 2 - CLOCK_EDGE} {UI})",
            "rclock clock_drive clk_in 50",
            "rcmp adapt_cmp 0 100k",
            control_sources(vdd, levels),
            f"xlane {ports} rx_lane",
            OUTPUT_LOADS,
            # Integrate by the trapezoidal rule with at most 20 ps a step, under which the
            # front end's step row holds; gear took 30 % more CPU for the same eye.
            ".option method=trap klu",
            f".tran 4p {stop} 0 {MAX_STEP}",
            ".control",
            "set wr_singlescale", "set wr_vecnames",
            f"save {save}",
            "run",
            f"wrdata lane.txt {save}",
            ".endc", ".end", ""]
    say(f"transistor lane: {total_bits} bits through {length} m at {BIT_RATE / 1e6:.0f} Mb/s, "
        f"dac {codes['dac']}, code {codes['code']}, gain {codes['gain']}, trim {codes['rc_trim']}, "
        f"clock phase {clock_delay * 1e12:.0f} ps")
    spice("\n".join(deck), folder, "lane")
    vectors = lane_measure.read_vectors(folder / "lane.txt")
    return measure_lane(vectors, bits, start, vdd, scalars["clock_delay_s"], result, codes, setting, folder,
                        length)


def measure_lane(vectors, bits, start, vdd, aperture, result, codes, setting, folder, length=LANE_LENGTH):
    timebase = vectors["time"]
    byte_signals = [vectors[f"v(byte{bit})"] for bit in range(8)]
    received, captures = lane_measure.bits_from_demux(timebase, byte_signals, vectors["v(word_clk)"], vdd)

    # compare after settling
    settle_time = start + settle_bits() * UI
    skip = 8 * sum(1 for capture_s, _ in captures if capture_s < settle_time + 16 * UI)
    comparison = lane_measure.compare(received, prbs.prbs7(127), skip)
    say(f"compared {comparison['bits']} bits, {comparison['errors']} errors")

    # eye at the slicer input
    vdiff = vectors["v(xlane.post_outp)"] - vectors["v(xlane.post_outm)"]
    window = timebase >= settle_time
    delay = lane_measure.chain_delay(timebase[window], vdiff[window], start, UI, bits)
    eye = lane_measure.eye_height(timebase[window], vdiff[window], start + delay, UI, bits)
    lane_eye_mv = eye["height_v"] * 1e3
    model_eye = model_corner.eye_at(result, length, codes["code"], codes["gain"])
    eye_error = lane_measure.eye_error_pct(model_eye["eye_mv"], lane_eye_mv)
    say(f"eye {lane_eye_mv:.1f} mV against the model's {model_eye['eye_mv']:.1f} mV ({eye_error:.2f} %)")

    # sampling instant against the model's eye centre, both from the photodiode edge of a bit
    clock_edges = lane_measure.crossings(timebase, vectors["v(clk_in)"], vdd / 2, rising=True)
    clock_edges = clock_edges[clock_edges > settle_time]
    if clock_edges.size == 0:
        raise BenchError("no clock edge at the clock pin after settling")
    sample_phase = (clock_edges[0] + aperture - start) % UI
    model_centre = model_eye["centre_ui"] * UI
    lane_centre = (delay + eye["centre_s"]) % UI
    sample_error = lane_measure.sample_error_ui(sample_phase, model_centre, UI)
    centre_error = lane_measure.sample_error_ui(lane_centre, model_centre, UI)

    # latency and energy
    edges = [start + index * UI for index in range(len(bits))]
    latency = lane_measure.word_latency(captures, skip, comparison["offset"], edges, UI)
    energy = {name: lane_measure.energy_pj_per_bit(timebase, vectors[f"i({source})"], vdd, BIT_RATE,
                                                   settle_time, timebase[-1])
              for name, source in (("analog", "vsupa"), ("digital", "vsupd"))}
    lane_measure.plot_eye(timebase[window], vdiff[window], UI, start + delay + eye["centre_s"] - UI,
                          str(folder.parent.parent / f"eye_{length}m.png"),
                          f"Slicer input, {length} m, {BIT_RATE / 1e6:.0f} Mb/s, {setting['SIGNOFF_CORNER']}, "
                          "extracted front end")
    return {
        "errors": comparison["errors"],
        "bits": comparison["bits"],
        "eye_mv": lane_eye_mv,
        "model_eye_mv": model_eye["eye_mv"],
        "eye_error_pct": eye_error,
        "latency_ui": latency,
        "energy_pj_per_bit": energy["analog"] + energy["digital"],
        "energy_analog_pj_per_bit": energy["analog"],
        "energy_digital_pj_per_bit": energy["digital"],
        "sample_error_ui": abs(sample_error),
        "centre_error_ui": abs(centre_error),
        "bits_simulated": len(bits),
    }


# entry point

def model_pass(measure, work, name, run_name, setting, mode):
    model_dir = work / name
    say(f"running the model on {measure.name}")
    if mode.full:
        result = model_corner.run(str(measure), str(model_dir), setting["SIGNOFF_CORNER"], run_name)
    else:
        result = model_corner.run(str(measure), str(model_dir), setting["SIGNOFF_CORNER"], run_name,
                                  make_plots=False, lengths=mode.lengths, budgets=False)
    return model_dir, result


def train_at(setting, work, run_name, mode):
    """Measure the blocks, trim, run the model and train the logic at one corner.

    Without mode.full, only what the mode's lengths, training runs and lane need is made.
    """
    # Pass 1 at the middle trim, for the timer ramps and the tables of the trim
    measure, scalars = stage("block measurements",
                             lambda: measure_blocks(setting, work, FIRST_TRIM, noise=mode.full))
    model_dir, result = stage("model", lambda: model_pass(measure, work, f"model_trim{FIRST_TRIM}",
                                                          run_name, setting, mode))
    trim = stage("trim", lambda: find_trim(model_dir, work, max(mode.lengths)))
    say(f"the logic trimmed the filter to rc_trim {trim}")

    # Pass 2 at the trim found
    if trim != FIRST_TRIM:
        measure = stage("filter at the trim", lambda: remeasure_filter(setting, work, measure, trim))
        model_dir, result = stage("model at the trim", lambda: model_pass(measure, work, f"model_trim{trim}",
                                                                          run_name, setting, mode))
    figures = {"rc_trim": trim}
    measured = {
        "slicer_offset_mv": abs(scalars["slicer_offset_v"]) * 1e3,
        "comparator_offset_mv": abs(scalars["comparator_offset_v"]) * 1e3,
        "plate_capacitance_ff": scalars["plate_capacitance_f"] * 1e15,
        "clock_delay_ps": scalars["clock_delay_s"] * 1e12,
        "slicer_aperture_ps": scalars["slicer_aperture_s"] * 1e12,
    }

    # Train the mode's runs at its lengths, with the poles where it asks
    runs = TRAINING_RUNS[:mode.runs]
    jobs = [lambda: train_runs(model_dir, work, mode.lengths, runs)]
    if mode.poles:
        jobs.append(lambda: pole_errors(setting, work, trim))
    done = stage("training and poles" if mode.poles else "training", lambda: in_order(*jobs))
    trained = done[0]
    if mode.poles:
        figures.update(done[1])
    figures.update(model_figures(result, trained) if mode.full else code_figures(result, trained, mode.lengths))
    figures.update(measured)
    codes = {length: trained[length]["first"] for length in mode.lengths}
    if mode.full:
        traces = {f"{length} m": trained[length]["first"]["trace"] for length in mode.lengths}
        plots.training_png(model_dir / "training.png", traces,
                           f"CTLE code in training on the model, PRBS7, {setting['SIGNOFF_CORNER']}")
    return figures, codes, result, scalars


def at_temperature(setting, work, temp):
    """The corner's setting with its header moved to another temperature."""
    lines = pathlib.Path(setting["SIGNOFF_HEADER"]).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [".temp"]]
    if len(found) != 1:
        raise BenchError(f"{setting['SIGNOFF_HEADER']}: expected one .temp line, found {len(found)}")
    lines[found[0]] = f".temp {temp}"
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return dict(setting, SIGNOFF_HEADER=str(header), SIGNOFF_TEMP=str(temp))


def cold_hot(setting, work, run_name):
    """Train at -20 C, then run the lane at 85 C with every code and the trim held."""
    cold = at_temperature(setting, work / "cold", -20)
    hot = at_temperature(setting, work / "hot", 85)
    _, codes, _, _ = train_at(cold, work / "cold", run_name + ", trained at -20 C", MODES["lane"])
    held = codes[LANE_LENGTH]
    say(f"codes trained at -20 C: {LANE_LENGTH} m dac {held['dac']} code {held['code']} trim {held['rc_trim']}")

    # place the bench clock by the model at 85 C, then hold the cold codes
    _, _, result, scalars = train_at(hot, work / "hot", run_name + ", model at 85 C", MODES["lane"])
    return lane_run(hot, work / "hot", codes, result, scalars)


def main():
    runner.PREFIX = "lane"
    name = sys.argv[1] if len(sys.argv) > 1 else ""
    if name not in MODES:
        print(f"usage: lane.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    mode = MODES[name]
    started = time.time()
    try:
        setting = environment()
        work = pathlib.Path(setting["SIGNOFF_DIR"])
        run_name = f"the {name} bench at {setting['SIGNOFF_CORNER']}"
        if mode.half:
            use_half_rate()
            say("half rate: 625 Mb/s, bench clock at 625 MHz, half set")

        if name == "cold_hot":
            figures = cold_hot(setting, work, run_name)
        else:
            figures, codes, result, scalars = train_at(setting, work, run_name, mode)
            if mode.lane:
                if mode.package:
                    say("package: 1 nH and 0.2 Ohm on vdda, vssa, vddd and vssd in the transistor lane")
                figures.update(stage("transistor lane", lambda: lane_run(setting, work, codes, result, scalars,
                                                                         mode.package, mode.lane)))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
        figures["wall_seconds"] = time.time() - started
    except Exception as error:  # every failure must end the bench non-zero
        print(f"[lane] failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(lane_measure.text_figures(figures), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
