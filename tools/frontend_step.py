#!/usr/bin/env python3
"""Front-end photocurrent step deck"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "frontend.sp"
DECK = ROOT / "build" / "frontend_step" / "frontend_step.sp"
TITLE = "CITRAL front-end photocurrent step through the package"

STEP = """.control
set num_threads=1

* Step the photocurrent by 25 uA at two time steps
* Each level of the transient must sit on its operating point, at the lane's 20 ps
* maximum step and at a fifth of it.
op
let level = v(tia_out) - v(rep_out)
set op_low = $&level
alter iphoto dc=66.7u
op
let level = v(tia_out) - v(rep_out)
set op_high = $&level
alter iphoto dc=41.7u
set step_error = 0
option method=trap
foreach max_step 20p 4p
  tran 4p 250n 0 $max_step
  let output = v(tia_out) - v(rep_out)
  let level_low = -1
  let level_high = -1
  meas tran level_low avg output from=120n to=150n
  meas tran level_high avg output from=220n to=250n
  let op_step = $op_high - $op_low
  let error_low = 100*abs(level_low - $op_low)/abs(op_step)
  let error_high = 100*abs(level_high - $op_high)/abs(op_step)
  let worst = max(max(error_low, error_high), $step_error)
  set step_error = $&worst
  echo step at $max_step: low $&error_low %, high $&error_high %
end
echo step_error_pct = $step_error
.endc
.end
"""


def say(text):
    print(f"[frontend_step] {text}", flush=True)


def step_deck(bench_text):
    """The frontend bench's circuit, with the step transients in place of its own analyses."""
    lines = bench_text.split("\n", 1)
    if len(lines) < 2 or "\n.control\n" not in "\n" + lines[1]:
        raise ValueError("the frontend bench has no title line and .control section")
    circuit = lines[1].split(".control\n", 1)[0]
    if "iphoto " not in circuit or "istep " not in circuit:
        raise ValueError("the frontend bench has no iphoto and istep sources to step")
    return f"{TITLE}\n{circuit}{STEP}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=DECK)
    arguments = parser.parse_args()
    deck = step_deck(BENCH.read_text())
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(deck)
    say(f"wrote {arguments.out} from {BENCH.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
