#!/usr/bin/env python3
"""CITRAL slicer offset after the DC calibration"""

import os
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset_measure  # noqa: E402
import runner  # noqa: E402
from runner import BenchError, environment, preamble, say, spice  # noqa: E402

LEVELS = ROOT / "benches" / "offset_levels.txt"
LENGTHS = (50, 10)

# photocurrent sweep around the average, wider than the levels and the slicer's threshold together
SWEEP_A = {50: 75e-6, 10: 200e-6}
SWEEP_STEP_A = {50: 2.5e-6, 10: 5e-6}

# bisection of the slicer threshold around the nearest code's operating point, in slicer volts
BRACKET_V = 60e-3
RESOLUTION_V = 0.04e-3
BISECTIONS = 18
MAX_STEP = os.environ.get("OFFSET_MAX_STEP", "10p")
CHECK_STEP = os.environ.get("OFFSET_CHECK_STEP", "")
CHECK_CHAIN = os.environ.get("OFFSET_CHECK_CHAIN", "") == "1"

# The threshold deck draws the same mismatch as the chain only if the shared blocks come
# first, in the same order, because the kit's mismatch draws follow the instance order.
SHARED_BLOCKS = """\
* Blocks shared by every deck, in one order
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda 0 ctle
xpostamp ctle_outp ctle_outm post_outp post_outm gain en ib_post vdda 0 postamp
xclock clk_in clk_bit rstb vddd 0 clock_buffer
xslicer post_outp post_outm clk_bit q qb vddd 0 slicer
xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads of the lane
cwire_tia tia_out 0 8f
cwire_rep rep_out 0 8f
cwire_ctlep ctle_outp 0 6f
cwire_ctlem ctle_outm 0 6f
cwire_postp post_outp 0 12f
cwire_postm post_outm 0 12f
cwire_q q 0 6f
cwire_clk clk_bit 0 25f

* Stand in for the blocks left out
* The filter's input pair is two 4 um lvt gates a side with 5 fF of wire. The demultiplexer
* takes one flip-flop input on q and three minimum inverters on clk_bit.
cfilter_p post_outp 0 15f
cfilter_m post_outm 0 15f
cdemux_d q 0 3f
cdemux_clk clk_bit 0 5f
"""


def controls(code, gain):
    """Supplies, the CTLE code, gain and enable through the logic's 1 kOhm drivers, and the clock."""
    lines = [
        "* Supply the chain",
        "vsupa vdda 0 {vdd}",
        "vsupd vddd 0 {vdd}",
        "vrstb rstb 0 {vdd}",
        "",
        "* Drive the controls through the logic's 1 kOhm drivers",
    ]
    levels = {f"code{bit}": (code >> bit) & 1 for bit in range(4)}
    levels.update({"en": 1, "gain": gain})
    for name, level in levels.items():
        lines.append(f"v_{name} {name}_drive 0 dc {'{vdd}' if level else 0}")
        lines.append(f"r_{name} {name}_drive {name} 1k")
    lines += [
        "",
        "* Clock the slicer from the bench clock pin",
        "* Three decisions at 1.25 GHz, edges of 50 ps through 50 Ohm.",
        "vclock clock_drive 0 pulse(0 {vdd} 0.4n 50p 50p 350p 800p)",
        "rclock clock_drive clk_in 50",
        "",
    ]
    return "\n".join(lines)


def chain(code, gain):
    """The lane's data path at a DC photocurrent, with the DAC code set by the node code."""
    lines = [controls(code, gain), SHARED_BLOCKS,
             "* Front end with the bench photodiode",
             "xfrontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 rx_frontend",
             "iphoto pd_return pd_die dc 0",
             "cphotodiode pd_die pd_return 3p",
             "lbond pd_die pd 1n",
             "lbond_vpd pd_return vpd 1n",
             "xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2",
             "xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2",
             "",
             "* Drive the DAC code through the logic's drivers",
             "* The voltage on node code is the DAC code, so a search steps it with one alter.",
             "vcode code 0 dc 0"]
    for bit in range(8):
        lines.append(f"bdac{bit} dac{bit}_drive 0 v = {{vdd}} * (floor(floor(v(code) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor(floor(v(code) + 0.5) / {2 ** (bit + 1)}))")
        lines.append(f"rdac{bit} dac{bit}_drive dac{bit} 1k")
    return "\n".join(lines) + "\n"


