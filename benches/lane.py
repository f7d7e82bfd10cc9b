#!/usr/bin/env python3
"""CITRAL model and lane bench"""

import json
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import lane_measure  # noqa: E402
import runner  # noqa: E402
import train  # noqa: E402
from runner import BenchError, environment, preamble, say, spice  # noqa: E402
from model import corner as model_corner  # noqa: E402
from model import photocurrent, prbs  # noqa: E402

BIT_RATE = 1.25e9
UI = 1.0 / BIT_RATE
CODES = range(16)
ADAPT_CODE = 8
# Compare from 103 ns after rstb, past the specification's 100 ns wake time.
# At ss the DAC reference and the pedestal mirror settle 80 ns after rstb.
SETTLE_BITS = 104
CLOCK_EDGE = 50e-12
MAX_STEP = "20p"
COMPARED_BITS = 127
LENGTHS = (10, 50)
# average photocurrent, gain and two DAC codes about the threshold, for the DC transfer
DC_POINTS = {10: (200e-6, 0, (124, 140)), 50: (41.7e-6, 1, (45, 61))}
LANE_PORTS = ("pd clk_in rstb en dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 code0 code1 code2 code3 "
              "gain rc_trim0 rc_trim1 rc_trim2 rc_trim3 rc_start rc_done half det_swap int_rst strobe adapt_cmp "
              "byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 word_clk vdd 0")


