"""Adaptation path measurements"""

import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane_measure  # noqa: E402
from runner import BenchError, preamble, say, spice  # noqa: E402

SWEEP_HALF_V = 0.075
SWEEP_STEP_V = 0.0025
POSTAMP_COMMON_V = 1.3

# decisions of the logic on word_clk
WORD = 12.8e-9
WORDS = 32
SETTLE = 20e-9
EDGE = 0.1e-9
CLOCK_TO_OUTPUT = 0.3e-9

# Phases of a decision after which det_swap keeps its state: the reset's release, the middle of
# the window and the strobe. The 30 integrated words then begin and end in one swap state.
SWAP_HOLDS = (0, 16, 30)

# plate capacitance run
CAP_CURRENT_A = 20e-9

# Detector inputs that carry each path in each det_swap state
SWAP_STATES = {0: {"lp": "d1", "band": "d2"}, 1: {"lp": "d2", "band": "d1"}}
# The two states' responses must agree within this share of the path's peak, because
# without mismatch the swap switches of both states are alike
STATE_AGREEMENT = 0.02

# comparator offset run
OFFSET_SEEDS = (101, 102, 103)
OFFSET_SETTLE_S = 20e-9
OFFSET_HOLD_S = 3.2e-9
OFFSET_PERIOD_S = OFFSET_HOLD_S + WORD
OFFSET_COARSE_V = 0.016
OFFSET_COARSE_POINTS = 9
OFFSET_FINE_MARGIN_V = 0.5e-3
OFFSET_KEPT_S = 0.5e-9
OFFSET_RESOLUTION_V = 0.6e-3
OFFSET_DITHER_V = 2e-3
OFFSET_INPUT_V = 0.65
OFFSET_STANDING_A = 5e-6


def subckt_ports(netlist_text, cell):
    """Port names of one subcircuit, continuation lines included."""
    lines = netlist_text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port for port in ports if "=" not in port]
    raise BenchError(f"no subcircuit {cell} in the netlist")


def instance(netlist_text, cell, name, nets, default=None):
    """Instance line that wires ports by name, so added ports of a cell need no edit here."""
    wired = []
    for port in subckt_ports(netlist_text, cell):
        net = nets.get(port) or (default(port) if default else None)
        if net is None:
            raise BenchError(f"{cell}: no net for port {port}")
        wired.append(net)
    return f"{name} {' '.join(wired)} {cell}"


def logic_default(port):
    """Trim, rate and gain inputs of the filter held at a fixed state."""
    if port.startswith("rc_trim") or port == "half":
        return "0"
    if port == "gain":
        return "logic_high"
    return None


def references(netlist_text):
    """Bias block with the detector and filter references used and the others loaded."""
    loads = []

    def spare(port):
        if port.startswith("ib_"):
            loads.append(f"r_{port} spare_{port} 0 10k")
            return f"spare_{port}"
        return None

    line = instance(netlist_text, "bias", "xbias",
                    {"rstb": "logic_high", "ib_filt": "ib_filt", "ib_det1": "ib_det1", "ib_det2": "ib_det2",
                     "vdd": "vdda", "vss": "0"}, spare)
    return "\n".join([line] + loads)


def control(vdd, levels):
    """Logic outputs, each through the 1 kOhm of a logic driver."""
    lines = [f"v_logic_high logic_high 0 dc {vdd}"]
    for name, level in levels.items():
        if isinstance(level, str):
            lines.append(f"v_{name} {name}_drive 0 {level}")
        else:
            lines.append(f"v_{name} {name}_drive 0 dc {vdd if level else 0}")
        lines.append(f"r_{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def adaptation_path(netlist_text, lp=("common", "common"), band=("common", "common"),
                    out1="i1", out2="i2"):
    """Filter for its output bias, the comparator, and both detectors wired as in the lane."""
    return "\n".join([
        references(netlist_text),
        f"vpost post 0 dc {POSTAMP_COMMON_V}",
        instance(netlist_text, "adapt_filter", "xfilter",
                 {"inp": "post", "inm": "post", "lpp": "lpp_idle", "lpm": "lpm_idle", "bandp": "bandp_idle",
                  "bandm": "bandm_idle", "en": "en", "ib": "ib_filt", "vdd": "vdda", "vss": "0"},
                 logic_default),
        "ecommon common 0 xfilter.vbias 0 1",
        instance(netlist_text, "adapt_comparator", "xcompare",
                 {"lpp": lp[0], "lpm": lp[1], "bandp": band[0], "bandm": band[1],
                  "d1p": "d1p", "d1m": "d1m", "d2p": "d2p", "d2m": "d2m", "i1": "i1", "i2": "i2",
                  "det_swap": "det_swap", "int_rst": "int_rst", "strobe": "strobe", "out": "adapt_cmp",
                  "vdd": "vdda", "vss": "0"}),
        instance(netlist_text, "power_detector", "xdetector1",
                 {"inp": "d1p", "inm": "d1m", "out": out1, "en": "en", "ib": "ib_det1", "vdd": "vdda", "vss": "0"}),
        instance(netlist_text, "power_detector", "xdetector2",
                 {"inp": "d2p", "inm": "d2m", "out": out2, "en": "en", "ib": "ib_det2", "vdd": "vdda", "vss": "0"}),
    ])