def slicer_chain(code, gain, tia_v, rep_v):
    """CTLE, postamplifier and slicer with both CTLE inputs held at the front end's levels."""
    return "\n".join([
        controls(code, gain), SHARED_BLOCKS,
        "* Hold the CTLE inputs at the front end's operating point",
        "* The TIA and the replica drive these gates through feedback, so their output",
        "* impedance is low against the CTLE's input at the slicer's decision.",
        f"vtia tia_out 0 dc {tia_v:.9g}",
        f"vrep rep_out 0 dc {rep_v:.9g}",
        "",
        "* Load ib_dac with the DAC's reference diode",
        "xload_dac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10",
    ]) + "\n"


def op_probe(code):
    """Control lines that print the slicer input at one DAC code."""
    return f"""alter vcode dc = {code}
op
let vdiff = v(post_outp) - v(post_outm)
set vdiff_text = "$&vdiff"
destroy
setplot op1
echo probe {code} $vdiff_text
"""


def chain_control(average, length):
    """Nearest code to a zero slicer input, the photocurrent sweep there and the DAC's ends."""
    sweep, step = SWEEP_A[length], SWEEP_STEP_A[length]
    return f"""
.control
set num_threads=1

* Keep the search's state in the plot of an operating point
* Vectors live in the plot of the run that made them, so each run's result comes back
* in a shell variable before that run is dropped.
alter iphoto dc = {average}
op

* Find the largest code that leaves the slicer input above zero
let nearest = 0
let weight = 128
while weight ge 1
  let trial = nearest + weight
  alter vcode dc = $&trial
  op
  let vdiff = v(post_outp) - v(post_outm)
  set vdiff_text = "$&vdiff"
  destroy
  setplot op1
  echo probe $&trial $vdiff_text
  if $vdiff_text gt 0
    let nearest = trial
  end
  let weight = floor(weight / 2)
end
echo nearest_code = $&nearest

* Read the CTLE inputs at that code
alter vcode dc = $&nearest
op
let tia_level = v(tia_out)
let rep_level = v(rep_out)
let vdiff = v(post_outp) - v(post_outm)
echo tia_out_v = $&tia_level
echo rep_out_v = $&rep_level
echo nearest_vdiff_v = $&vdiff
destroy
setplot op1

* Read the gain from tia_out to the slicer input over one code
let other = nearest + 1
if nearest ge 255
  let other = nearest - 1
end
alter vcode dc = $&other
op
let tia_level = v(tia_out)
let vdiff = v(post_outp) - v(post_outm)
echo other_tia_out_v = $&tia_level
echo other_vdiff_v = $&vdiff
destroy
setplot op1

* Sweep the photocurrent at that code
* It maps the slicer input back to the photocurrent, where the bits and the DAC add.
dc iphoto {average - sweep} {average + sweep} {step}
let vdiff = v(post_outp) - v(post_outm)
set wr_singlescale
wrdata photocurrent.txt vdiff
destroy
setplot op1
alter iphoto dc = {average}

* Probe the ends of the DAC range
{op_probe(0)}{op_probe(255)}.endc
.end
"""


def probe_control(average, codes):
    """Slicer input at the average photocurrent for each listed DAC code."""
    lines = "".join(op_probe(code) for code in sorted(codes))
    return f"""
.control
set num_threads=1
alter iphoto dc = {average}
op

* Probe the codes that the calibration visits
{lines}.endc
.end
"""


def threshold_control(source, one, zero, step, setup=""):
    """Bisect one source for the slicer's threshold, reading the slicer input of each end."""
    return f"""
.control
set num_threads=1
{setup}
* Read the slicer input at the chain's level
op
let supply = v(vdda)
let vdiff = v(post_outp) - v(post_outm)
echo start_vdiff_v = $&vdiff

* Save what the bisection reads
save v(q) v(post_outp) v(post_outm)

* Bisect for the slicer's threshold
* The bracket must decide one at one end and zero at the other, and the bisection ends
* once its ends lie within the resolution at the slicer.
let one_end = {one:.9g}
let zero_end = {zero:.9g}
let one_vdiff = 0
let zero_vdiff = 0
let probe = 0
let spread = 1
while probe lt {BISECTIONS + 2}
  if probe ge 2
    if spread lt {RESOLUTION_V}
      break
    end
  end
  let level = (one_end + zero_end) / 2
  if probe eq 0
    let level = one_end
  end
  if probe eq 1
    let level = zero_end
  end
  alter {source} dc = $&level
  tran {step} 2.76n
  let decision = -10
  meas tran decision find v(q) at=2.75n
  let vdiff = v(post_outp)[0] - v(post_outm)[0]
  set decision_text = "$&decision"
  set vdiff_text = "$&vdiff"
  destroy
  setplot op1
  if $decision_text lt -1
    echo error: no decision at {source} $&level
    quit 1
  end
  let one = $decision_text gt supply / 2
  if probe eq 0
    if one eq 0
      echo error: the slicer decides zero at the end of the bracket that must decide one
      quit 1
    end
  end
  if probe eq 1
    if one eq 1
      echo error: the slicer decides one at the end of the bracket that must decide zero
      quit 1
    end
  end
  if one eq 1
    let one_end = level
    let one_vdiff = $vdiff_text
  else
    let zero_end = level
    let zero_vdiff = $vdiff_text
  end
  let spread = abs(one_vdiff - zero_vdiff)
  let probe = probe + 1
end
let threshold = (one_vdiff + zero_vdiff) / 2
echo slicer_threshold_v = $&threshold
echo bisection_v = $&spread
echo bisection_runs = $&probe
.endc
.end
"""


