#!/usr/bin/env python3
"""CITRAL balance runs on transistors"""

import json
import os
import pathlib
import resource
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import adapt_measure  # noqa: E402
import lane  # noqa: E402
import lane_measure  # noqa: E402
import runner  # noqa: E402
from runner import BenchError, environment, preamble, say, spice  # noqa: E402
from model import corner as model_corner  # noqa: E402
from model import photocurrent, prbs  # noqa: E402
from model.adapt import DECISION_WORDS  # noqa: E402

LENGTH = 50
UI = lane.UI
START = adapt_measure.SETTLE

# decision 0 takes the step of the data's start, which the filter's output coupling passes
JUDGED = (1,)
LANE_DECISIONS = 2

# the drive of the postamplifier is taken from the lane at this resolution
DRIVE_STEP = UI / 16
MAX_STEP = lane.MAX_STEP

SAMPLES = 30
FIRST_SEED = 1001
DC_LEVELS = (0.0, 0.02, -0.02)
# mismatch decisions: a settling decision at the lower code, then one at each code
MISMATCH_DECISIONS = 3

PLATE_PROBES = ("v(xlane.xcompare.pband)", "v(xlane.xcompare.plp)", "v(adapt_cmp)")


# model inputs

def model_folder(run):
    """The model folder of a model run: the one at the trim that the logic found."""
    run = pathlib.Path(run)
    found = sorted(path for path in run.glob("model_trim*") if (path / "model.json").is_file())
    if not found:
        raise BenchError(f"{run}: no model_trim*/model.json (run the model bench at this corner first)")
    if len(found) > 2:
        raise BenchError(f"{run}: more than two model folders")
    # the model bench writes the first trim and, if the logic moved it, the trim it found
    if len(found) == 2:
        found = [path for path in found if path.name != f"model_trim{lane.FIRST_TRIM}"]
        if len(found) != 1:
            raise BenchError(f"{run}: two model folders, neither at rc_trim {lane.FIRST_TRIM}")
    return found[0]


def model_signs(record):
    """The model's balance code and its sign at every code, from its balance rows.

    The sign and the plate difference are the model's PRBS7 ones, the pattern that the lane
    runs. The up probability over random data is kept for the report.
    """
    rows = record.get("balance")
    code = record.get("balance_code")
    if not isinstance(rows, list) or not rows or not isinstance(code, int):
        raise BenchError("model: no balance rows or balance code")
    signs = {}
    for row in rows:
        try:
            signs[int(row["code"])] = {
                "up": float(row["up_prbs7"]) >= 0.5,
                "up_probability": float(row["up_random"]),
                "decision_v": DECISION_WORDS * float(row["drift_prbs7_v"]),
            }
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"model: garbled balance row {row!r}") from None
    if code not in signs:
        raise BenchError(f"model: balance code {code} has no row")
    return code, signs


def neighbourhood(code, count):
    """The balance code and its two neighbours, moved inside the code range at an end stop."""
    if count < 3:
        raise BenchError("fewer than three CTLE codes")
    low = min(max(code - 1, 0), count - 3)
    return [low, low + 1, low + 2]


def read_model(run):
    folder = model_folder(run)
    try:
        result = json.loads((folder / "model.json").read_text())
        record = result["lengths"][str(LENGTH)]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{folder}: no readable {LENGTH} m record ({error})") from None
    return folder, result, record


def trained_codes(folder, work):
    """DAC, gain and trim of the logic trained on the model's 50 m table, as the lane trains it."""
    import train
    result = train.train(str(folder / f"tables_{LENGTH}m.txt"), str(work), data="prbs7", seed=1)
    say(f"logic trained on the model: dac {result['dac']}, code {result['code']}, gain {result['gain']}, "
        f"rc_trim {result['rc_trim']}")
    return result


# measurements

def decision_at(time_s, vdiff, decision, index, vdd):
    """Integrated plate difference, strobed plate difference and decision of one decision."""
    time_s = numpy.asarray(time_s, dtype=float)
    vdiff = numpy.asarray(vdiff, dtype=float)
    decision = numpy.asarray(decision, dtype=float)
    if not (time_s.size == vdiff.size == decision.size):
        raise BenchError("plate vectors of unequal length")
    integrated, length = adapt_measure.integrated(time_s, vdiff, index)
    strobed = adapt_measure.word_start(index, adapt_measure.WORDS) + adapt_measure.CLOCK_TO_OUTPUT - 0.1e-9
    read = adapt_measure.word_start(index + 1, 1) - 0.2e-9
    if time_s[-1] < read:
        raise BenchError("decision run ends before the decision is read")
    level = float(numpy.interp(read, time_s, decision))
    if vdd * 0.2 < level < vdd * 0.8:
        raise BenchError(f"decision {index}: comparator output at {level:.2f} V, neither up nor down")
    return {"integrated_v": integrated, "strobed_v": float(numpy.interp(strobed, time_s, vdiff)),
            "length_s": length, "up": level > vdd / 2}