def control_sources(vdd, levels):
    """Logic outputs into the lane, each through the 1 kOhm of a logic driver."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v_{name} {name}_drive 0 dc {vdd if level else 0}")
        lines.append(f"r_{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def code_levels(dac, code, gain, en=1):
    levels = {f"dac{bit}": (dac >> bit) & 1 for bit in range(8)}
    levels.update({f"code{bit}": (code >> bit) & 1 for bit in range(4)})
    # hold the integrator in reset, as the logic does once the code has settled
    levels.update({"gain": gain, "en": en, "half": 0, "det_swap": 0, "int_rst": 1, "strobe": 0})
    # hold the timer off and the filter at trim 6, its code on target at tt
    levels.update({f"rc_trim{bit}": (6 >> bit) & 1 for bit in range(4)})
    levels["rc_start"] = 0
    return levels


def photodiode(source):
    """Bench photodiode: current source, 3 pF, 1 nH bond wire to the pad and its ESD."""
    return "\n".join([
        source,
        "cphotodiode pd_die 0 3p",
        "lbond pd_die pd 1n",
        "xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2",
        "xesdp pd vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2",
    ])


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


def dac_for(current_a):
    return max(0, min(255, round((current_a * 1e6 + 64) / 2)))


# block responses

def measure_chain(setting, folder):
    """AC responses of every block in place, with its real neighbours as loads."""
    vdd = float(setting["SIGNOFF_VDD"])
    average = 41.7e-6
    levels = code_levels(dac_for(average), ADAPT_CODE, 1)
    deck = [preamble(setting, "CITRAL block responses"),
            photodiode(f"iphoto 0 pd_die dc {average} ac 1"),
            f"vsupply vdd 0 dc {vdd}",
            "vrstb rstb 0 dc {vdd}".replace("{vdd}", str(vdd)),
            "vclock clock_drive 0 dc 0",
            "rclock clock_drive clk_in 50",
            "vcmp adapt_cmp_load 0 dc 0",
            "rcmp adapt_cmp adapt_cmp_load 100k",
            control_sources(vdd, levels),
            f"xlane {LANE_PORTS} rx_lane",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames"]
    probes = {
        "tia": "v(xlane.tia_out)-v(xlane.rep_out)",
        "ctle": "v(xlane.ctle_outp)-v(xlane.ctle_outm)",
        "post": "v(xlane.post_outp)-v(xlane.post_outm)",
        "lp": "v(xlane.lpp)-v(xlane.lpm)",
        "band": "v(xlane.bandp)-v(xlane.bandm)",
    }
    runs = [(code, 1) for code in CODES] + [(ADAPT_CODE, 0)]
    for code, gain in runs:
        for bit in range(4):
            deck.append(f"alter v_code{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        deck.append(f"alter v_gain dc = {vdd if gain else 0}")
        deck.append("ac dec 40 1e6 20e9")
        for name, expression in probes.items():
            deck.append(f"let {name}_re = real({expression})")
            deck.append(f"let {name}_im = imag({expression})")
        columns = " ".join(f"{name}_re {name}_im" for name in probes)
        deck.append(f"wrdata ac_code{code}_gain{gain}.txt {columns}")
    for length, (current, gain, codes) in DC_POINTS.items():
        deck.append(f"alter iphoto dc = {current}")
        deck.append(f"alter v_gain dc = {vdd if gain else 0}")
        for index, dac in enumerate(codes):
            for bit in range(8):
                deck.append(f"alter v_dac{bit} dc = {vdd if (dac >> bit) & 1 else 0}")
            deck.append("op")
            deck.append(f"let dc_{length}m_{index} = v(xlane.post_outp)-v(xlane.post_outm)")
            deck.append(f"print dc_{length}m_{index}")
    for bit in range(8):
        deck.append(f"alter v_dac{bit} dc = {vdd if (dac_for(average) >> bit) & 1 else 0}")
    deck += [
        f"alter iphoto dc = {average}",
        "alter v_code0 dc = 0", "alter v_code1 dc = 0", "alter v_code2 dc = 0",
        f"alter v_code3 dc = {vdd}", f"alter v_gain dc = {vdd}",
        "op",
        "print v(xlane.tia_out) v(xlane.rep_out) v(xlane.ctle_outp) v(xlane.ctle_outm) "
        "v(xlane.post_outp) v(xlane.post_outm) i(vsupply)",
        "noise v(xlane.post_outp,xlane.post_outm) iphoto dec 20 1e6 20e9 1",
        "print onoise_total",
        ".endc", ".end", ""]
    log = spice("\n".join(deck), folder, "chain")
    operating = {}
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].startswith(("v(", "i(", "onoise_total", "dc_")):
            try:
                operating[parts[0]] = float(parts[1])
            except ValueError:
                pass
    if "onoise_total" not in operating:
        raise BenchError("chain: no integrated noise printed")
    responses = {}
    for code, gain in runs:
        vectors = lane_measure.read_vectors(folder / f"ac_code{code}_gain{gain}.txt")
        responses[(code, gain)] = {"frequency": vectors["frequency"]}
        for name in probes:
            responses[(code, gain)][name] = (vectors[f"{name}_re"], vectors[f"{name}_im"])
    return responses, operating


def write_responses(responses, folder):
    folder.mkdir(parents=True, exist_ok=True)

    def write(path, freq, real, imag):
        with open(path, "w") as handle:
            handle.write("freq_hz,re,im\n")
            for row in zip(freq, real, imag):
                handle.write("%.6e,%.9e,%.9e\n" % row)

    def ratio(vectors, top, bottom):
        top_re, top_im = vectors[top]
        bottom_re, bottom_im = vectors[bottom]
        value = complex_array(top_re, top_im) / complex_array(bottom_re, bottom_im)
        return value.real, value.imag

    for (code, gain), vectors in responses.items():
        freq = vectors["frequency"]
        if gain == 1:
            write(folder / f"ctle_code{code}.csv", freq, *ratio(vectors, "ctle", "tia"))
        if code == ADAPT_CODE:
            write(folder / f"postamp_gain{gain}.csv", freq, *ratio(vectors, "post", "ctle"))
        if (code, gain) == (ADAPT_CODE, 1):
            write(folder / "frontend.csv", freq, *vectors["tia"])
            write(folder / "filter_lp.csv", freq, *ratio(vectors, "lp", "post"))
            write(folder / "filter_band.csv", freq, *ratio(vectors, "band", "post"))


def complex_array(real, imag):
    import numpy
    return numpy.asarray(real) + 1j * numpy.asarray(imag)


def measure_detector(setting, folder):
    """Square-law sweep of one power detector at the filter's output bias."""
    vdd = float(setting["SIGNOFF_VDD"])
    deck = [preamble(setting, "CITRAL detector sweep"),
            f"vsupply vdd 0 dc {vdd}",
            f"vrstb rstb 0 dc {vdd}",
            f"ven en 0 dc {vdd}",
            "xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 vdd 0 bias",
            "rdac ib_dac 0 10k", "rctle ib_ctle 0 10k", "rpost ib_post 0 10k", "rdet2 ib_det2 0 10k",
            "vpost post 0 dc 1.3",
            "vtrim0 trim0 0 dc 0", "vtrim2 trim2 0 dc {vdd}".replace("{vdd}", str(vdd)),
            "xfilter post post lpp lpm bandp bandm trim0 trim0 trim2 trim0 en ib_filt vdd 0 adapt_filter",
            "ecommon common 0 xfilter.vbias 0 1",
            "vdiff plus common dc 0",
            "eminus minus common plus common -1",
            "xdetector plus minus out en ib_det1 vdd 0 power_detector",
            f"vout out 0 dc {0.45 * vdd}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "dc vdiff -0.05 0.05 0.0025",
            "let iout = i(vout)",
            "let vin = 2*v(plus,common)",
            "wrdata detector.txt vin iout",
            ".endc", ".end", ""]
    spice("\n".join(deck), folder, "detector")
    sweep = lane_measure.read_vectors(folder / "detector.txt")
    return sweep["vin"], sweep["iout"]


