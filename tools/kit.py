"""SKY130 corner headers for design-time decks."""

import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -20, "res": "low", "cap": "low"},
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


EXTRACTED_FRONTEND = ROOT / "build" / "extracted" / "rx_frontend_merged.spice"
CROSSED_CORNERS = ROOT / "tools" / "crossed_corners.toml"


def add_crossed_corners(path=CROSSED_CORNERS):
    """Add the crossings of make crossed to CORNERS, and return their names."""
    with open(path, "rb") as handle:
        crossed = tomllib.load(handle)
    names = []
    for corner in crossed.get("corner", []):
        setting = {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                   "res": corner.get("res", "typical"), "cap": corner.get("cap", "typical")}
        if corner["name"] in CORNERS and CORNERS[corner["name"]] != setting:
            raise ValueError(f"crossed corner {corner['name']} differs from the corner of that name")
        CORNERS[corner["name"]] = setting
        names.append(corner["name"])
    return names


def cells(frontend=EXTRACTED_FRONTEND):
    """Include lines of every block, with the front end as its merged extracted netlist."""
    frontend = pathlib.Path(frontend)
    if not frontend.is_file():
        raise FileNotFoundError(f"{frontend} is missing; make extracted writes it")
    blocks = sorted(path for path in (ROOT / "ip").glob("*.spice")
                    if path.name not in ("rx_lane.spice", "rx_frontend.spice"))
    return "".join(f".include {path}\n" for path in blocks + [frontend])


def header(corner):
    """Model includes, temperature and supply of one corner, as signoff writes them."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    setting = CORNERS[corner]
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"no SKY130 models under {COMBINED}")
    cont = COMBINED / "continuous"
    rc_name = "res_typical__cap_typical" if setting["res"] == "typical" else \
        f"res_{setting['res']}__cap_{setting['cap']}"
    nom = {"typical": "nom"}
    lines = [f"* {corner}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [
        f".include {cont}/parameters_fet_{setting['process']}.spice",
        f".include {cont}/parameters_res_{nom.get(setting['res'], setting['res'])}.spice",
        f".include {cont}/parameters_cap_{nom.get(setting['cap'], setting['cap'])}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{setting['process']}.spice",
        f".include {COMBINED}/corners/{setting['process']}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rc_name}.spice",
        f".include {COMBINED}/rescap/{rc_name}__lin.spice",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run", timeout_steps=None, check=True):
    """Run one deck in its own folder with one thread, and return its log.

    With check off, a deck that ngspice aborts still returns its log, for a caller that reads
    the failure itself.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if check and (result.returncode != 0 or "Error" in result.stdout and "simulation(s) aborted" in log):
        raise RuntimeError(f"ngspice failed in {folder}/{name}.log")
    return log
