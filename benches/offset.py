#!/usr/bin/env python3
"""CITRAL slicer offset after the DC calibration"""

import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset_measure  # noqa: E402
import runner  # noqa: E402
from runner import BenchError, environment, preamble, say, spice  # noqa: E402

LEVELS = ROOT / "benches" / "offset_levels.txt"
LENGTHS = (50, 10)
# bisection of the slicer threshold, in photocurrent around the average, at the code
# that leaves the slicer input nearest zero
BRACKET_A = {50: 20e-6, 10: 40e-6}
BISECTIONS = 13
# photocurrent sweep around the average, wider than the levels and the bracket together
SWEEP_A = {50: 75e-6, 10: 200e-6}
SWEEP_STEP_A = {50: 2.5e-6, 10: 5e-6}


def chain(code, gain):
    """The lane's data path at a DC photocurrent, with the DAC code set by the node code."""
    lines = [
        "* Supply the chain",
        "vsupa vdda 0 {vdd}",
        "vsupd vddd 0 {vdd}",
        "vrstb rstb 0 {vdd}",
        "",
        "* Bench photodiode",
        "iphoto pd_return pd_die dc 0",
        "cphotodiode pd_die pd_return 3p",
        "lbond pd_die pd 1n",
        "lbond_vpd pd_return vpd 1n",
        "xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2",
        "xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2",
        "",
        "* Drive the controls through the logic's 1 kOhm drivers",
        "* The voltage on node code is the DAC code, so the search steps it with one alter.",
        "vcode code 0 dc 0",
    ]
    for bit in range(8):
        lines.append(f"bdac{bit} dac{bit}_drive 0 v = {{vdd}} * (floor(floor(v(code) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor(floor(v(code) + 0.5) / {2 ** (bit + 1)}))")
        lines.append(f"rdac{bit} dac{bit}_drive dac{bit} 1k")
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
        "* Data path of the lane",
        "xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias",
        "xfrontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 rx_frontend",
        "xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda 0 ctle",
        "xpostamp ctle_outp ctle_outm post_outp post_outm gain en ib_post vdda 0 postamp",
        "xclock clk_in clk_bit rstb vddd 0 clock_buffer",
        "xslicer post_outp post_outm clk_bit q qb vddd 0 slicer",
        "",
        "* Wire loads of the lane",
        "cwire_tia tia_out 0 8f",
        "cwire_rep rep_out 0 8f",
        "cwire_ctlep ctle_outp 0 6f",
        "cwire_ctlem ctle_outm 0 6f",
        "cwire_postp post_outp 0 12f",
        "cwire_postm post_outm 0 12f",
        "cwire_q q 0 6f",
        "cwire_clk clk_bit 0 25f",
        "",
        "* Stand in for the blocks left out",
        "* The filter's input pair is two 4 um lvt gates a side with 5 fF of wire. The demultiplexer",
        "* takes one flip-flop input on q and three minimum inverters on clk_bit.",
        "cfilter_p post_outp 0 15f",
        "cfilter_m post_outm 0 15f",
        "cdemux_d q 0 3f",
        "cdemux_clk clk_bit 0 5f",
        "",
        "* Load the unused references",
        "xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    return "\n".join(lines)