def measure_aperture(setting, folder, steps=8):
    """Sampling instant of the slicer after the clock pin edge, by bisection on a data step."""
    vdd = float(setting["SIGNOFF_VDD"])
    edge = 2e-9

    def decides_one(step_time):
        deck = [preamble(setting, "CITRAL slicer aperture"),
                f"vsupply vdd 0 dc {vdd}",
                f"vrstb rstb_drive 0 pwl(0 0 0.2n 0 0.3n {vdd})",
                "rrstb rstb_drive rstb 1k",
                f"vclock clock_drive 0 pulse(0 {vdd} {edge - CLOCK_EDGE / 2} {CLOCK_EDGE} {CLOCK_EDGE} "
                f"{UI / 2 - CLOCK_EDGE} {UI})",
                "rclock clock_drive clk_in 50",
                "xclock clk_in clk_bit rstb vdd 0 clock_buffer",
                "xdemux q clk_bit rstb b0 b1 b2 b3 b4 b5 b6 b7 word vdd 0 demux",
                "vcommon common 0 dc 1.3",
                f"vstep stepped 0 pwl(0 -0.01 {step_time - 10e-12} -0.01 {step_time + 10e-12} 0.01)",
                "rsourcep common_p inp 200", "rsourcem common_m inm 200",
                "eplus common_p common stepped 0 0.5", "eminus common_m common stepped 0 -0.5",
                "xslicer inp inm clk_bit q qb vdd 0 slicer",
                f".tran 2p {edge + 0.6e-9}",
                ".control", "run",
                f"meas tran decision find v(q) at={edge + 0.55e-9}",
                ".endc", ".end", ""]
        log = spice("\n".join(deck), folder, "aperture")
        for line in log.splitlines():
            if line.strip().startswith("decision"):
                return float(line.split("=")[1].split()[0]) > vdd / 2
        raise BenchError("aperture: no decision measured")

    early, late = edge - 0.2e-9, edge + 0.45e-9
    if not decides_one(early) or decides_one(late):
        raise BenchError("aperture: the slicer does not follow a step across the clock edge")
    for _ in range(steps):
        middle = 0.5 * (early + late)
        if decides_one(middle):
            early = middle
        else:
            late = middle
    return 0.5 * (early + late) - edge


