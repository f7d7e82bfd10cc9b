"""DAC range bench threshold tests"""

import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

BENCH = ROOT / "benches" / "dac.sp"


def control_section():
    """The bench's threshold searches, without the steps that read the front end's own nodes."""
    text = BENCH.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    control = text[start:end]
    drops = control.index("* Read the switch drops")
    control = control[:drops] + control[control.index("* Find the threshold at code 0"):]
    steps = control.index("* Step the code across the three carries")
    return control[:steps] + ".endc"


def step_deck(replace=None):
    """The bench at tt with only its code steps, and any lines replaced."""
    title, body = BENCH.read_text().split("\n", 1)
    start = body.index(".control")
    steps = body.index("* Step the code across the three carries")
    body = body[:start] + ".control\nset num_threads=1\n" + body[steps:]
    for old, new in (replace or {}).items():
        if old not in body:
            raise ValueError(f"the bench has no line {old!r}")
        body = body.replace(old, new)
    cells = "\n".join(f".include {ROOT / 'ip' / f'{cell}.spice'}" for cell in ("bias", "rx_frontend", "ctle"))
    return f"{title}\n{kit.header('tt')}{cells}\n{body}"


def step_figures(log):
    figures = dict((key, float(value)) for key, value in re.findall(r"^(dac_\w+) = (\S+)$", log, re.M))
    steps = re.findall(r"^step at (\d+) ns: code (\S+) to (\S+) switched (\S+) to (\S+)", log, re.M)
    return figures, [(int(start), float(before), float(after)) for start, before, after, _, _ in steps]


