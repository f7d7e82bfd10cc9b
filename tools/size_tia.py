#!/usr/bin/env python3
"""TIA sizing from the gm/ID tables, with the main loop margin at each corner"""

import argparse
import csv
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FRONTEND = ROOT / "ip" / "rx_frontend.spice"

# Amplifying inverter currents at tt and the trip point
AMPLIFIER_UA = (560, 370, 370)
TRIP_V = 0.9
DIODE_LOAD = 0.34

# The pfet is drawn 5x, a little under the table ratio, which keeps the trip
# point near 0.89 V and the pfet area down.
PFET_RATIO = 5.0


def read_table(folder, device, length):
    path = pathlib.Path(folder) / f"{device}_L{length}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no gm/ID table {path}; run tools/gmid.py first")
    rows = []
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        rows.append({key: float(value) for key, value in row.items()})
    return rows


def at_vgs(rows, vgs):
    best = min(rows, key=lambda row: abs(row["vgs_v"] - vgs))
    if abs(best["vgs_v"] - vgs) > 0.026:
        raise ValueError(f"table has no point near vgs {vgs}")
    return best


def stage_sizes(folder):
    nfet = at_vgs(read_table(folder, "nfet", 0.15), TRIP_V)
    pfet = at_vgs(read_table(folder, "pfet", 0.15), TRIP_V)
    ratio = nfet["id_ua_per_um"] / pfet["id_ua_per_um"]
    print(f"nfet L0.15 at {TRIP_V} V: {nfet['id_ua_per_um']:.1f} uA/um, gm/ID {nfet['gm_id_per_v']:.1f}, "
          f"fT {nfet['ft_ghz']:.0f} GHz")
    print(f"pfet L0.15 at {TRIP_V} V: {pfet['id_ua_per_um']:.1f} uA/um, gm/ID {pfet['gm_id_per_v']:.1f}, "
          f"fT {pfet['ft_ghz']:.0f} GHz")
    print(f"pfet to nfet width ratio for the trip point: {ratio:.2f}")
    for number, amplifier in enumerate(AMPLIFIER_UA, start=1):
        wn = amplifier / nfet["id_ua_per_um"]
        gm = amplifier * (nfet["gm_id_per_v"] + pfet["gm_id_per_v"]) * 1e-6
        print(f"stage {number}: {amplifier} uA and {amplifier * DIODE_LOAD:.0f} uA in the load, "
              f"wn {wn:.1f} um, wp {wn * PFET_RATIO:.1f} um, gm {gm * 1e3:.1f} mS, "
              f"gain near {1 / DIODE_LOAD:.2f}")


def dac_unit(folder):
    nfet = read_table(folder, "nfet", 1.0)
    unit = min(nfet, key=lambda row: abs(row["id_ua_per_um"] - 4.0))
    print(f"DAC unit nfet L1.0 at 4 uA/um: vgs {unit['vgs_v']:.2f} V, gm/ID {unit['gm_id_per_v']:.1f}, "
          f"so 2 uA takes W 0.5 um")


def feedback_resistor():
    match = re.search(r"^xrf pd tia_out vss sky130_fd_pr__res_high_po (w=\S+ l=\S+)",
                      FRONTEND.read_text(), re.M)
    if not match:
        raise ValueError("no R_F line in the front-end file")
    return match.group(1)


def loop_deck(corner):
    return f"""main TIA loop gain
{kit.header(corner)}
.include {FRONTEND}
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
venb enb 0 0
xamp in amp en enb vdd 0 tia_amplifier scale=1
xrf in fb 0 sky130_fd_pr__res_high_po {feedback_resistor()}
vprobe fb amp dc 0 ac 1
iprobe 0 fb dc 0 ac 0
cphoto in 0 3p
xesdn 0 in sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp in vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2
cload amp 0 30f
.control
set num_threads=1
ac dec 100 1meg 20g
let v1 = v(fb)
let i1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1meg 20g
let loop = -1/(1-1/(2*(ac1.i1*v(fb)-ac1.v1*i(vprobe))+ac1.v1+i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=1meg
meas ac cross_hz when loop_db=0 fall=1
meas ac cross_deg find loop_deg when loop_db=0 fall=1
.endc
.end
"""


def loop_margin(corner, folder):
    log = kit.run(loop_deck(corner), pathlib.Path(folder) / f"loop_{corner}")
    values = dict(re.findall(r"^(gain_db|cross_hz|cross_deg)\s*=\s*(\S+)", log, re.M))
    if len(values) != 3:
        raise RuntimeError(f"loop measure failed at {corner}, see {folder}/loop_{corner}")
    gain, cross, phase = (float(values[key]) for key in ("gain_db", "cross_hz", "cross_deg"))
    print(f"{corner}: loop gain {gain:.1f} dB, crossing {cross / 1e6:.0f} MHz, "
          f"phase margin {180 + phase:.1f} deg")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid" / "tt"))
    parser.add_argument("--out", default=str(ROOT / "build" / "size_tia"))
    parser.add_argument("--corners", nargs="*", default=["tt", "ss", "ff"])
    args = parser.parse_args()

    print("sizing from the gm/ID tables")
    stage_sizes(args.tables)
    dac_unit(args.tables)

    for corner in args.corners:
        print(f"running the main loop at {corner}")
        loop_margin(corner, args.out)


if __name__ == "__main__":
    main()