def measure_blocks(setting, work):
    measure = work / "measure"
    runs = work / "runs"
    say(f"measuring the blocks at {setting['SIGNOFF_CORNER']}")
    responses, operating = measure_chain(setting, runs / "chain")
    write_responses(responses, measure)
    vin_sweep, iout_sweep = measure_detector(setting, runs / "detector")
    with open(measure / "detector.csv", "w") as handle:
        handle.write("vin_v,iout_a\n")
        for vin, iout in zip(vin_sweep, iout_sweep):
            handle.write(f"{vin:.6e},{iout:.6e}\n")
    delay = measure_aperture(setting, runs / "aperture")
    say(f"slicer samples {delay * 1e12:.1f} ps after the clock pin edge")
    scalars = {
        "corner": setting["SIGNOFF_CORNER"],
        "vdd": float(setting["SIGNOFF_VDD"]),
        "temp": float(setting["SIGNOFF_TEMP"]),
        "clock_delay_s": delay,
        "comparator_offset_v": 0.0,
        "slicer_offset_v": 0.0,
        "noise_v_rms": operating["onoise_total"],
        "supply_current_a": abs(operating.get("i(vsupply)", float("nan"))),
        "dc_transfer": {
            str(length): {"photocurrent_a": current, "gain": gain, "code": ADAPT_CODE,
                          "dac_codes": list(codes),
                          "vdiff_v": [operating[f"dc_{length}m_{index}"] for index in range(len(codes))]}
            for length, (current, gain, codes) in DC_POINTS.items()},
        "operating_point": operating,
    }
    (measure / "scalars.json").write_text(json.dumps(scalars, indent=1))
    return measure, scalars


# training

def train_lengths(model_dir, work):
    trained = {}
    for length in LENGTHS:
        tables = model_dir / f"tables_{length}m.txt"
        result = train.train(str(tables), str(work / f"train_{length}m"), data="prbs7", seed=1)
        say(f"{length} m: logic chose dac {result['dac']}, code {result['code']}, gain {result['gain']}, "
            f"settled {result['settled']} after {result['settle_words']} words")
        trained[length] = result
    return trained


# transistor lane

