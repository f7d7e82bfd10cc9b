#!/usr/bin/env python3
"""Training against the filter's low-pass gain.

Takes the block measurements that a `model` bench left at one corner, scales the measured
low-pass response of one gain setting, runs the model on the copy and trains the logic on every
training run of the bench, so that a change of G_high or G_low can be sized before the filter's
strings are redrawn. The scale multiplies the response at every frequency, which is what moving
resistance between the upper and lower resistor of a string does while their sum stays put.

    python3 tools/gain_scan.py MEASURE_DIR CORNER --gain 1 --scales 1,1.005,1.01 --out DIR
"""

import argparse
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

# the length at which each gain setting trains
LENGTH_OF_GAIN = {0: 10, 1: 50}


def say(message):
    print(f"gain_scan: {message}", flush=True)


def scale_response(path, scale):
    """Multiply a measured response (freq_hz,re,im) by a real scale, in place."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != "freq_hz,re,im":
        raise ValueError(f"{path}: expected the header freq_hz,re,im")
    rows = [lines[0]]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected three fields, found {len(fields)}")
        freq, real, imag = (float(field) for field in fields)
        rows.append(f"{freq:.9e},{real * scale:.9e},{imag * scale:.9e}")
    if len(rows) < 2:
        raise ValueError(f"{path}: no response rows")
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def scan_one(measure, out, corner, gain, scale):
    """Model and training at one scale; the worst training figures and the model's codes."""
    import lane
    import lane_measure
    import train
    from model import corner as model_corner

    length = LENGTH_OF_GAIN[gain]
    if out.exists():
        shutil.rmtree(out)
    copy = out / "measure"
    shutil.copytree(measure, copy)
    scale_response(copy / f"filter_lp_gain{gain}.csv", scale)
    result = model_corner.run(str(copy), str(out / "model"), corner, f"gain_scan at {corner}",
                              make_plots=False, lengths=(length,), budgets=False)
    record = result["lengths"][str(length)]
    runs = [train.train(str(out / "model" / f"tables_{length}m.txt"), str(out / f"train_{data}_{seed}"),
                        data=data, seed=seed)
            for data, seed in lane.TRAINING_RUNS]
    worst = lane_measure.worst_training(runs)
    return {"scale": scale, "length": length, "optimum": record["optimum_code"],
            "balance": record["balance_code"], "lowpass_gain": record["lowpass_gain"],
            "codes": [run["code"] for run in runs], "code_error": worst["code_error"],
            "settle_words": worst["settle_words"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("measure", type=pathlib.Path, help="a measure_trimN folder of the model bench")
    parser.add_argument("corner")
    parser.add_argument("--gain", type=int, choices=sorted(LENGTH_OF_GAIN), required=True)
    parser.add_argument("--scales", required=True, help="comma-separated scales of the low-pass response")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "gain_scan")
    args = parser.parse_args()
    for name in (f"filter_lp_gain{args.gain}.csv", "scalars.json"):
        if not (args.measure / name).is_file():
            print(f"gain_scan: {args.measure / name} is missing", file=sys.stderr)
            return 1
    try:
        scales = [float(text) for text in args.scales.split(",")]
        for scale in scales:
            found = scan_one(args.measure, args.out / f"gain{args.gain}_{scale:g}", args.corner,
                             args.gain, scale)
            say(f"{args.corner}, gain {args.gain}, scale {scale:g}: {found['length']} m, optimum "
                f"{found['optimum']}, balance {found['balance']}, low-pass gain {found['lowpass_gain']:.4f}, "
                f"trained codes {found['codes']}, code error {found['code_error']}, "
                f"settled after {found['settle_words']} words")
    except Exception as error:  # every failure must end the tool non-zero
        print(f"gain_scan: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