def control(average, point, drops):
    """Photocurrent sweep, slicer threshold and the logic's search, in one run of one sample.

    drops are the levels that the count of each threshold must keep above the
    slicer, as photocurrent below the threshold's, highest count first.
    """
    sweep, step = SWEEP_A[point["length"]], SWEEP_STEP_A[point["length"]]
    bracket = BRACKET_A[point["length"]]
    return f"""
.control
set num_threads=1

* Keep the search's state in the plot of an operating point
* Vectors live in the plot of the run that made them, so each run's result comes back
* in a shell variable before that run is dropped.
alter iphoto dc = {average}
op
let supply = v(vdda)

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
alter vcode dc = $&nearest

* Sweep the photocurrent at that code
* It maps the slicer input back to the photocurrent, where the bits and the DAC add.
dc iphoto {average - sweep} {average + sweep} {step}
let vdiff = v(post_outp) - v(post_outm)
set wr_singlescale
wrdata photocurrent.txt vdiff
set sweep_plot = $curplot
setplot op1

* Save what the bisection reads
save v(q) v(post_outp) v(post_outm)

* Bisect the photocurrent for the slicer's threshold
* The bracket must decide zero at its bottom and one at its top.
let upper = {average + bracket}
let lower = {average - bracket}
let upper_vdiff = 0
let lower_vdiff = 0
let probe = 0
while probe lt {BISECTIONS + 2}
  let current = (upper + lower) / 2
  if probe eq 0
    let current = upper
  end
  if probe eq 1
    let current = lower
  end
  alter iphoto dc = $&current
  tran 5p 2.76n
  let decision = -10
  meas tran decision find v(q) at=2.75n
  let vdiff = v(post_outp)[0] - v(post_outm)[0]
  set decision_text = "$&decision"
  set vdiff_text = "$&vdiff"
  destroy
  setplot op1
  if $decision_text lt -1
    echo error: no decision at $&current A
    quit 1
  end
  let one = $decision_text gt supply / 2
  if probe eq 0
    if one eq 0
      echo error: the slicer decides zero at the top of the bracket
      quit 1
    end
  end
  if probe eq 1
    if one eq 1
      echo error: the slicer decides one at the bottom of the bracket
      quit 1
    end
  end
  if one eq 1
    let upper = current
    let upper_vdiff = $vdiff_text
  else
    let lower = current
    let lower_vdiff = $vdiff_text
  end
  let probe = probe + 1
end
let threshold_current = (upper + lower) / 2
let threshold_mv = (upper_vdiff + lower_vdiff) / 2 * 1e3
let resolution_mv = abs(upper_vdiff - lower_vdiff) * 1e3
echo threshold_current_a = $&threshold_current
echo slicer_threshold_mv = $&threshold_mv
echo bisection_mv = $&resolution_mv
alter iphoto dc = {average}

* Read the slicer input at which each count crosses its threshold
let current_high = threshold_current - ({drops[0]})
let current_low = threshold_current - ({drops[1]})
set current_high_text = "$&current_high"
set current_low_text = "$&current_low"
setplot $sweep_plot
let target_high = -10
let target_low = -10
meas dc target_high find vdiff at=$current_high_text
meas dc target_low find vdiff at=$current_low_text
set target_high_text = "$&target_high"
set target_low_text = "$&target_low"
setplot op1
echo target_high_v = $target_high_text
echo target_low_v = $target_low_text

* Probe the ends of the DAC range
foreach code 0 255
  alter vcode dc = $code
  op
  let vdiff = v(post_outp) - v(post_outm)
  set vdiff_text = "$&vdiff"
  destroy
  setplot op1
  echo probe $code $vdiff_text
end

* Search each crossing as the logic does
* The count reaches its threshold exactly while the slicer input stays above the target.
let index = 0
while index lt 2
  let target = $target_high_text
  if index eq 1
    let target = $target_low_text
  end
  let result = 0
  let weight = 128
  while weight ge 1
    let trial = result + weight
    alter vcode dc = $&trial
    op
    let vdiff = v(post_outp) - v(post_outm)
    set vdiff_text = "$&vdiff"
    destroy
    setplot op1
    echo probe $&trial $vdiff_text
    if $vdiff_text gt target
      let result = trial
    end
    let weight = floor(weight / 2)
  end
  if index eq 0
    let found_high = result
  else
    let found_low = result
  end
  let index = index + 1
end

* Probe the codes next to the crossings and the two candidates between them
let middle = floor((8 * found_high + 8 * found_low + 8) / 16)
foreach which 1 2 3 4
  let trial = found_high + 1
  if $which eq 2
    let trial = found_low + 1
  end
  if $which eq 3
    let trial = middle
  end
  if $which eq 4
    let trial = middle + 1
  end
  if trial le 255
    alter vcode dc = $&trial
    op
    let vdiff = v(post_outp) - v(post_outm)
    set vdiff_text = "$&vdiff"
    destroy
    setplot op1
    echo probe $&trial $vdiff_text
  end
end
.endc
.end
"""


def deck(setting, length, point, drops):
    title = f"CITRAL slicer offset at {length} m"
    return (preamble(setting, title, lane=False) + chain(point["code"], point["gain"]) + "\n"
            + control(point["average_a"], dict(point, length=length), drops))


def figure(log, name):
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "=":
            return float(fields[2])
    raise BenchError(f"the deck printed no {name}")


def measure(setting, folder, length, point, levels):
    """Offset of one length from its deck's probes and slicer threshold."""
    levels_a = [value / point["dc_gain"] for value in levels]
    drops = offset_measure.drops(offset_measure.window(levels_a))
    work = folder / f"length_{length}m"
    log = spice(deck(setting, length, point, drops), work, "offset")
    if figure(log, "bisection_mv") > 0.05:
        raise BenchError(f"{length} m: the bisection ended wider than 0.05 mV")
    threshold_a = figure(log, "threshold_current_a")
    currents, values = offset_measure.read_sweep(work / "photocurrent.txt")
    photocurrent = offset_measure.Photocurrent(currents, values)
    probes = offset_measure.read_probes(log)
    result = offset_measure.residual(probes, photocurrent, threshold_a, levels_a)
    result["threshold_v"] = figure(log, "slicer_threshold_mv") * 1e-3
    say(f"{length} m: code {result['code']} from crossings {result['x_high'] / 8:.3f} and "
        f"{result['x_low'] / 8:.3f}, step {result['step_v'] * 1e3:.2f} mV, residual "
        f"{result['residual_v'] * 1e3:+.2f} mV")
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

        # Run both lengths side by side
        with ThreadPoolExecutor(max_workers=len(LENGTHS)) as pool:
            futures = {length: pool.submit(measure, setting, folder, length, settings[length], levels[length])
                       for length in LENGTHS}
            results = {length: future.result() for length, future in futures.items()}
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
    print(f"slicer_threshold_mv = {results[LENGTHS[0]]['threshold_v'] * 1e3:.4f}")
    print(f"offset_mv = {worst(results) * 1e3:.4f}")
    say(f"done in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