def flip_between(codes, ups):
    """Where the decisions turn from up to down over ascending codes.

    Returns the pair of codes around the turn as (last up, first down), with None on the side
    that the codes do not reach. Decisions that turn more than once raise.
    """
    codes = list(codes)
    ups = [bool(up) for up in ups]
    if len(codes) < 2 or len(codes) != len(ups):
        raise BenchError("flip: too few decisions")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise BenchError("flip: codes do not ascend")
    turns = [index for index in range(len(ups) - 1) if ups[index] != ups[index + 1]]
    if len(turns) > 1 or (turns and not ups[turns[0]]):
        raise BenchError("flip: decisions do not turn once from up to down ("
                         + " ".join(f"{code}:{'up' if up else 'down'}" for code, up in zip(codes, ups)) + ")")
    if not turns:
        return (codes[-1], None) if ups[0] else (None, codes[0])
    return codes[turns[0]], codes[turns[0] + 1]


def flip_code(codes, strobed, ups):
    """Flip as a fractional code: the strobed plate difference interpolated to zero.

    The comparator's own offset is not known in a mismatch sample, so the decisions rule: the
    fraction only places the flip inside the pair of codes that the decisions bracket, or
    outside it by extrapolation when they do not.
    """
    codes = numpy.asarray(codes, dtype=float)
    strobed = numpy.asarray(strobed, dtype=float)
    if codes.size != 2 or strobed.size != 2 or not numpy.all(numpy.isfinite(strobed)):
        raise BenchError("flip: needs the plate difference at two codes")
    slope = (strobed[1] - strobed[0]) / (codes[1] - codes[0])
    if not slope < 0:
        raise BenchError(f"flip: plate difference does not fall with the code ({strobed[0] * 1e3:+.2f}, "
                         f"{strobed[1] * 1e3:+.2f} mV)")
    crossing = codes[0] - strobed[0] / slope
    low, high = flip_between(codes.astype(int), ups)
    if low is not None and high is not None:
        return float(min(max(crossing, codes[0]), codes[1])), True
    if low is not None:
        return float(max(crossing, codes[1])), False
    return float(min(crossing, codes[0])), False


def within_one_code(flip, nominal):
    return abs(flip - nominal) < 1.0


# decks

def settled_reset(vdd):
    """rstb high from the operating point on, so every block starts biased and settled.

    The logic adapts only after the wake, the trim search and the DAC calibration, long after
    rstb. From rstb rising, the detectors' standing current and the filter's 1 MHz output
    coupling take about a microsecond to settle, and the two paths settle differently, which
    the chopping does not remove.
    """
    return [f"vrstb rstb_drive 0 dc {vdd}", "rrstb rstb_drive rstb 1k"]


def control_lines(vdd, dac, code, gain, trim, decisions):
    """Static lane inputs and the logic's det_swap, int_rst and strobe."""
    levels = lane.trim_levels(dac, code, gain, trim)
    for name in ("det_swap", "int_rst", "strobe"):
        levels.pop(name)
    levels.update(adapt_measure.control_waveforms(vdd, decisions))
    return adapt_measure.control(vdd, {name: (level if isinstance(level, str) else bool(level))
                                       for name, level in levels.items()})