def figure(log, name):
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "=":
            return float(fields[2])
    raise BenchError(f"the deck printed no {name}")


def threshold(setting, work, length, point, tia_v, rep_v, bracket_v, step):
    """Slicer threshold at its input, from the bisection at one maximum time step.

    A lower tia_out is more light, so the low end of the bracket decides one.
    """
    deck = (preamble(setting, f"CITRAL slicer threshold at {length} m", lane=False)
            + slicer_chain(point["code"], point["gain"], tia_v, rep_v)
            + threshold_control("vtia", tia_v - bracket_v, tia_v + bracket_v, step))
    return bisected(deck, work, f"threshold_{step}", length, step)


def chain_threshold(setting, work, length, point, code, bracket_a, step):
    """The same threshold bisected in photocurrent on the whole chain, as a check of the split."""
    average = point["average_a"]
    setup = f"alter vcode dc = {code}\nalter iphoto dc = {average}\n"
    deck = (preamble(setting, f"CITRAL slicer threshold on the chain at {length} m", lane=False)
            + chain(point["code"], point["gain"])
            + threshold_control("iphoto", average + bracket_a, average - bracket_a, step, setup))
    return bisected(deck, work, f"chain_threshold_{step}", length, step)


def bisected(deck, work, name, length, step):
    log = spice(deck, work, name)
    if figure(log, "bisection_v") > 0.05e-3:
        raise BenchError(f"{length} m: the bisection at {step} ended wider than 0.05 mV")
    return figure(log, "slicer_threshold_v"), figure(log, "start_vdiff_v")


def estimate(probes, photocurrent):
    """Shift of every code from a straight line through the probes inside the sweep."""
    inside = {code: photocurrent(value) for code, value in probes.items()
              if photocurrent.values[0] < value < photocurrent.values[-1]}
    if len(inside) < 2:
        raise BenchError("fewer than two probed codes fall inside the photocurrent sweep")
    mean_code = sum(inside) / len(inside)
    mean_current = sum(inside.values()) / len(inside)
    spread = sum((code - mean_code) ** 2 for code in inside)
    slope = sum((code - mean_code) * (current - mean_current) for code, current in inside.items()) / spread
    return {code: mean_current + slope * (code - mean_code) for code in range(offset_measure.CODES)}


