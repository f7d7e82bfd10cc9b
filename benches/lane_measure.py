"""Lane measurements"""

import math
import pathlib

import numpy


def read_vectors(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns one array per header name, the scale (time) included. Any file
    that can't be read as a whole raises ValueError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header without data")

    # Parse every field and reject text or non-finite values
    values = numpy.empty((len(rows), len(names)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields "
                             f"under a header of {len(names)} names")
        try:
            values[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{path}: non-finite value")

    # Check the scale, which every later step interpolates on
    if numpy.any(numpy.diff(values[:, 0]) < 0):
        raise ValueError(f"{path}: scale column {names[0]} is not ascending")

    return {name: values[:, column].copy() for column, name in enumerate(names)}


def _waveform(time, signal):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if time.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise ValueError("waveform holds a non-finite value")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time is not ascending")
    return time, signal


def crossings(time, signal, level, rising=True):
    """Interpolated times where signal crosses level in one direction."""
    time, signal = _waveform(time, signal)
    above = signal >= level
    if rising:
        index = numpy.flatnonzero(~above[:-1] & above[1:])
    else:
        index = numpy.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate linearly inside each step
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def bits_from_demux(time, bytes_by_bit, word_clk, vdd):
    """Received bit stream from the demultiplexer outputs.

    Every byte is sampled at every edge of word_clk, where it is stable,
    and thresholded at vdd/2. Bits come out in time order, byte0 first
    within each byte. capture_times holds one (time_s, rising) pair a byte.
    """
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    if len(bytes_by_bit) != 8:
        raise ValueError(f"expected 8 byte outputs, got {len(bytes_by_bit)}")
    time, word_clk = _waveform(time, word_clk)
    outputs = [_waveform(time, output)[1] for output in bytes_by_bit]
    threshold = vdd / 2

    # Find both edges of word_clk in time order
    rising_edges = crossings(time, word_clk, threshold, rising=True)
    falling_edges = crossings(time, word_clk, threshold, rising=False)
    edges = numpy.concatenate([rising_edges, falling_edges])
    is_rising = numpy.concatenate([numpy.ones(rising_edges.size, bool),
                                   numpy.zeros(falling_edges.size, bool)])
    order = numpy.argsort(edges, kind="stable")
    edges, is_rising = edges[order], is_rising[order]

    # Sample byte0..byte7 at each edge
    samples = numpy.array([numpy.interp(edges, time, output) for output in outputs])
    bits = (samples.T > threshold).astype(int).reshape(-1)

    capture_times = [(float(edge), bool(rising)) for edge, rising in zip(edges, is_rising)]
    return bits, capture_times


def _bit_array(bits, name):
    bits = numpy.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"{name} must be a 1-D bit sequence")
    if bits.size and not numpy.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return bits.astype(int)


def align(received, pattern):
    """Best rotation of the periodic pattern against the received stream.

    received[i] is compared with pattern[(offset + i) % len(pattern)].
    Returns (offset, errors). An empty stream, or one whose best rotation
    still has more than a quarter of its bits wrong, gives (None, every bit).
    """
    received = _bit_array(received, "received")
    pattern = _bit_array(pattern, "pattern")
    if pattern.size == 0:
        raise ValueError("empty pattern")
    if received.size == 0:
        return None, 0

    # Count errors at every rotation
    period = pattern.size
    index = (numpy.arange(period)[:, None] + numpy.arange(received.size)[None, :]) % period
    errors = numpy.count_nonzero(pattern[index] != received[None, :], axis=1)
    offset = int(numpy.argmin(errors))
    best = int(errors[offset])

    if 4 * best > received.size:
        return None, int(received.size)
    return offset, best


def compare(received, pattern, skip):
    """Drop the first skip bits, then align and count errors."""
    if skip < 0:
        raise ValueError("skip must not be negative")
    received = _bit_array(received, "received")[int(skip):]
    offset, errors = align(received, pattern)
    return {"errors": int(errors), "bits": int(received.size), "offset": offset}


def _middle_of_best(values, tolerance):
    # Take the middle of the longest run at the best value, because a flat
    # eye top ties over many phases and its first phase is an edge.
    best = numpy.max(values)
    tied = values >= best - tolerance
    longest, start_of_longest = 0, 0
    run = 0
    for index, flag in enumerate(tied):
        run = run + 1 if flag else 0
        if run > longest:
            longest, start_of_longest = run, index - run + 1
    return start_of_longest + (longest - 1) / 2


def eye_height(time, vdiff, bit_start_s, ui_s, sent_bits, phases=64):
    """Vertical eye of the slicer input over one UI of phases.

    The UI of sent bit n starts at bit_start_s + n * ui_s. At each phase the
    eye is the lowest one minus the highest zero. A closed eye is negative.
    centre_s is the best phase measured from the start of its UI.
    """
    if ui_s <= 0 or phases < 1:
        raise ValueError("ui_s and phases must be positive")
    time, vdiff = _waveform(time, vdiff)
    sent_bits = _bit_array(sent_bits, "sent_bits")
    phase_times = numpy.arange(phases) * ui_s / phases
    starts = bit_start_s + numpy.arange(sent_bits.size) * ui_s

    # Keep the UIs that lie wholly inside the waveform
    inside = (starts >= time[0]) & (starts + phase_times[-1] <= time[-1])
    ones = inside & (sent_bits == 1)
    zeros = inside & (sent_bits == 0)
    if not ones.any() or not zeros.any():
        raise ValueError("the waveform holds no sent one or no sent zero")

    # Sample every kept UI at every phase
    sample_times = starts[:, None] + phase_times[None, :]
    samples = numpy.interp(sample_times, time, vdiff)
    heights = samples[ones].min(axis=0) - samples[zeros].max(axis=0)

    swing = float(numpy.ptp(vdiff))
    best_phase = _middle_of_best(heights, 1e-9 * swing)
    centre_s = best_phase * ui_s / phases
    height_v = float(numpy.interp(best_phase, numpy.arange(phases), heights))
    return {"height_v": height_v, "centre_s": float(centre_s), "heights": heights}


def eye_error_pct(model_mv, lane_mv):
    """Model eye against the transistor eye, in percent of the transistor eye.

    A closed transistor eye reads 1000 %, so that no agreement row can pass on it.
    """
    model_mv, lane_mv = float(model_mv), float(lane_mv)
    if not (math.isfinite(model_mv) and math.isfinite(lane_mv)):
        raise ValueError("eye height is not a finite number")
    if lane_mv <= 0:
        return 1000.0
    return abs(model_mv - lane_mv) / lane_mv * 100


def sample_error_ui(sample_time_s, centre_s, ui_s):
    """Sampling instant minus eye centre in UI, wrapped to (-0.5, 0.5]."""
    if ui_s <= 0:
        raise ValueError("ui_s must be positive")
    difference = (sample_time_s - centre_s) / ui_s
    return float(difference - math.ceil(difference - 0.5))


CHAIN_PHASES = 64


def chain_delay(time, vdiff, bit_start_s, ui_s, sent_bits, max_ui=16):
    """Delay in seconds that best lines up the sent bits with the sign of vdiff.

    Sent bit n is taken to occupy [bit_start_s + n * ui_s + delay, + ui_s)
    at the slicer input. The delay is scanned over max_ui UIs in steps of
    1/64 UI, and the score is the fraction of samples whose sign agrees.
    """
    if ui_s <= 0 or max_ui < 1:
        raise ValueError("ui_s and max_ui must be positive")
    time, vdiff = _waveform(time, vdiff)
    sent_bits = _bit_array(sent_bits, "sent_bits")
    if sent_bits.size < 8:
        raise ValueError("at least 8 sent bits are needed")
    step = ui_s / CHAIN_PHASES

    # Sample the sign on a grid fine enough for every trial delay
    count = (sent_bits.size + int(max_ui)) * CHAIN_PHASES
    grid = bit_start_s + (numpy.arange(count) + 0.5) * step
    valid = (grid >= time[0]) & (grid <= time[-1])
    sign = numpy.where(numpy.interp(grid, time, vdiff) > 0, 1, -1)
    expected = numpy.repeat(2 * sent_bits - 1, CHAIN_PHASES)

    # Score every trial delay by its sign agreement
    scores = numpy.full(int(max_ui) * CHAIN_PHASES, -numpy.inf)
    for shift in range(scores.size):
        window = slice(shift, shift + expected.size)
        used = valid[window]
        if numpy.count_nonzero(used) < 8 * CHAIN_PHASES:
            continue
        agree = sign[window][used] == expected[used]
        scores[shift] = numpy.count_nonzero(agree) / numpy.count_nonzero(used)
    if not numpy.isfinite(scores).any():
        raise ValueError("the waveform covers fewer than 8 bits at every delay")

    return float(_middle_of_best(scores, 1e-12) * step)


def word_load_times(word_clk_time, word_clk, vdd):
    """Rising word_clk edges, where the word register loads."""
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    return crossings(word_clk_time, word_clk, vdd / 2, rising=True)


def latency_ui(first_bit_edge_s, load_time_s, ui_s):
    """Time from a word's first photocurrent edge to its load, in UI."""
    if ui_s <= 0:
        raise ValueError("ui_s must be positive")
    if load_time_s < first_bit_edge_s:
        raise ValueError("the load edge precedes the first bit")
    return (load_time_s - first_bit_edge_s) / ui_s


def word_latency(capture_times, skip, offset, sent_edges_s, ui_s, period=127):
    """Latency of the first complete word after settling, in UI.

    capture_times comes from bits_from_demux, skip and offset from compare,
    so received bit skip + i carries pattern bit (offset + i) % period.
    sent_edges_s holds the photocurrent start of every sent bit, and sent
    bit n carries pattern bit n % period.
    """
    if offset is None:
        raise ValueError("the received stream did not align")
    if skip < 0 or period < 1:
        raise ValueError("skip must not be negative and period must be positive")
    sent_edges_s = numpy.asarray(sent_edges_s, dtype=float)

    # Find the first falling-edge byte after settling that a rising edge follows
    # and take the load at that rising edge, because the word register holds
    # {rising byte, falling byte} and loads on the rising edge.
    for index in range(len(capture_times) - 1):
        capture_s, rising = capture_times[index]
        load_s, load_rising = capture_times[index + 1]
        if rising or not load_rising or 8 * index < skip:
            continue

        # Pick the latest sent bit of that pattern position that started before capture
        position = (offset + 8 * index - skip) % period
        candidates = numpy.arange(position, sent_edges_s.size, period)
        started = candidates[sent_edges_s[candidates] < capture_s]
        if started.size == 0:
            raise ValueError("no sent bit precedes the word's first capture")
        first_edge_s = float(sent_edges_s[started[-1]])
        return latency_ui(first_edge_s, load_s, ui_s)

    raise ValueError("no complete word after settling")


def energy_pj_per_bit(time, supply_current, vdd, bit_rate, t_from, t_to):
    """Average supply power over the window per bit, in pJ.

    ngspice reports the current of a voltage source as flowing into its + node,
    so a source that feeds the circuit reads negative. The magnitude of the
    time-weighted average is used, which accepts either sign.
    """
    if vdd <= 0 or bit_rate <= 0:
        raise ValueError("vdd and bit_rate must be positive")
    time, supply_current = _waveform(time, supply_current)
    if not (time[0] <= t_from < t_to <= time[-1]):
        raise ValueError(f"window {t_from:g}..{t_to:g} s is outside the data "
                         f"{time[0]:g}..{time[-1]:g} s or empty")

    # Integrate on the simulator's own, uneven time steps
    inner = (time > t_from) & (time < t_to)
    window_time = numpy.concatenate([[t_from], time[inner], [t_to]])
    window_current = numpy.interp(window_time, time, supply_current)
    charge = numpy.trapezoid(window_current, window_time)
    average_current = abs(charge) / (t_to - t_from)

    return average_current * vdd / bit_rate * 1e12


def plot_eye(time, vdiff, ui_s, origin_s, path, title):
    """Write a 640x400 PNG of the eye over two UIs from origin_s on."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    if ui_s <= 0:
        raise ValueError("ui_s must be positive")
    time, vdiff = _waveform(time, vdiff)

    # Cut two-UI traces starting at every UI
    first = math.ceil((time[0] - origin_s) / ui_s)
    last = math.floor((time[-1] - origin_s) / ui_s) - 2
    if last < first:
        raise ValueError("the waveform is shorter than two UIs")
    points = 129
    phase = numpy.linspace(0, 2 * ui_s, points)
    starts = origin_s + numpy.arange(first, last + 1) * ui_s
    traces = numpy.interp(starts[:, None] + phase[None, :], time, vdiff)

    figure = Figure(figsize=(6.4, 4.0), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot(phase * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.6, alpha=0.4)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(0, 2 * ui_s * 1e12)
    axes.set_xlabel("time in the two-UI window (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path


def text_figures(figures):
    """The "name = value" lines that a bench prints.

    A missing or non-finite value raises ValueError, so the bench stops
    instead of printing a figure that can't be judged.
    """
    lines = []
    for name, value in figures.items():
        if not name.isidentifier():
            raise ValueError(f"figure name {name!r} is not an identifier")
        if value is None or isinstance(value, (bool, numpy.bool_)):
            raise ValueError(f"figure {name} has no numeric value")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is not finite")
        if isinstance(value, (int, numpy.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {number:.6g}")
    return "\n".join(lines) + "\n"


def slicer_offset(time, vdiff, q, clk_bit, vdd, t_from, t_to):
    """Slicer input at which the decisions of a rising ramp turn from zero to one.

    Each rising clk_bit edge between t_from and t_to samples vdiff, and its
    decision is q three quarters of a clock period later, where the latch
    holds it. The offset is the mean input of the last zero and the first
    one after which every decision is one.
    """
    if vdd <= 0 or not t_to > t_from:
        raise ValueError("vdd must be positive and the window must not be empty")
    time, vdiff = _waveform(time, vdiff)
    q = _waveform(time, q)[1]
    edges = crossings(time, _waveform(time, clk_bit)[1], vdd / 2, rising=True)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size < 4:
        raise ValueError("fewer than four clock edges inside the window")
    period = float(numpy.median(numpy.diff(edges)))
    edges = edges[edges + 0.75 * period <= time[-1]]
    inputs = numpy.interp(edges, time, vdiff)
    if numpy.any(numpy.diff(inputs) <= 0):
        raise ValueError("the slicer input does not rise through the window")
    decisions = numpy.interp(edges + 0.75 * period, time, q) > vdd / 2

    # Find the last zero before the run of ones at the end
    zeros = numpy.flatnonzero(~decisions)
    if zeros.size == 0 or decisions[0] or not decisions[-1]:
        raise ValueError("the decisions do not turn from zero to one inside the window")
    last_zero = int(zeros[-1])
    return float(0.5 * (inputs[last_zero] + inputs[last_zero + 1]))


def centre_dac(codes, vdiff, low=0, high=255):
    """DAC code that puts the slicer input at zero, from the input at two codes.

    The input DAC lowers the slicer input as its code rises. The code is
    rounded and held inside the DAC's range.
    """
    (first, second), (v_first, v_second) = codes, vdiff
    if first == second or not all(math.isfinite(value) for value in (v_first, v_second)):
        raise ValueError("the DC transfer needs two distinct codes and finite inputs")
    slope = (v_second - v_first) / (second - first)
    if not slope < 0:
        raise ValueError("the input DAC does not lower the slicer input")
    return max(low, min(high, round(first - v_first / slope)))


def plate_mismatch(source_lp, sink_lp, source_band, sink_band):
    """Net current into plate lp minus the net current into plate band, from drain currents."""
    values = (source_lp, sink_lp, source_band, sink_band)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a plate current is not finite")
    return (source_lp - sink_lp) - (source_band - sink_band)


def worst_training(runs):
    """Worst code error, settle count and flags over several training runs."""
    if not runs:
        raise ValueError("no training runs")
    return {
        "code_error": max(run["code_error"] for run in runs),
        "settle_words": max(run["settle_words"] for run in runs),
        "settled": min(int(run["settled"]) for run in runs),
        "locked": min(int(run["locked"]) for run in runs),
        "adapt_timeout": max(int(run["adapt_timeout"]) for run in runs),
    }