def lane_deck(setting, pwl, dac, code, gain, trim, clock_delay, decisions):
    """The whole lane from the photodiode, the adaptation path run by the logic's waveforms."""
    vdd = float(setting["SIGNOFF_VDD"])
    stop = adapt_measure.word_start(decisions, 1)
    save = "v(xlane.ctle_outp) v(xlane.ctle_outm) v(xlane.post_outp) v(xlane.post_outm) " + " ".join(PLATE_PROBES)
    return "\n".join([
        preamble(setting, "CITRAL lane balance decisions"),
        lane.photodiode(lane.pwl_source(pwl)),
        lane.supplies(vdd),
        *settled_reset(vdd),
        f"vclock clock_drive 0 pulse(0 {vdd} {clock_delay} {lane.CLOCK_EDGE} {lane.CLOCK_EDGE} "
        f"{UI / 2 - lane.CLOCK_EDGE} {UI})",
        "rclock clock_drive clk_in 50",
        control_lines(vdd, dac, code, gain, trim, decisions),
        f"xlane {lane.LANE_PORTS} rx_lane",
        lane.OUTPUT_LOADS,
        # Load adapt_cmp with the logic's input only, as the lane bench does with its resistor
        "rcmp adapt_cmp 0 100k",
        ".option method=trap klu",
        f".tran 4p {stop} 0 {MAX_STEP}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"save {save}",
        "run",
        "let vdiff = v(xlane.xcompare.pband) - v(xlane.xcompare.plp)",
        "let decision = v(adapt_cmp)",
        "let ctle_p = v(xlane.ctle_outp)",
        "let ctle_m = v(xlane.ctle_outm)",
        "let post_diff = v(xlane.post_outp) - v(xlane.post_outm)",
        "let post_p = v(xlane.post_outp)",
        "let post_m = v(xlane.post_outm)",
        "wrdata plates.txt vdiff decision",
        "linearize",
        "wrdata drive.txt ctle_p ctle_m post_diff post_p post_m",
        ".endc", ".end", ""])


def photocurrent_file(folder, decisions):
    """PRBS7 at 50 m from START through the last decision."""
    stop = adapt_measure.word_start(decisions, 1)
    bits = prbs.prbs7(int(numpy.ceil((stop - START) / UI)) + 2)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "photocurrent.pwl"
    photocurrent.write_pwl(str(path), bits, LENGTH, lane.BIT_RATE, START, UI / 16)
    return path, len(bits)


def run_r10(setting, work, model_run):
    folder, result, record = read_model(model_run)
    balance, signs = model_signs(record)
    codes = neighbourhood(balance, len(signs))
    trained = trained_codes(folder, work / "train")
    say(f"model {folder.name}: balance code {balance} at {LENGTH} m, optimum {record.get('optimum_code')}, "
        f"model signs " + " ".join(f"{code}:{'up' if signs[code]['up'] else 'down'}" for code in codes))
    return codes, balance, signs, trained, result


def lane_decisions(setting, work, code, trained, result, decisions=LANE_DECISIONS):
    vdd = float(setting["SIGNOFF_VDD"])
    folder = work / f"lane_code{code}"
    pwl, bits = photocurrent_file(folder, decisions)
    phase = model_corner.clock_phase_s(result, LENGTH, code, trained["gain"])
    clock_delay = (START + phase - lane.CLOCK_EDGE / 2) % UI
    deck = lane_deck(setting, pwl, trained["dac"], code, trained["gain"], trained["rc_trim"], clock_delay,
                     decisions)
    say(f"lane at code {code}: {decisions} decisions, {bits} bits")
    spice(deck, folder, "lane")
    vectors = adapt_measure.read(folder / "plates.txt", ("time", "vdiff", "decision"))
    return [decision_at(vectors["time"], vectors["vdiff"], vectors["decision"], index, vdd)
            for index in range(decisions)]


# the adaptation path alone, for the mismatch samples

ADAPTATION_BLOCKS = ("xbias", "xfilter", "xtimer", "xcompare", "xdetector1", "xdetector2")
ADAPTATION_PORTS = ("post_outp post_outm rstb en gain rc_trim0 rc_trim1 rc_trim2 rc_trim3 rc_start rc_done half "
                    "det_swap int_rst strobe adapt_cmp vdda")


def adaptation_top(lane_text):
    """The lane top level cut down to the references and the adaptation path.

    Built from the lane's own top level so that every block, port and wire load of the path stays
    as in the lane. The references of the other blocks feed a load in place of their blocks.
    """
    kept, header, done = [], False, False
    for line in lane_text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and words[1] == "rx_lane":
            header = True
            continue
        if header and line.startswith("+"):
            continue
        header = False
        if first == ".ends":
            done = True
            break
        if words[0] in ADAPTATION_BLOCKS or words[0].startswith("cwire_post"):
            kept.append(line)
    names = [line.split()[0] for line in kept]
    if not done or any(name not in names for name in ADAPTATION_BLOCKS):
        raise BenchError("lane top level: no rx_lane subcircuit with the whole adaptation path")
    filter_line = kept[names.index("xfilter")].split()
    if filter_line[1:3] != ["post_outp", "post_outm"]:
        raise BenchError("lane top level: the filter is not fed from the postamplifier")
    return "\n".join([
        f".subckt rx_adaptation {ADAPTATION_PORTS} vssa",
        "rspare_dac ib_dac vssa 10k",
        "rspare_ctle ib_ctle vssa 10k",
        "rspare_post ib_post vssa 10k",
        *kept,
        ".ends rx_adaptation", ""])