def run_stand_in(tmp_path, step, pedestal, slope, width=None):
    # A front end whose output crosses the replica level where the photocurrent
    # equals the DAC current less the pedestal, linear or saturating over width.
    error = f"(v(diode) - ({step}*code - {pedestal}))"
    level = f"{slope}*{error}" if width is None else f"{slope * width}*tanh({error}/{width})"
    deck = f"""DAC threshold stand-in
.param code=255
iphoto 0 diode dc 0
rsense diode 0 1
btia tia_out 0 v = 0.9 + {level}
vreplica rep_out 0 0.9
{control_section()}
.end
"""
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    (tmp_path / "stand_in.sp").write_text(deck)
    print(f"running the DAC bench's measurement on a {step * 1e6:g} uA step stand-in")
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(dac_\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


@pytest.mark.parametrize("slope", [-1000.0, 1000.0])
def test_known_range_in_both_polarities(tmp_path, slope):
    figures, _ = run_stand_in(tmp_path, 2e-6, 64e-6, slope)
    assert figures["dac_top_ua"] == pytest.approx(446, abs=0.5)
    assert figures["dac_bottom_ua"] == pytest.approx(-64, abs=0.3)
    assert figures["dac_step_ua"] == pytest.approx(2.0, abs=0.005)


def test_smaller_step_reads_smaller(tmp_path):
    figures, _ = run_stand_in(tmp_path, 1e-6, 40e-6, -1000.0)
    assert figures["dac_top_ua"] == pytest.approx(215, abs=0.5)
    assert figures["dac_step_ua"] == pytest.approx(1.0, abs=0.005)


def grid_crossing(start, stop, step, level):
    """First crossing of level(x) through zero on a grid, interpolated between its two points."""
    count = round((stop - start) / step)
    points = [start + index * step for index in range(count + 1)]
    for low, high in zip(points, points[1:]):
        if (level(low) > 0) != (level(high) > 0):
            return low + level(low) / (level(low) - level(high)) * (high - low)
    raise AssertionError("no crossing on the grid")


@pytest.mark.parametrize("step, pedestal", [(2.0013e-6, 64.3e-6), (0.8302e-6, 10.6e-6),
                                            (2.6353e-6, 72.1e-6), (2.7e-6, 248.7e-6)])
@pytest.mark.parametrize("slope", [-1000.0, 1000.0])
def test_bracketed_sweeps_read_the_whole_grid(tmp_path, step, pedestal, slope):
    # A front end that saturates within 0.6 uA of its threshold, so interpolation between
    # two grid points lands up to about 0.1 uA from the root and a misaligned grid shows.
    # The thresholds fall near either end of the sweeps and inside them.
    width = 0.6e-6
    figures, _ = run_stand_in(tmp_path, step, pedestal, slope, width)

    def level(code):
        return lambda current: math.tanh((current - (step * code - pedestal)) / width)

    top = grid_crossing(200e-6, 600e-6, 1e-6, level(255)) * 1e6
    bottom = grid_crossing(-250e-6, -10e-6, 0.5e-6, level(0)) * 1e6
    print(f"top {figures['dac_top_ua']:.4f} against {top:.4f} uA on the whole grid, bottom "
          f"{figures['dac_bottom_ua']:.4f} against {bottom:.4f} uA")
    assert figures["dac_top_ua"] == pytest.approx(top, abs=2e-3)
    assert figures["dac_bottom_ua"] == pytest.approx(bottom, abs=2e-3)


def test_top_out_of_sweep_prints_no_figure(tmp_path):
    figures, output = run_stand_in(tmp_path, 3e-6, 64e-6, -1000.0)
    assert "dac_top_ua" not in figures and "dac_step_ua" not in figures
    assert "error: no threshold" in output


def test_steps_read_the_codes_they_drive():
    print("running the bench's code steps at tt")
    log = kit.run(step_deck(), ROOT / "build" / "tests" / "dac_steps" / "plain")
    figures, steps = step_figures(log)
    print(f"glitch {figures['dac_glitch_cells']:.3f} cells")
    assert steps == [(8, 95, 96), (24, 127, 128), (40, 159, 160)]
    assert 0 <= figures["dac_glitch_cells"] <= 1


def test_late_top_bit_shows_as_a_glitch():
    # With dac7 1 ns late the code passes through 0 on its way from 127 to 128, so three
    # cells and 31 units leave and the step glitches by about four cells.
    print("running the code steps with dac7 1 ns late")
    late = {"vdac7 dac7_drive 0 dc {vdd*floor(code/128)} pwl(0 0 24n 0 24.1n {vdd})":
            "vdac7 dac7_drive 0 dc {vdd*floor(code/128)} pwl(0 0 25n 0 25.1n {vdd})"}
    log = kit.run(step_deck(late), ROOT / "build" / "tests" / "dac_steps" / "late")
    figures, steps = step_figures(log)
    print(f"glitch {figures['dac_glitch_cells']:.3f} cells")
    assert figures["dac_glitch_cells"] == pytest.approx(127 / 32, abs=0.05)


FRONTEND = ROOT / "ip" / "rx_frontend.spice"
COPIES = {"xcopy_en": "xdacen", "xcopy_ped": "xpedm"}
TERMINALS = ("drain", "gate", "source", "body")


def instance(text, name):
    """Terminals, model and parameters of the one kit-device line of that name."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ValueError(f"no single instance {name}")
    nodes = [word for word in found[0][1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in found[0][1:] if "=" in word)
    if len(nodes) != 5:
        raise ValueError(f"{name} is not a four-terminal device")
    return nodes[:4], nodes[4], parameters


def bench_net(bench_text, frontend_text, net):
    """The bench's name for a net of input_dac: through its ports to the front end's, or the inner path."""
    lines = frontend_text.splitlines()
    dac_ports = next(line.split()[2:] for line in lines if line.startswith(".subckt input_dac "))
    if net not in dac_ports:
        return f"xdut.xdac.{net}"
    net = next(line.split()[1:-1] for line in lines if line.startswith("xdac "))[dac_ports.index(net)]
    ports = next(line.split()[2:] for line in lines if line.startswith(".subckt rx_frontend "))
    nodes = next(line.split()[1:-1] for line in bench_text.splitlines() if line.startswith("xdut "))
    return nodes[ports.index(net)] if net in ports else f"xdut.{net}"


def sensed(bench_text, node):
    """The net that a unity-gain source holds a copy's node at, or ground."""
    if node == "0":
        return "0"
    found = [words for words in map(str.split, bench_text.splitlines())
             if len(words) > 1 and words[0].startswith("e") and words[1] == node]
    if len(found) != 1 or len(found[0]) != 6 or found[0][2] != "0" or found[0][4] != "0" \
            or float(found[0][5]) != 1:
        raise ValueError(f"copy node {node} is not held by one unity-gain source")
    return found[0][3]


def copy_differences(bench_text, frontend_text):
    """Every way in which a sense copy differs from the front-end device it copies."""
    differences = []
    for copy, device in COPIES.items():
        copy_nodes, copy_model, copy_parameters = instance(bench_text, copy)
        device_nodes, device_model, device_parameters = instance(frontend_text, device)
        if copy_model != device_model:
            differences.append(f"{copy}: model {copy_model} against {device_model}")
        if copy_parameters != device_parameters:
            differences.append(f"{copy}: sizes {copy_parameters} against {device_parameters}")
        for terminal, copy_node, device_net in zip(TERMINALS, copy_nodes, device_nodes):
            want = bench_net(bench_text, frontend_text, device_net)
            got = sensed(bench_text, copy_node)
            if got != want:
                differences.append(f"{copy}: {terminal} follows {got}, not {want}")
    return differences


def test_copies_match_the_front_end_devices():
    print("comparing the DAC bench's sense copies with the front end's devices")
    assert copy_differences(BENCH.read_text(), FRONTEND.read_text()) == []


def test_resized_copy_is_found():
    print("comparing a copy of the enable switch at half its width")
    bench = BENCH.read_text().replace("xcopy_en copy_en_d copy_en_g copy_en_s 0 sky130_fd_pr__nfet_01v8 w=5 ",
                                      "xcopy_en copy_en_d copy_en_g copy_en_s 0 sky130_fd_pr__nfet_01v8 w=2.5 ")
    differences = copy_differences(bench, FRONTEND.read_text())
    assert len(differences) == 1 and "xcopy_en: sizes" in differences[0]


def test_swapped_copy_terminals_are_found():
    print("comparing a copy of the pedestal source with drain and source swapped")
    bench = BENCH.read_text().replace("ecopy_ped_d copy_ped_d 0 pd 0 1", "ecopy_ped_d copy_ped_d 0 xdut.xdac.peds 0 1")
    bench = bench.replace("ecopy_ped_s copy_ped_s 0 xdut.xdac.peds 0 1", "ecopy_ped_s copy_ped_s 0 pd 0 1")
    differences = copy_differences(bench, FRONTEND.read_text())
    assert sorted(differences) == ["xcopy_ped: drain follows xdut.xdac.peds, not pd",
                                   "xcopy_ped: source follows pd, not xdut.xdac.peds"]


def test_missing_copy_fails():
    print("comparing a bench without the pedestal copy")
    bench = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith("xcopy_ped "))
    with pytest.raises(ValueError, match="xcopy_ped"):
        copy_differences(bench, FRONTEND.read_text())