def measure(setting, folder, length, point, levels):
    """Worst offset of one length over every phase of the logic's probe windows."""
    levels_a = [value / point["dc_gain"] for value in levels]
    work = folder / f"length_{length}m"
    title = f"CITRAL slicer offset at {length} m"
    average = point["average_a"]

    # Run the chain at DC
    log = spice(preamble(setting, title, lane=False) + chain(point["code"], point["gain"])
                + chain_control(average, length), work, "chain")
    currents, values = offset_measure.read_sweep(work / "photocurrent.txt")
    photocurrent = offset_measure.Photocurrent(currents, values)
    probes = offset_measure.read_probes(log)
    tia_v, rep_v = figure(log, "tia_out_v"), figure(log, "rep_out_v")
    gain = ((figure(log, "other_vdiff_v") - figure(log, "nearest_vdiff_v"))
            / (figure(log, "other_tia_out_v") - tia_v))
    if not gain < 0:
        raise BenchError(f"{length} m: the slicer input does not fall as tia_out rises ({gain:.3g} V/V)")
    bracket_v = BRACKET_V / abs(gain)

    # Bisect the slicer alone in transient
    threshold_v, start_v = threshold(setting, work, length, point, tia_v, rep_v, bracket_v, MAX_STEP)
    if abs(start_v - figure(log, "nearest_vdiff_v")) > 0.05e-3:
        raise BenchError(f"{length} m: the threshold deck reads {start_v * 1e3:.3f} mV at the chain's levels, "
                         f"against {figure(log, 'nearest_vdiff_v') * 1e3:.3f} mV in the chain")
    if not values[0] < threshold_v < values[-1]:
        raise BenchError(f"{length} m: the slicer threshold lies outside the photocurrent sweep")
    threshold_a = photocurrent(threshold_v)
    check_v = chain_v = None
    if CHECK_STEP:
        check_v, _ = threshold(setting, work, length, point, tia_v, rep_v, bracket_v, CHECK_STEP)
    if CHECK_CHAIN:
        bracket_a = BRACKET_V / photocurrent.slope(threshold_v)
        chain_v, _ = chain_threshold(setting, work, length, point, int(figure(log, "nearest_code")),
                                     bracket_a, MAX_STEP)

    # Probe the codes that the calibration visits until none is missing
    # Codes not probed yet take their shift from a straight line through the probed ones.
    def missing():
        shifts = {code: current - threshold_a for code, current in estimate(probes, photocurrent).items()}
        shifts.update({code: photocurrent(value) - threshold_a for code, value in probes.items()})
        return sorted(offset_measure.codes_visited(shifts, levels_a) - set(probes))

    for round_number in range(1, 5):
        codes = missing()
        if not codes:
            break
        say(f"{length} m: probing {len(codes)} codes, round {round_number}")
        log = spice(preamble(setting, title, lane=False) + chain(point["code"], point["gain"])
                    + probe_control(average, codes), work, f"probes_{round_number}")
        probes.update(offset_measure.read_probes(log))
    if missing():
        raise BenchError(f"{length} m: codes still missing after four rounds of probes")

    # Take the worst phase
    results = offset_measure.residuals(probes, photocurrent, threshold_a, levels_a)
    result = dict(offset_measure.worst_phase(results))
    result["threshold_v"] = threshold_v
    result["check_v"] = check_v
    result["chain_v"] = chain_v
    result["phase_spread_v"] = (max(item["residual_v"] for item in results)
                                - min(item["residual_v"] for item in results))
    say(f"{length} m: worst at phase {result['phase']}, code {result['code']} from crossings "
        f"{result['x_high'] / 8:.3f} and {result['x_low'] / 8:.3f}, step {result['step_v'] * 1e3:.2f} mV, "
        f"residual {result['residual_v'] * 1e3:+.2f} mV, {result['phase_spread_v'] * 1e3:.2f} mV over the phases")
    return result


def worst(results):
    """Largest offset magnitude over the lengths, in volts."""
    return max(abs(result["residual_v"]) for result in results.values())


def main():
    runner.PREFIX = "offset"
    started = time.time()
    try:
        setting = environment()
        settings, levels = offset_measure.read_levels(LEVELS)
        missing = [length for length in LENGTHS if length not in settings]
        if missing:
            raise BenchError(f"{LEVELS} has no levels for {missing} m")
        folder = pathlib.Path(setting["SIGNOFF_DIR"])

        # Run one length after the other
        results = {length: measure(setting, folder, length, settings[length], levels[length])
                   for length in LENGTHS}
    except (BenchError, offset_measure.MeasureError) as error:
        say(f"failed: {error}")
        return 1

    # Report each length and the worst
    for length in LENGTHS:
        result = results[length]
        print(f"code_{length}m = {result['code']}")
        print(f"step_{length}m_mv = {result['step_v'] * 1e3:.4f}")
        print(f"residual_{length}m_mv = {result['residual_v'] * 1e3:.4f}")
        print(f"offset_{length}m_mv = {abs(result['residual_v']) * 1e3:.4f}")
        if result["check_v"] is not None:
            difference = abs(result["check_v"] - result["threshold_v"]) * 1e3
            print(f"threshold_step_difference_{length}m_mv = {difference:.4f}")
        if result["chain_v"] is not None:
            difference = abs(result["chain_v"] - result["threshold_v"]) * 1e3
            print(f"threshold_chain_difference_{length}m_mv = {difference:.4f}")
    print(f"slicer_threshold_mv = {results[LENGTHS[0]]['threshold_v'] * 1e3:.4f}")
    print(f"offset_mv = {worst(results) * 1e3:.4f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_seconds = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    say(f"done in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