def postamp_load(postamp_text):
    """Width and length of the postamplifier's output load on outp, its output resistance."""
    for line in postamp_text.splitlines():
        words = line.split()
        if len(words) > 3 and words[1:3] == ["vdd", "outp"] and "res_high_po" in line:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                return float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                break
    raise BenchError("postamplifier: no res_high_po load from vdd to outp")


def drive_pwl(time_s, values, step, stop):
    """A recorded node as PWL points on an even grid."""
    time_s = numpy.asarray(time_s, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time_s.size < 2 or time_s[-1] < stop - step:
        raise BenchError("recorded drive ends before the run")
    grid = numpy.arange(0.0, stop + step / 2, step)
    sampled = numpy.interp(grid, time_s, values)
    return "\n".join(["pwl("] + [f"+ {when:.6e} {value:.6e}" for when, value in zip(grid, sampled)] + ["+ )"])


def adaptation_deck(setting, header_path, top_path, drive, gain_trim, load, dc_offset, decisions, step=None):
    """The adaptation path fed with the lane's postamplifier outputs through the postamplifier's load."""
    vdd = float(setting["SIGNOFF_VDD"])
    gain, trim = gain_trim
    width, length = load
    stop = adapt_measure.word_start(decisions, 1)
    levels = {"en": 1, "gain": gain, "half": 0, "rc_start": 0}
    levels.update({f"rc_trim{bit}": (trim >> bit) & 1 for bit in range(4)})
    levels.update(adapt_measure.control_waveforms(vdd, decisions))
    levels = {name: (level if isinstance(level, str) else bool(level)) for name, level in levels.items()}
    return "\n".join([
        "CITRAL balance decisions from the postamplifier output",
        f".include {header_path}",
        f".include {setting['SIGNOFF_NETLIST']}",
        f".include {top_path}",
        f"vsupa vdda 0 dc {vdd}",
        *settled_reset(vdd),
        adapt_measure.control(vdd, levels),
        # Play back each postamplifier output with its DC share through a copy of its load
        f"vpost_p post_src_p 0 {drive['post_p']}",
        f"vpost_m post_src_m 0 {drive['post_m']}",
        f"vdc_p post_dc_p post_src_p dc {dc_offset / 2}",
        f"vdc_m post_dc_m post_src_m dc {-dc_offset / 2}",
        f"xload_p post_dc_p post_outp 0 sky130_fd_pr__res_high_po w={width} l={length}",
        f"xload_m post_dc_m post_outm 0 sky130_fd_pr__res_high_po w={width} l={length}",
        f"xpath {ADAPTATION_PORTS} 0 rx_adaptation",
        "rcmp adapt_cmp 0 100k",
        ".option method=trap klu",
        f".tran 4p {stop} 0 {step or MAX_STEP}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save v(xpath.xcompare.pband) v(xpath.xcompare.plp) v(adapt_cmp)",
        "run",
        "let vdiff = v(xpath.xcompare.pband) - v(xpath.xcompare.plp)",
        "let decision = v(adapt_cmp)",
        "wrdata plates.txt vdiff decision",
        ".endc", ".end", ""])


# runs

def in_parallel(jobs, work_items):
    """Run the decks of a list of calls on at most jobs workers, in order of the list."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(item) for item in work_items]
        return [future.result() for future in futures]


def lane_case(codes, decisions, signs, balance):
    """Pass or fail of the lane's sign at each code against the model's sign table."""
    lines, passed = [], True
    for code, found in zip(codes, decisions):
        judged = [found[index] for index in JUDGED]
        up = judged[-1]["up"]
        model = signs[code]
        agree = all(entry["up"] == model["up"] for entry in judged)
        passed &= agree
        where = "below" if code < balance else "above" if code > balance else "at"
        lines.append(
            f"code {code} ({where} the balance): plates {judged[-1]['integrated_v'] * 1e3:+.2f} mV integrated, "
            f"{judged[-1]['strobed_v'] * 1e3:+.2f} mV at the strobe, decision {'up' if up else 'down'}; "
            f"model {'up' if model['up'] else 'down'} ({model['decision_v'] * 1e3:+.2f} mV over PRBS7, "
            f"up probability {model['up_probability']:.2f} over random data): {'PASS' if agree else 'FAIL'}")
    return lines, passed


def record_drive(folder, stop):
    vectors = adapt_measure.read(folder / "drive.txt", ("time", "post_p", "post_m"))
    return {name: drive_pwl(vectors["time"], vectors[name], DRIVE_STEP, stop) for name in ("post_p", "post_m")}


def playback(setting, folder, header_path, top_path, drive, trained, load, dc_offset, step=None):
    vdd = float(setting["SIGNOFF_VDD"])
    deck = adaptation_deck(setting, header_path, top_path, drive, (trained["gain"], trained["rc_trim"]), load,
                           dc_offset, LANE_DECISIONS, step)
    spice(deck, folder, "review")
    vectors = adapt_measure.read(folder / "plates.txt", ("time", "vdiff", "decision"))
    return [decision_at(vectors["time"], vectors["vdiff"], vectors["decision"], index, vdd)
            for index in range(LANE_DECISIONS)]


def sample_flip(codes, found):
    judged = [entry[JUDGED[-1]] for entry in found]
    return flip_code(codes, [entry["strobed_v"] for entry in judged], [entry["up"] for entry in judged])


def mismatch_runs(setting, work, codes, decisions, trained, jobs, samples, figures):
    """R4 and R5: the flip of fixed-seed mismatch samples, with and without DC at the postamplifier."""
    ups = [found[JUDGED[-1]]["up"] for found in decisions]
    low, high = flip_between(codes, ups)
    if low is None or high is None:
        say(f"R4 and R5: the lane's decisions do not turn inside codes {codes[0]} to {codes[-1]}, so there is "
            f"no nominal flip to bracket and no sample is run: FAIL")
        figures["samples_run"] = 0
        return False
    pair = [low, high]
    strobed = {code: found[JUDGED[-1]]["strobed_v"] for code, found in zip(codes, decisions)}
    nominal, _ = flip_code(pair, [strobed[code] for code in pair], [True, False])
    say(f"nominal flip between codes {low} and {high}, at {nominal:.2f} by the plate difference")
    figures["nominal_flip_code"] = nominal

    # Record the postamplifier outputs of the lane at both codes
    stop = adapt_measure.word_start(LANE_DECISIONS, 1)
    drives = {code: record_drive(work / f"lane_code{code}", stop) for code in pair}
    top_path = work / "rx_adaptation.spice"
    top_path.write_text(adaptation_top((ROOT / "ip" / "rx_lane.spice").read_text()))
    load = postamp_load((ROOT / "ip" / "postamp.spice").read_text())
    header = pathlib.Path(setting["SIGNOFF_HEADER"]).read_text()

    # Play the lane back without mismatch, against the lane's own decisions
    nominal_runs = in_parallel(jobs, [
        (lambda code=code: playback(setting, work / f"nominal_code{code}", setting["SIGNOFF_HEADER"], top_path,
                                    drives[code], trained, load, 0.0)) for code in pair])
    agree = True
    for code, found in zip(pair, nominal_runs):
        lane_entry = decisions[codes.index(code)][JUDGED[-1]]
        entry = found[JUDGED[-1]]
        same = entry["up"] == lane_entry["up"]
        agree &= same
        say(f"playback at code {code}: plates {entry['integrated_v'] * 1e3:+.2f} mV against "
            f"{lane_entry['integrated_v'] * 1e3:+.2f} mV in the lane: {'PASS' if same else 'FAIL'}")
        figures[f"playback_plates_code{code}_mv"] = entry["integrated_v"] * 1e3
    if not agree:
        say("playback does not reproduce the lane's decisions, so the samples are not run")
        figures["samples_run"] = 0
        return False

    # Run every sample at both codes and each DC level
    say(f"{samples} of {SAMPLES} mismatch samples, seeds {FIRST_SEED} on, codes {low} and {high}, "
        "DC " + ", ".join(f"{level * 1e3:+.0f} mV" for level in DC_LEVELS))
    passed_r4, passed_r5, run = 0, 0, 0
    shifts = []
    for seed in range(FIRST_SEED, FIRST_SEED + samples):
        folder = work / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        header_path = folder / "header.spice"
        header_path.write_text(adapt_measure.mismatch_header(header, seed))
        calls = [(lambda code=code, level=level: playback(
            setting, folder / f"code{code}_dc{round(level * 1e3):+d}", header_path, top_path, drives[code], trained,
            load, level)) for level in DC_LEVELS for code in pair]
        found = in_parallel(jobs, calls)
        flips = {}
        for number, level in enumerate(DC_LEVELS):
            flips[level] = sample_flip(pair, found[2 * number:2 * number + 2])
        flip, bracketed = flips[0.0]
        within = bracketed and within_one_code(flip, nominal)
        moves = [flips[level][0] - flip for level in DC_LEVELS[1:]]
        small = all(abs(move) < 1.0 for move in moves) and all(flips[level][1] for level in DC_LEVELS)
        passed_r4 += within
        passed_r5 += small
        run += 1
        shifts += moves
        decided = " ".join(f"{'U' if entry[JUDGED[-1]]['up'] else 'D'}" for entry in found)
        say(f"seed {seed}: flip at {flip:.2f}{'' if bracketed else ' (outside the codes, extrapolated)'}, "
            f"{flip - nominal:+.2f} codes from nominal: R4 {'PASS' if within else 'FAIL'}; "
            + ", ".join(f"{level * 1e3:+.0f} mV moves it {move:+.2f} codes"
                        for level, move in zip(DC_LEVELS[1:], moves))
            + f": R5 {'PASS' if small else 'FAIL'} (decisions {decided})")
    figures["samples_run"] = run
    figures["r4_samples_within_one_code"] = passed_r4
    figures["r5_samples_moved_under_one_code"] = passed_r5
    if shifts:
        figures["r5_largest_move_codes"] = float(numpy.abs(shifts).max())
    say(f"R4: {passed_r4} of {run} samples flip within one code of the nominal flip "
        f"({SAMPLES - run} of {SAMPLES} not run): {'PASS' if run == SAMPLES and passed_r4 == run else 'FAIL'}")
    say(f"R5: {passed_r5} of {run} samples move by less than one code with +-20 mV "
        f"({SAMPLES - run} of {SAMPLES} not run): {'PASS' if run == SAMPLES and passed_r5 == run else 'FAIL'}")
    return run == SAMPLES and passed_r4 == run and passed_r5 == run


def main():
    runner.PREFIX = "review_balance"
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("r10", "r4_r5"):
        print("usage: review_balance.py r10|r4_r5", file=sys.stderr)
        return 2
    runner.PREFIX = f"review_{mode}"
    started = time.time()
    failed = False
    figures = {}
    try:
        setting = environment()
        if setting["SIGNOFF_CORNER"] != "tt":
            raise BenchError("the balance runs are set up at tt only")
        model_run = os.environ.get("REVIEW_MODEL")
        if not model_run:
            raise BenchError("REVIEW_MODEL names no model run")
        jobs = int(os.environ.get("REVIEW_JOBS", "1"))
        samples = int(os.environ.get("REVIEW_SAMPLES", str(SAMPLES)))
        if not 0 <= samples <= SAMPLES:
            raise BenchError(f"REVIEW_SAMPLES must be 0 to {SAMPLES}")
        work = pathlib.Path(setting["SIGNOFF_DIR"])

        # Sign at the balance code and its neighbours on the whole lane
        codes, balance, signs, trained, result = run_r10(setting, work, model_run)
        decisions = in_parallel(jobs, [
            (lambda code=code: lane_decisions(setting, work, code, trained, result)) for code in codes])
        for code, found in zip(codes, decisions):
            say(f"code {code}: " + ", ".join(
                f"decision {index} {entry['integrated_v'] * 1e3:+.2f} mV {'up' if entry['up'] else 'down'}"
                for index, entry in enumerate(found)) + " (decision 0 takes the data's start)")
        lines, passed = lane_case(codes, decisions, signs, balance)
        for line in lines:
            say("R10 " + line)
        say(f"R10 sign at the balance code and its neighbours: {'PASS' if passed else 'FAIL'}")
        figures["balance_code"] = balance
        figures["r10_sign_ok"] = int(passed)
        for code, found in zip(codes, decisions):
            figures[f"plates_code{code}_mv"] = found[JUDGED[-1]]["integrated_v"] * 1e3
            figures[f"up_code{code}"] = int(found[JUDGED[-1]]["up"])
        failed |= not passed

        if mode == "r4_r5":
            failed |= not mismatch_runs(setting, work, codes, decisions, trained, jobs, samples, figures)

        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
        figures["wall_seconds"] = time.time() - started
    except Exception as error:  # every failure must end the bench non-zero
        print(f"[{runner.PREFIX}] failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(lane_measure.text_figures(figures), flush=True)
    say("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
