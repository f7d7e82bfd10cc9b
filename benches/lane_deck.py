"""Lane deck parts"""

ADAPT_CODE = 8
FIRST_TRIM = 5
LANE_PORTS = ("pd vpd clk_in rstb en dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 code0 code1 code2 code3 "
              "gain rc_trim0 rc_trim1 rc_trim2 rc_trim3 rc_start rc_done half det_swap int_rst strobe adapt_cmp "
              "byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 word_clk vdda 0 vddd 0")


def supplies(vdd):
    """The analog and the digital supply, each from its own source."""
    return f"vsupa vdda 0 dc {vdd}\nvsupd vddd 0 dc {vdd}"


def control_sources(vdd, levels):
    """Logic outputs into the lane, each through the 1 kOhm of a logic driver."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v_{name} {name}_drive 0 dc {vdd if level else 0}")
        lines.append(f"r_{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def code_levels(dac, code, gain, half, en=1):
    levels = {f"dac{bit}": (dac >> bit) & 1 for bit in range(8)}
    levels.update({f"code{bit}": (code >> bit) & 1 for bit in range(4)})
    # hold the integrator in reset, as the logic does once the code has settled
    levels.update({"gain": gain, "en": en, "half": half, "det_swap": 0, "int_rst": 1, "strobe": 0})
    # hold the timer off and the filter at its trim code at tt
    levels.update({f"rc_trim{bit}": (FIRST_TRIM >> bit) & 1 for bit in range(4)})
    levels["rc_start"] = 0
    return levels


def photodiode(source, ground="0"):
    """Bench photodiode: 1 nH bond wires to the pad, with its ESD, and to vpd."""
    source = source.replace("iphoto 0 pd_die", "iphoto pd_return pd_die", 1)
    return "\n".join([
        source,
        "cphotodiode pd_die pd_return 3p",
        "lbond pd_die pd 1n",
        "lbond_vpd pd_return vpd 1n",
        f"xesdn {ground} pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2",
        "xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2",
    ])


def dac_for(current_a):
    return max(0, min(255, round((current_a * 1e6 + 64) / 2)))