def test_copies_read_the_device_currents():
    # On the schematic the copies must carry the currents of the devices themselves,
    # at the top code near its threshold, where both carry their largest current.
    print("reading the devices and their copies at the top code at tt")
    title, body = BENCH.read_text().split("\n", 1)
    body = body[:body.index(".control")].replace("iphoto 0 diode dc 0", "iphoto 0 diode dc 470u")
    cells = "\n".join(f".include {ROOT / 'ip' / f'{cell}.spice'}" for cell in ("bias", "rx_frontend", "ctle"))
    probes = {"enable": ("@m.xdut.xdac.xdacen.msky130_fd_pr__nfet_01v8[id]", "@m.xcopy_en.msky130_fd_pr__nfet_01v8[id]"),
              "pedestal": ("@m.xdut.xdac.xpedm.msky130_fd_pr__pfet_01v8[id]", "@m.xcopy_ped.msky130_fd_pr__pfet_01v8[id]")}
    control = ["op"] + [f"print {device} {copy}" for device, copy in probes.values()]
    deck = f"{title}\n{kit.header('tt')}{cells}\n{body}.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    log = kit.run(deck, ROOT / "build" / "tests" / "dac_copies")
    for name, (device, copy) in probes.items():
        values = []
        for probe in (device, copy):
            found = re.findall(rf"^{re.escape(probe)} = (\S+)$", log, re.M)
            assert len(found) == 1, f"no {probe} in the log"
            values.append(float(found[0]))
        print(f"{name}: device {values[0] * 1e6:.3f} uA, copy {values[1] * 1e6:.3f} uA")
        assert abs(values[0]) > 40e-6
        assert values[1] == pytest.approx(values[0], rel=1e-4)
