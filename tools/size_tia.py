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
FRONTEND = kit.EXTRACTED_FRONTEND

# Amplifying inverter currents at tt and the trip point
AMPLIFIER_UA = (560, 370, 370)
TRIP_V = 0.9
DIODE_LOAD = 0.315

# The pfet is drawn 5x, a little under the table ratio, which keeps the trip
# point near 0.89 V and the pfet area down.
PFET_RATIO = 5.0

# nfet finger widths of the stages, shared by the main TIA and the replica
FINGER_UM = (3, 2, 2)

LOOP_FIGURES = ("zt_dbohm", "bw_hz", "peaking_db", "gain_db", "cross_hz", "cross_deg")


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
    for number, (amplifier, finger) in enumerate(zip(AMPLIFIER_UA, FINGER_UM), start=1):
        wn = amplifier / nfet["id_ua_per_um"]
        gm = amplifier * (nfet["gm_id_per_v"] + pfet["gm_id_per_v"]) * 1e-6
        print(f"stage {number}: {amplifier} uA and {amplifier * DIODE_LOAD:.0f} uA in the load, "
              f"wn {wn:.1f} um ({wn / finger:.1f} fingers of {finger} um), wp {wn * PFET_RATIO:.1f} um, "
              f"gm {gm * 1e3:.1f} mS, gain near {1 / DIODE_LOAD:.2f}")


def dac_unit(folder):
    nfet = read_table(folder, "nfet", 1.0)
    unit = min(nfet, key=lambda row: abs(row["id_ua_per_um"] - 4.0))
    print(f"DAC unit nfet L1.0 at 4 uA/um: vgs {unit['vgs_v']:.2f} V, gm/ID {unit['gm_id_per_v']:.1f}, "
          f"so 2 uA takes W 0.5 um")


def corner_header(name):
    if name not in kit.CORNERS:
        kit.add_crossed_corners()
    return kit.header(name)


def open_frontend(text):
    # Move the tia_out end of R_F to a new port, rf_end, where the probes go.
    # R_F is the one res_high_po from pd to tia_out, xrf in the schematic and a numbered
    # device in the extracted netlist.
    text, ports = re.subn(r"^\.subckt rx_frontend pd vpd tia_out ", ".subckt rx_frontend pd vpd tia_out rf_end ",
                          text, flags=re.M)
    text, resistors = re.subn(r"^(x\S*) pd tia_out (\S+ sky130_fd_pr__res_high_po )", r"\1 pd rf_end \2",
                              text, flags=re.M | re.I)
    if ports != 1 or resistors != 1:
        raise ValueError("the front end has no single rx_frontend header and R_F line")
    return text


def bench_circuit(frontend_text):
    # Load the TIA as the tia bench does, at DAC code 53 and CTLE code 8.
    return f""".include {ROOT / "ip" / "bias.spice"}
.include {ROOT / "ip" / "ctle.spice"}
{open_frontend(frontend_text)}
vsupa vdda 0 {{vdd}}
vrstb rstb 0 {{vdd}}
venable en 0 {{vdd}}
vdac0 dac0 0 {{vdd}}
vdac1 dac1 0 0
vdac2 dac2 0 {{vdd}}
vdac3 dac3 0 0
vdac4 dac4 0 {{vdd}}
vdac5 dac5 0 {{vdd}}
vdac6 dac6 0 0
vdac7 dac7 0 0
iphoto pd_return diode dc 41.7u ac 1
cphoto diode pd_return 3p
lbond diode pd 1n
lbond_vpd pd_return vpd 1n
xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias
xdut pd vpd tia_out rf_end rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 rx_frontend
xload_post ib_post ib_post 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {{vdd}}
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda 0 ctle
cpost_p ctle_outp 0 30f
cpost_m ctle_outm 0 30f
"""


def loop_deck(header, circuit):
    # The circuit holds iphoto into the input, and R_F's far end at rf_end.
    return f"""main TIA loop gain and transimpedance
{header}
{circuit}
vprobe rf_end tia_out dc 0 ac 0
iprobe 0 rf_end dc 0 ac 0
.control
set num_threads=1

* Sweep the closed loop
ac dec 100 1meg 20g
let zt = db(v(tia_out))
meas ac zt_dbohm find zt at=10meg
let limit = zt_dbohm - 3
meas ac bw_hz when zt=limit fall=1
meas ac zt_peak max zt
let peaking_db = zt_peak - zt_dbohm
print peaking_db

* Inject a voltage, then a current, at the opened R_F
alter iphoto acmag=0
alter vprobe acmag=1
ac dec 100 1meg 20g
let v1 = v(rf_end)
let i1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1meg 20g

* Combine both runs by the method of Tian
let loop = -1/(1-1/(2*(ac2.i1*v(rf_end)-ac2.v1*i(vprobe))+ac2.v1+i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=1meg
meas ac cross_hz when loop_db=0 fall=1
meas ac cross_deg find loop_deg when loop_db=0 fall=1
.endc
.end
"""


def parse_loop(log):
    values = {}
    for name in LOOP_FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise ValueError(f"no single {name} in the loop log")
        values[name] = float(found[0])
    values["margin_deg"] = 180 + values["cross_deg"]
    return values


def loop_margin(corner, folder, frontend_text):
    print(f"running the main loop at {corner}", flush=True)
    log = kit.run(loop_deck(corner_header(corner), bench_circuit(frontend_text)),
                  pathlib.Path(folder) / f"loop_{corner}")
    values = parse_loop(log)
    print(f"{corner}: {values['zt_dbohm']:.2f} dBOhm, {values['bw_hz'] / 1e6:.0f} MHz, "
          f"peaking {values['peaking_db']:.2f} dB, loop gain {values['gain_db']:.1f} dB, "
          f"crossing {values['cross_hz'] / 1e6:.0f} MHz, phase margin {values['margin_deg']:.1f} deg")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid" / "tt"))
    parser.add_argument("--out", default=str(ROOT / "build" / "size_tia"))
    parser.add_argument("--frontend", default=str(FRONTEND))
    parser.add_argument("--corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--loop-only", action="store_true")
    args = parser.parse_args()

    if not args.loop_only:
        print("sizing from the gm/ID tables")
        stage_sizes(args.tables)
        dac_unit(args.tables)

    frontend = pathlib.Path(args.frontend)
    if not frontend.is_file():
        raise SystemExit(f"size_tia: {frontend} is missing; make extracted writes it")
    frontend_text = frontend.read_text()
    for corner in args.corners:
        loop_margin(corner, args.out, frontend_text)


if __name__ == "__main__":
    main()