def netlist_of(setting):
    return pathlib.Path(setting["SIGNOFF_NETLIST"]).read_text()


def read(path, names):
    try:
        vectors = lane_measure.read_vectors(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BenchError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def check_sweep(vin, iout):
    """Reject a detector sweep that is short, unordered or not even in its input."""
    vin = numpy.asarray(vin, dtype=float)
    iout = numpy.asarray(iout, dtype=float)
    if vin.size < 5 or vin.size != iout.size:
        raise BenchError("detector sweep: too few points")
    if not numpy.all(numpy.diff(vin) > 0):
        raise BenchError("detector sweep: input does not rise")
    if not numpy.all(numpy.isfinite(iout)):
        raise BenchError("detector sweep: non-finite current")
    middle = numpy.argmin(numpy.abs(vin))
    if not (iout[0] > iout[middle] and iout[-1] > iout[middle]):
        raise BenchError("detector sweep: current does not rise with the input's magnitude")
    return vin, iout


def detector_sweep(setting, folder):
    """DC square-law sweep of detector 1, fed through the comparator's input switches.

    The current is the one that the detector takes from the comparator's cascode source, which
    rises with the square of the input from a negative standing value.
    """
    vdd = float(setting["SIGNOFF_VDD"])
    netlist = netlist_of(setting)
    deck = [preamble(setting, "CITRAL detector sweep", lane=False),
            f"vsupa vdda 0 dc {vdd}",
            control(vdd, {"en": 1, "det_swap": 0, "int_rst": 1, "strobe": 0}),
            adaptation_path(netlist, lp=("plus", "minus"), out1="out1"),
            "vdiff plus common dc 0",
            "eminus minus common plus common -1",
            # Measure the current in a 0 V source, so the detector still feeds the cascode source
            "vmeter out1 i1 dc 0",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"dc vdiff {-SWEEP_HALF_V} {SWEEP_HALF_V + SWEEP_STEP_V / 2} {SWEEP_STEP_V}",
            "let iout = -i(vmeter)",
            "let vin = 2*v(plus,common)",
            "let vsource = v(i1)",
            "wrdata detector.txt vin iout vsource",
            ".endc", ".end", ""]
    spice("\n".join(deck), folder, "detector")
    sweep = read(folder / "detector.txt", ("vin", "iout", "vsource"))
    vin, iout = check_sweep(sweep["vin"], sweep["iout"])
    source = sweep["vsource"]
    say(f"detector sweep: {iout[numpy.argmin(numpy.abs(vin))] * 1e6:.2f} uA standing, "
        f"{(iout[-1] - iout[numpy.argmin(numpy.abs(vin))]) * 1e6:.2f} uA at {vin[-1] * 1e3:.0f} mV, "
        f"cascode source {source.min():.3f} to {source.max():.3f} V")
    return vin, iout


def word_start(decision, word):
    """Start of a word of a decision, words counted from 1."""
    return SETTLE + (decision * WORDS + word - 1) * WORD


def pwl(points):
    return "pwl(" + " ".join(f"{when:.6g} {value:.6g}" for when, value in points) + ")"


def stepped(values, starts, before):
    """Piecewise-linear source that moves to each value at each start, with real edges."""
    points = [(0.0, before)]
    level = before
    for start, value in zip(starts, values):
        if value != level:
            points += [(start, level), (start + EDGE, value)]
            level = value
    return pwl(points)


def word_edges(decisions):
    """Times at which the logic's registered outputs change, one a word."""
    return [word_start(0, word) + CLOCK_TO_OUTPUT for word in range(1, decisions * WORDS + 1)]


def swap_levels(decisions):
    """det_swap of every word as the logic drives it, 0 or 1."""
    levels = []
    level = 0
    for index in range(decisions * WORDS):
        levels.append(level)
        if index % WORDS not in SWAP_HOLDS:
            level ^= 1
    return levels


def control_waveforms(vdd, decisions, strobe=True):
    """int_rst in the first word, det_swap toggling except after SWAP_HOLDS, strobe in the last word."""
    count = decisions * WORDS
    phase = [index % WORDS for index in range(count)]
    reset = [vdd if step == 0 else 0.0 for step in phase]
    swap = [vdd * level for level in swap_levels(decisions)]
    pulse = [vdd if strobe and step == WORDS - 1 else 0.0 for step in phase]
    starts = word_edges(decisions)
    return {"int_rst": stepped(reset, starts, vdd), "det_swap": stepped(swap, starts, 0.0),
            "strobe": stepped(pulse, starts, 0.0)}


def integrated(time, vdiff, decision):
    """Change of the plate difference from the reset's release to the strobe."""
    # Read the start just before the release, because the detectors' mismatch moves the plates
    # by about 12 mV in the first ns
    released = word_start(decision, 2) + CLOCK_TO_OUTPUT - 0.1e-9
    strobed = word_start(decision, WORDS) + CLOCK_TO_OUTPUT - 0.1e-9
    time = numpy.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < strobed:
        raise BenchError("decision run ends early")
    return float(numpy.interp(strobed, time, vdiff) - numpy.interp(released, time, vdiff)), \
        strobed - released


def capacitance_from_decisions(plus_v, minus_v, current, length):
    """Plate capacitance from two decisions that integrate +current and -current on each plate.

    The plate difference moves by 2*current*length/C in each, and taking the two apart removes
    what the decision leaves without any input.
    """
    if not plus_v > 0 > minus_v:
        raise BenchError(f"plate difference does not follow the injected current ({plus_v:.3g}, "
                         f"{minus_v:.3g} V)")
    return 4 * current * length / (plus_v - minus_v)


def plate_capacitance(setting, folder):
    """Capacitance of one integrator plate as the swapped detector currents see it.

    Bench currents that follow det_swap reach plate lp as +current and plate band as -current
    in every word, like a difference of detector power. The swap runs as in the lane, because
    the capacitance that a decision integrates on is about 25 % above the plates' static value.
    """
    vdd = float(setting["SIGNOFF_VDD"])
    netlist = netlist_of(setting)
    decisions = 3
    # the first decision is not judged: it lets the pumped bias nodes settle
    signs = [0] * WORDS + [1] * WORDS + [-1] * WORDS
    inject = [sign * CAP_CURRENT_A * (-1 if level else 1) for level, sign in zip(swap_levels(decisions), signs)]
    source = stepped(inject, word_edges(decisions), 0.0)
    deck = [preamble(setting, "CITRAL plate capacitance", lane=False),
            f"vsupa vdda 0 dc {vdd}",
            control(vdd, {"en": 1, **control_waveforms(vdd, decisions)}),
            adaptation_path(netlist),
            # Inject where the detectors' outputs meet the comparator
            f"iplus 0 i1 {source}",
            f"iminus i2 0 {source}",
            # KLU moves the plate difference by under 1 uV here and saves a third of the time
            ".option klu",
            f".tran 0.1n {word_start(decisions, 1)}",
            ".control", "run",
            "set wr_singlescale",
            "set wr_vecnames",
            "let vdiff = v(xcompare.plp) - v(xcompare.pband)",
            "linearize",
            "wrdata plates.txt vdiff",
            ".endc", ".end", ""]
    spice("\n".join(deck), folder, "plates")
    vectors = read(folder / "plates.txt", ("time", "vdiff"))
    plus_v, length = integrated(vectors["time"], vectors["vdiff"], 1)
    minus_v, _ = integrated(vectors["time"], vectors["vdiff"], 2)
    capacitance = capacitance_from_decisions(plus_v, minus_v, CAP_CURRENT_A, length)
    say(f"plate capacitance {capacitance * 1e15:.1f} fF ({plus_v * 1e3:+.2f} and {minus_v * 1e3:+.2f} mV "
        f"for {CAP_CURRENT_A * 1e9:.0f} nA)")
    return capacitance


def detector_input_responses(states, reference="post"):
    """Each path's response from the postamplifier output to its detector inputs.

    states maps each det_swap level to AC vectors, each a (real, imag) pair, of the detector
    inputs d1 and d2 and of the reference. The swap switches and the detector inputs form a pole
    that takes more of the band path's power than of the low-pass path's, and it moves with the
    corner, so the balance must be taken at the detector inputs and not at the filter outputs.
    The two states are averaged, because det_swap spends half of every decision in each.
    """
    if sorted(states) != sorted(SWAP_STATES):
        raise BenchError("detector input responses: need the straight and the crossed det_swap state")
    found = {"lp": [], "band": []}
    size = None
    for level, carriers in SWAP_STATES.items():
        vectors = states[level]
        missing = [name for name in ("d1", "d2", reference) if name not in vectors]
        if missing:
            raise BenchError(f"detector input responses, det_swap {level}: no vector {', '.join(missing)}")
        values = {}
        for name in ("d1", "d2", reference):
            real, imag = (numpy.asarray(part, dtype=float) for part in vectors[name])
            if real.size < 2 or real.size != imag.size or (size is not None and real.size != size):
                raise BenchError(f"detector input responses, det_swap {level}: {name} has the wrong length")
            if not (numpy.all(numpy.isfinite(real)) and numpy.all(numpy.isfinite(imag))):
                raise BenchError(f"detector input responses, det_swap {level}: {name} is not finite")
            size = real.size
            values[name] = real + 1j * imag
        if not numpy.all(numpy.abs(values[reference]) > 0):
            raise BenchError(f"detector input responses, det_swap {level}: the reference is zero")
        for path, carrier in carriers.items():
            found[path].append(values[carrier] / values[reference])
    responses = {}
    for path, (straight, crossed) in found.items():
        peak = numpy.abs(straight).max()
        gap = numpy.abs(straight - crossed).max()
        if not peak > 0 or gap > STATE_AGREEMENT * peak:
            raise BenchError(f"detector input responses: the {path} path differs between the swap states by "
                             f"{gap / peak if peak > 0 else float('inf'):.3f} of its peak")
        responses[path] = 0.5 * (straight + crossed)
    return responses["lp"], responses["band"]


def mismatch_header(text, seed):
    """Corner header with the kit's mismatch switched on and a fixed seed."""
    pattern = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.I | re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError("corner header: no single MC_MM_SWITCH=0 line to switch")
    text = pattern.sub(".param MC_MM_SWITCH=1", text)
    text = re.sub(r"^\.option\s+seed\s*=\s*\d+", "*", text, flags=re.I | re.M)
    return text + f".option seed={int(seed)}\n"


def flip_bracket(vdiff, decisions, resolution=OFFSET_RESOLUTION_V):
    """Highest plate difference decided down and lowest decided up in a monotonic ramp.

    Near the flip a few decisions may dither, so the two may cross by up to OFFSET_DITHER_V.
    """
    vdiff = numpy.asarray(vdiff, dtype=float)
    decisions = numpy.asarray(decisions, dtype=bool)
    if vdiff.size < 3 or vdiff.size != decisions.size:
        raise BenchError("offset ramp: too few decisions")
    steps = numpy.diff(vdiff)
    rising = bool(numpy.all(steps > 0))
    if not (rising or numpy.all(steps < 0)):
        raise BenchError("offset ramp: plate difference is not monotonic")
    if numpy.abs(steps).max() > resolution:
        raise BenchError("offset ramp: plate steps coarser than the resolution")
    if decisions[0] == rising or decisions[-1] != rising:
        raise BenchError("offset ramp: the decisions do not turn in the ramp's direction")
    highest_down = float(vdiff[~decisions].max())
    lowest_up = float(vdiff[decisions].min())
    if highest_down - lowest_up > OFFSET_DITHER_V:
        raise BenchError("offset ramp: the decisions dither over more than "
                         f"{OFFSET_DITHER_V * 1e3:.1f} mV")
    return highest_down, lowest_up


def flip_voltage(vdiff, decisions, resolution=OFFSET_RESOLUTION_V):
    """Plate difference midway between the down and the up decisions of a monotonic ramp."""
    highest_down, lowest_up = flip_bracket(vdiff, decisions, resolution)
    return 0.5 * (highest_down + lowest_up)


def worst_offset(offsets):
    """Largest magnitude among the samples' offsets."""
    values = numpy.asarray(offsets, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise BenchError("comparator offset: no valid sample")
    return float(numpy.abs(values).max())


def strobe_edges(count):
    """Rising strobe edges, one a period after the settling time."""
    return OFFSET_SETTLE_S + OFFSET_HOLD_S + OFFSET_PERIOD_S * numpy.arange(count)


def offset_deck(setting, header_path, netlist, levels, swaps):
    """One strobe of a word for each plate difference, the plates floating from each strobe edge.

    Between strobes bench switches hold the plates at the integrator's reference plus and minus
    half the difference. They open at the strobe edge, so the StrongARM's input pair takes its
    channel charge from the plates as in the lane.
    """
    vdd = float(setting["SIGNOFF_VDD"])
    edges = strobe_edges(len(levels))
    holds = edges - OFFSET_HOLD_S + EDGE
    stop = edges[-1] + OFFSET_PERIOD_S
    strobe = [(0.0, 0.0)]
    for edge in edges:
        strobe += [(edge, 0.0), (edge + EDGE, vdd), (edge + WORD, vdd), (edge + WORD + EDGE, 0.0)]
    hold = [(0.0, vdd)]
    for edge in edges:
        hold += [(edge, vdd), (edge + EDGE / 10, 0.0), (edge + WORD, 0.0), (edge + WORD + EDGE / 10, vdd)]
    lines = [
        "CITRAL comparator offset",
        f".include {header_path}",
        f".include {setting['SIGNOFF_NETLIST']}",
        f"vsupa vdda 0 dc {vdd}",
        control(vdd, {"int_rst": 0, "strobe": pwl(strobe),
                      "det_swap": stepped([vdd * bool(swap) for swap in swaps], holds, vdd * bool(swaps[0]))}),
        # Leave out the filter and the detectors, which reach the plates only through the swap.
        # Bench currents stand in for the detectors' standing current.
        f"vinputs inputs 0 dc {OFFSET_INPUT_V}",
        instance(netlist, "adapt_comparator", "xcompare",
                 {"lpp": "inputs", "lpm": "inputs", "bandp": "inputs", "bandm": "inputs",
                  "d1p": "d1p", "d1m": "d1m", "d2p": "d2p", "d2m": "d2m", "i1": "i1", "i2": "i2",
                  "det_swap": "det_swap", "int_rst": "int_rst", "strobe": "strobe", "out": "adapt_cmp",
                  "vdd": "vdda", "vss": "0"}),
        f"idetector1 0 i1 dc {OFFSET_STANDING_A}",
        f"idetector2 0 i2 dc {OFFSET_STANDING_A}",

        # Hold the plates between strobes. Setting the difference by integrating current would add
        # the sinks' and cascodes' mismatch, which the swap removes only over a whole decision.
        "ecommon_plate plate_common 0 xcompare.vref 0 1",
        f"vlevel level 0 {stepped(list(levels), holds, levels[0])}",
        "elevel_lp held_lp plate_common level 0 -0.5",
        "elevel_band held_band plate_common level 0 0.5",
        f"vhold hold 0 {pwl(hold)}",
        "shold_lp xcompare.plp held_lp hold 0 plate_hold",
        "shold_band xcompare.pband held_band hold 0 plate_hold",
        f".model plate_hold sw vt={vdd / 2} vh=0.1 ron=10 roff=1e14",

        # Tighten the tolerance, because the default reltol leaves about 1 mV of error at the
        # plates' level
        ".options reltol=1e-4 klu",
        f".tran 0.1n {stop}",
        ".control", "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let vdiff = v(xcompare.pband) - v(xcompare.plp)",
        "let decision = v(adapt_cmp)",
        "linearize",
        "wrdata strobes.txt vdiff decision",
        ".endc", ".end", ""]
    return "\n".join(lines), edges, stop


def strobed_decisions(vectors, vdd, edges, stop):
    """Plate difference before each strobe edge, the decision, and the difference kept after the edge."""
    time = numpy.asarray(vectors["time"], dtype=float)
    vdiff = numpy.asarray(vectors["vdiff"], dtype=float)
    decision = numpy.asarray(vectors["decision"], dtype=float)
    if time.size < 2 or time[-1] < stop - EDGE:
        raise BenchError("offset run: the run ends early")
    edges = numpy.asarray(edges, dtype=float)
    before = numpy.interp(edges - EDGE, time, vdiff)
    decided = numpy.interp(edges + OFFSET_PERIOD_S - 2 * EDGE, time, decision) > vdd / 2
    kept = numpy.interp(edges + OFFSET_KEPT_S, time, vdiff)
    return before, decided, kept


def fine_levels(bracket):
    """Plate differences across a coarse bracket and a margin, at the resolution."""
    low = min(bracket) - OFFSET_FINE_MARGIN_V
    high = max(bracket) + OFFSET_FINE_MARGIN_V
    count = int(numpy.ceil((high - low) / (0.9 * OFFSET_RESOLUTION_V))) + 1
    return numpy.linspace(low, high, count)


def strobed_run(setting, header_path, netlist, folder, name, levels, swaps):
    vdd = float(setting["SIGNOFF_VDD"])
    deck, edges, stop = offset_deck(setting, header_path, netlist, levels, swaps)
    spice(deck, folder / name, name)
    vectors = read(folder / name / "strobes.txt", ("time", "vdiff", "decision"))
    return strobed_decisions(vectors, vdd, edges, stop)


def sample_flips(run):
    """Flips of one sample, det_swap low on a rising ramp and high on a falling ramp.

    run(name, levels, swaps) gives the plate difference before each strobe, the decision and
    the difference left after the strobe edge.
    """
    # Bracket the flip in each swap state with coarse steps
    coarse = numpy.linspace(-OFFSET_COARSE_V, OFFSET_COARSE_V, OFFSET_COARSE_POINTS)
    count = len(coarse)
    before, decided, kept = run("coarse", numpy.concatenate([coarse, coarse[::-1]]), [0] * count + [1] * count)
    resolution = 1.05 * (coarse[1] - coarse[0])
    brackets = (flip_bracket(before[:count], decided[:count], resolution),
                flip_bracket(before[count:], decided[count:], resolution))
    share = kept[[0, count - 1]] / before[[0, count - 1]]

    # Step through each bracket at the resolution
    rising = fine_levels(brackets[0])
    falling = fine_levels(brackets[1])[::-1]
    before, decided, _ = run("fine", numpy.concatenate([rising, falling]), [0] * len(rising) + [1] * len(falling))
    half = len(rising)
    flips = (flip_voltage(before[:half], decided[:half]), flip_voltage(before[half:], decided[half:]))
    return flips, brackets, share


def comparator_offset(setting, folder):
    """Worst comparator offset over a few fixed-seed mismatch samples, in volts of plate difference."""
    header = pathlib.Path(setting["SIGNOFF_HEADER"]).read_text()
    netlist = netlist_of(setting)
    offsets = []
    for seed in OFFSET_SEEDS:
        sample = folder / f"seed{seed}"
        sample.mkdir(parents=True, exist_ok=True)
        header_path = sample / "header.spice"
        header_path.write_text(mismatch_header(header, seed))

        def run(name, levels, swaps):
            return strobed_run(setting, header_path, netlist, sample, name, levels, swaps)

        (low, high), _, share = sample_flips(run)
        say(f"comparator offset, seed {seed}: {low * 1e3:+.2f} mV rising with det_swap low, "
            f"{high * 1e3:+.2f} mV falling with it high, {share.min() * 100:.0f} to {share.max() * 100:.0f} % "
            f"of the plate difference left {OFFSET_KEPT_S * 1e9:.1f} ns after the strobe")
        offsets += [low, high]
    worst = worst_offset(offsets)
    say(f"comparator offset over {len(OFFSET_SEEDS)} samples: mean {numpy.mean(offsets) * 1e3:+.2f} mV, "
        f"sigma {numpy.std(offsets, ddof=1) * 1e3:.2f} mV, worst {worst * 1e3:.2f} mV")
    return worst