def lane_run(setting, work, trained, result, scalars):
    vdd = float(setting["SIGNOFF_VDD"])
    length = 50
    codes = trained[length]
    phase = model_corner.clock_phase_s(result, length, codes["code"], codes["gain"])
    start = 20e-9
    total_bits = SETTLE_BITS + COMPARED_BITS + 48
    bits = prbs.prbs7(total_bits)
    folder = work / "runs" / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    pwl = folder / "photocurrent.pwl"
    photocurrent.write_pwl(str(pwl), bits, length, BIT_RATE, start, UI / 16)
    # the pulse source crosses vdd/2 half an edge after its delay
    clock_delay = (start + phase - CLOCK_EDGE / 2) % UI
    stop = start + (total_bits + 2) * UI
    levels = code_levels(codes["dac"], codes["code"], codes["gain"])
    save = ("v(xlane.post_outp) v(xlane.post_outm) v(byte0) v(byte1) v(byte2) v(byte3) v(byte4) "
            "v(byte5) v(byte6) v(byte7) v(word_clk) v(xlane.clk_bit) v(clk_in) i(vsupply)")
    deck = [preamble(setting, "CITRAL transistor lane"),
            photodiode(pwl_source(pwl)),
            f"vsupply vdd 0 dc {vdd}",
            f"vrstb rstb_drive 0 pwl(0 0 1n 0 1.1n {vdd})",
            "rrstb rstb_drive rstb 1k",
            f"vclock clock_drive 0 pulse(0 {vdd} {clock_delay} {CLOCK_EDGE} {CLOCK_EDGE} "
            f"{UI / 2 - CLOCK_EDGE} {UI})",
            "rclock clock_drive clk_in 50",
            "rcmp adapt_cmp 0 100k",
            control_sources(vdd, levels),
            f"xlane {LANE_PORTS} rx_lane",
            "cbyte0 byte0 0 10f", "cbyte1 byte1 0 10f", "cbyte2 byte2 0 10f", "cbyte3 byte3 0 10f",
            "cbyte4 byte4 0 10f", "cbyte5 byte5 0 10f", "cbyte6 byte6 0 10f", "cbyte7 byte7 0 10f",
            "cword word_clk 0 10f",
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
    say(f"transistor lane: {total_bits} bits, clock phase {clock_delay * 1e12:.0f} ps")
    spice("\n".join(deck), folder, "lane")
    vectors = lane_measure.read_vectors(folder / "lane.txt")
    return measure_lane(vectors, bits, start, vdd, scalars["clock_delay_s"], result, codes, setting, folder)


def measure_lane(vectors, bits, start, vdd, aperture, result, codes, setting, folder):
    timebase = vectors["time"]
    byte_signals = [vectors[f"v(byte{bit})"] for bit in range(8)]
    received, captures = lane_measure.bits_from_demux(timebase, byte_signals, vectors["v(word_clk)"], vdd)

    # compare after settling
    settle_time = start + SETTLE_BITS * UI
    skip = 8 * sum(1 for capture_s, _ in captures if capture_s < settle_time + 16 * UI)
    comparison = lane_measure.compare(received, prbs.prbs7(127), skip)
    say(f"compared {comparison['bits']} bits, {comparison['errors']} errors")

    # eye at the slicer input
    vdiff = vectors["v(xlane.post_outp)"] - vectors["v(xlane.post_outm)"]
    window = timebase >= settle_time
    delay = lane_measure.chain_delay(timebase[window], vdiff[window], start, UI, bits)
    eye = lane_measure.eye_height(timebase[window], vdiff[window], start + delay, UI, bits)
    lane_eye_mv = eye["height_v"] * 1e3
    model_eye = model_corner.eye_at(result, 50, codes["code"], codes["gain"])
    if lane_eye_mv <= 0:
        eye_error = 1000.0
    else:
        eye_error = abs(model_eye["eye_mv"] - lane_eye_mv) / lane_eye_mv * 100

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
    energy = lane_measure.energy_pj_per_bit(timebase, vectors["i(vsupply)"], vdd, BIT_RATE,
                                            settle_time, timebase[-1])
    lane_measure.plot_eye(timebase[window], vdiff[window], UI, start + delay + eye["centre_s"] - UI,
                          str(folder.parent.parent / "eye_50m.png"),
                          f"Slicer input, 50 m, {setting['SIGNOFF_CORNER']}, schematic")
    return {
        "errors": comparison["errors"],
        "bits": comparison["bits"],
        "eye_mv": lane_eye_mv,
        "model_eye_mv": model_eye["eye_mv"],
        "eye_error_pct": eye_error,
        "latency_ui": latency,
        "energy_pj_per_bit": energy,
        "sample_error_ui": abs(sample_error),
        "centre_error_ui": abs(centre_error),
        "bits_simulated": len(bits),
    }


# entry point

def main():
    runner.PREFIX = "lane"
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("model", "lane"):
        print("usage: lane.py model|lane", file=sys.stderr)
        return 2
    started = time.time()
    try:
        setting = environment()
        work = pathlib.Path(setting["SIGNOFF_DIR"])
        measure, scalars = measure_blocks(setting, work)
        model_dir = work / "model"
        say("running the model")
        result = model_corner.run(str(measure), str(model_dir), setting["SIGNOFF_CORNER"], bit_rate=BIT_RATE)
        trained = train_lengths(model_dir, work)
        figures = {}
        for length in LENGTHS:
            figures[f"code_error_{length}m"] = trained[length]["code_error"]
            figures[f"settle_words_{length}m"] = trained[length]["settle_words"]
            figures[f"optimum_code_{length}m"] = trained[length].get("optimum", float("nan"))
            figures[f"trained_code_{length}m"] = trained[length]["code"]
        if mode == "lane":
            figures.update(lane_run(setting, work, trained, result, scalars))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime
        figures["wall_seconds"] = time.time() - started
    except Exception as error:  # every failure must end the bench non-zero
        print(f"[lane] failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(lane_measure.text_figures(figures), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
