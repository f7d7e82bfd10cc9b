"""Wake bench settling measurement tests"""

import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

BENCH = ROOT / "benches" / "wake.sp"
RUNS = ROOT / "build" / "tests" / "wake_bench"
TAU = 10e-9
BAND = 5e-3

# The stand-in CTLE follows en through one pole of TAU and swings its outputs down from
# 1.4 V by an amplitude that the front end sets from dac7, which is high only in the 10 m
# case. Each output leaves the band at TAU * ln(amplitude / BAND) after en rises. The
# stand-in clamp holds pd at the photocurrent over a conductance that dac7 also sets.
STAND_IN = """
.param vdd=1.8
.subckt bias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdd vss
r1 ib_dac vss 10k
r2 ib_ctle vss 10k
r3 ib_post vss 10k
r4 ib_filt vss 10k
r5 ib_det1 vss 10k
r6 ib_det2 vss 10k
r7 ib_timer vss 10k
.ends
.subckt rx_frontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd vss
bclamp pd vss i = v(pd) * ({conductance_50m} + {conductance_slope} * v(dac7))
etia tia_out vss dac7 vss 1
rrep rep_out vss 10k
rbias vdd vpd 100
.ends
.subckt ctle inp inm outp outm code0 code1 code2 code3 en ib vdd vss
ebuffer follow vss en vss 1
rpole follow settle {resistance}
cpole settle vss 1p
boutp outp vss v = 1.4 - {share_p} * ({base} + {slope} * v(inp)) * v(settle)
boutm outm vss v = 1.4 - {share_m} * ({base} + {slope} * v(inp)) * v(settle)
.ends
.subckt postamp inp inm outp outm gain en ib vdd vss
rp outp vss 10k
rm outm vss 10k
.ends
.subckt clock_buffer clk_in clk_bit rstb vdd vss
rclk clk_in clk_bit 100
.ends
.subckt slicer inp inm clk q qb vdd vss
rq q vss 10k
rqb qb vss 10k
.ends
.subckt sky130_fd_pr__diode_pw2nd_05v5_esd a b area=1 perim=1
r1 a b 1e9
.ends
.subckt sky130_fd_pr__diode_pd2nw_05v5_esd a b area=1 perim=1
r1 a b 1e9
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 1e6
.ends
"""


def run_bench(name, tau=TAU, amplitude_50m=0.45, amplitude_10m=0.9, share_p=1.0, share_m=0.6,
              clamp_50m=1e3, clamp_10m=1e3):
    # amplitude = (base + slope * v(inp)) * 1.8, with v(inp) = 0 at 50 m and 1.8 at 10 m
    base = amplitude_50m / 1.8
    slope = (amplitude_10m / 1.8 - base) / 1.8
    stand_in = STAND_IN.format(resistance=tau / 1e-12, base=base, slope=slope,
                               share_p=share_p, share_m=share_m,
                               conductance_50m=1 / clamp_50m,
                               conductance_slope=(1 / clamp_10m - 1 / clamp_50m) / 1.8)
    title, body = BENCH.read_text().split("\n", 1)
    log = kit.run(f"{title}\n{stand_in}\n{body}", RUNS / name)
    return dict((key, float(value)) for key, value in re.findall(r"^(\w+) = (\S+)$", log, re.M))


def expected(amplitude):
    return TAU * math.log(amplitude / BAND) * 1e9


def test_settling_of_one_pole():
    print("running the bench on a one-pole stand-in, 10 m slower, outp slower")
    figures = run_bench("pole")
    print(f"settle {figures['settle_ns']:.3f} ns against {expected(0.9):.3f} ns")
    assert abs(figures["settle_ns"] - expected(0.9)) < 0.2
    assert abs(figures["settle_50m_10ps_ns"] - expected(0.45)) < 0.2
    assert figures["end_drift_mv"] < 0.1


def test_worst_length_in_both_orders():
    print("running the bench with the 50 m case slower")
    figures = run_bench("order_length", amplitude_50m=0.9, amplitude_10m=0.45)
    assert abs(figures["settle_ns"] - expected(0.9)) < 0.2
    assert abs(figures["settle_10m_10ps_ns"] - expected(0.45)) < 0.2


def test_worst_output_in_both_orders():
    print("running the bench with outm slower than outp")
    figures = run_bench("order_output", share_p=0.6, share_m=1.0)
    assert abs(figures["settle_ns"] - expected(0.9)) < 0.2


def test_idle_pd_from_the_one_level():
    print("running the bench with a 2 kOhm clamp at 10 m, where the one level is 320 uA")
    figures = run_bench("idle", clamp_50m=1e3, clamp_10m=2e3)
    print(f"idle pd {figures['idle_pd_v']:.4f} V, margin {figures['idle_pd_margin_mv']:.1f} mV")
    assert figures["idle_pd_50m_v"] == pytest.approx(66.7e-6 * 1e3, rel=1e-3)
    assert figures["idle_pd_10m_v"] == pytest.approx(320e-6 * 2e3, rel=1e-3)
    assert figures["idle_pd_v"] == pytest.approx(0.64, rel=1e-3)
    assert figures["idle_pd_margin_mv"] == pytest.approx(1160, abs=1)
    # The transients hold the average light, 200 uA at 10 m and 41.7 uA at 50 m.
    assert figures["wake_pd_high_v"] == pytest.approx(200e-6 * 2e3, rel=1e-3)
    assert figures["wake_pd_low_v"] == pytest.approx(41.7e-6 * 1e3, rel=1e-3)


def test_idle_pd_worst_length_in_both_orders():
    print("running the bench with the 50 m idle pd higher")
    figures = run_bench("idle_order", clamp_50m=20e3, clamp_10m=1e3)
    assert figures["idle_pd_v"] == pytest.approx(66.7e-6 * 20e3, rel=1e-3)
    assert figures["idle_pd_margin_mv"] == pytest.approx(1800 - 1334, abs=1)


def test_idle_pd_above_the_supply_gives_a_negative_margin():
    print("running the bench with a clamp too weak to hold pd inside the supply")
    figures = run_bench("idle_over", clamp_10m=10e3)
    assert figures["idle_pd_v"] == pytest.approx(3.2, rel=1e-3)
    assert figures["idle_pd_margin_mv"] == pytest.approx(-1400, abs=1)


def test_unsettled_output_fails():
    print("running the bench on a pole too slow to settle within the run")
    with pytest.raises(RuntimeError):
        run_bench("unsettled", tau=100e-9)
    log = (RUNS / "unsettled" / "run.log").read_text()
    assert "error: the CTLE output is outside the band" in log
    assert not re.search(r"^settle_ns = ", log, re.M)
