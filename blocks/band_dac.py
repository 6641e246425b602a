#!/usr/bin/env python3
"""Write band_dac.sp: the band DAC, its coarse masters and the coarse filters."""

import pathlib
import sys

UNIT_W = 0.5                # DAC and reference unit, nfet_01v8
UNIT_L = 4
REF_UNITS = 34              # IBIAS / REF_UNITS is the unit current
BASE_UNITS = 31             # always-on units under code 0, 3.03 times range to code 63
MASTER_UNITS = 8            # PMOS master units, each a ring coarse unit
COPY_UNITS = 4              # copy and NMOS diode units, half the master current
REF_HOLD = (4, 0.15)        # hold switch on the DAC gate line, w and l
HOLD_PULLUP = (0.42, 4)     # hold driver pull-up, w and l
HOLD_DELAY_CAP = (14, 1.5)  # MOS capacitor on the hold driver output, w and l
REF_CAP = 0                 # side of a MIM square on the DAC gate line, um, 0 for none
FOLLOWER_IN = (20, 1)       # follower input pair, nfet_01v8_lvt w and l
FOLLOWER_LOAD = (16, 2)     # reference and ncoarse follower mirror, pfet_01v8_lvt w and l
P_FOLLOWER_LOAD = (48, 1)   # pcoarse follower mirror, pfet_01v8_lvt w and l
FOLLOWER_TAIL = (10, 2)     # follower tail, nfet_01v8 w and l
P_FOLLOWER_TAIL = (5, 2)    # pcoarse follower tail, nfet_01v8 w and l
READY_DELAY_CAP = (1, 1.5)  # MOS capacitor on the pin-ready driver output, w and l
LATE_DELAY_CAP = (20, 1.5)  # MOS capacitor on the late driver output, w and l
HEADER_W = 8                # master and copy headers, pfet_01v8_hvt
FOOT = (8, 0.5)             # NMOS diode footer scaled from two copy units, w and l
REF_FOOT_W = 6              # reference footer, nfet_01v8
DAC_FOOT_W = 16             # DAC footer, nfet_01v8
FEED_SWITCH = (2, 0.5)      # DAC feed switch, w and l
BYPASS_N = (4, 0.15)
BYPASS_P = (4, 0.35)
FILTER_R_L = 1000           # res_high_po w=0.35, about 1 kOhm per um
FILTER_R_PARTS = 4
FILTER_CAP = 31.6           # side of the MIM square on each line, um
GROUP_SWITCH_W = {0: 0.42, 1: 0.42, 2: 0.42, 3: 0.84, 4: 1.68, 5: 3.36}


def mos(name, drain, gate, source, body, model, w, l, note=""):
    diffusion = 0.29
    area = round(w * diffusion, 4)
    perimeter = round(2 * (w + diffusion), 4)
    line = (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={w} l={l} ad={area} as={area} pd={perimeter} ps={perimeter}")
    return line + (f"   $ {note}" if note else "")


def unit(name, drain, gate, source="vss", note=""):
    return mos(name, drain, gate, source, "vss", "nfet_01v8", UNIT_W, UNIT_L, note)


def mim(name, top, bottom, side):
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"


def switch(name, a, b, gate, width, note=""):
    """Transmission gate that is closed while gate is high."""
    return [mos(f"{name}_n", a, gate, b, "vss", "nfet_01v8_lvt", width, 0.15, note),
            mos(f"{name}_p", a, f"{gate}_b", b, "vdd", "pfet_01v8_lvt", width, 0.35)]


def inverter(name, output, gate):
    return [mos(f"{name}_n", output, gate, "vss", "vss", "nfet_01v8", 0.42, 0.15),
            mos(f"{name}_p", output, gate, "vdd", "vdd", "pfet_01v8", 1, 0.15)]


def follower(name, source, line, load, tail, connect):
    """Unity-gain follower from source to line, connected while connect is high.

    The output switch opens first, on the fall of connect. The input and feedback switches open
    later with extended, and the amplifier turns off after them, so that its turn-off kicks land on
    floating gates and on its own output, not on the line.
    """
    first = name == "ref"
    return [
        mos(f"XMf{name}_tail", f"f{name}_tail", "amp_on", "vss", "vss", "nfet_01v8", *tail,
            "long, a current limit of 0.2 to 0.4 mA over the corners" if first else
            "half the current, so pcoarse at ff_hot keeps the copy saturated" if name == "p" else ""),
        mos(f"XMf{name}_in", f"f{name}_mirror", f"f{name}_sense", f"f{name}_tail", "vss", "nfet_01v8_lvt",
            *FOLLOWER_IN, "low threshold for 0.7 V inputs at ss_cold" if first else ""),
        mos(f"XMf{name}_out", f"f{name}_drive", f"f{name}_feedback", f"f{name}_tail", "vss", "nfet_01v8_lvt",
            *FOLLOWER_IN),
        mos(f"XMf{name}_off", f"f{name}_mirror", "amp_on", "vdd", "vdd", "pfet_01v8", 1, 0.15,
            "holds the mirror off in place of a header, which would cost pcoarse its headroom" if first else ""),
        mos(f"XMf{name}_diode", f"f{name}_mirror", f"f{name}_mirror", "vdd", "vdd", "pfet_01v8_lvt",
            *load, "long, so the offset stays small with the mirror 0.5 V from the line" if first else
            "wide for a small overdrive at the top of pcoarse" if name == "p" else ""),
        mos(f"XMf{name}_copy", f"f{name}_drive", f"f{name}_mirror", "vdd", "vdd", "pfet_01v8_lvt", *load),
    ] + (switch(f"XMf{name}_sense", source, f"f{name}_sense", "extended", 1,
                "1 fF of channel charge at most" if first else "")
         + switch(f"XMf{name}_feedback", line, f"f{name}_feedback", "extended", 1)
         + switch(f"XMf{name}_pass", f"f{name}_drive", line, connect, 4,
                  "low threshold to pass 0.7 V lines at ss, about 1 mV of kick when it opens"
                  if first else ""))


def netlist():
    unit_ua = 20 / REF_UNITS
    lines = [
        "* Generated by blocks/band_dac.py; edit the script, not this file.",
        ".subckt band_dac vdd vss ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 pcoarse ncoarse",
        "",
        "* REFERENCE",
        "* The footer, not a pin switch, opens in sleep. IBIAS then lifts the diode to vdd, and on wake",
        "* the diode itself sinks that charge with full gate drive, away from the held gate line.",
    ]
    for index in range(REF_UNITS):
        note = f"{REF_UNITS} units on IBIAS, {unit_ua:.2f} uA a unit" if index == 0 else ""
        lines.append(unit(f"XMref{index:02d}", "ibias", "ibias", "ref_foot", note))
    lines += [
        mos("XMref_foot", "ref_foot", "sleep_b", "vss", "vss", "nfet_01v8", REF_FOOT_W, 0.15,
            "2.5 mV at 20 uA, as the DAC footer at code 32"),
        mos("XMhold_ref", "ibias", "hold_on", "ref_gate", "vss", "nfet_01v8_lvt", *REF_HOLD,
            "low threshold for ss_cold, open in sleep and in the wake window"),
        "",
        "* HOLD SWITCH DRIVER",
        "* The hold switch opens at once on sleep. hold_gate then rises slowly after the release and ends",
        "* the wake window below, 40 ns after the release at ff_hot and 65 ns at ss_hot, once the pin has",
        "* sunk its charge from vdd and settled. Closed at once, the switch let that charge onto the line.",
        mos("XMhold_up", "hold_gate", "sleep", "vdd", "vdd", "pfet_01v8_hvt", *HOLD_PULLUP,
            "weak, sets the delay with the MOS capacitor"),
        mos("XMhold_down", "hold_gate", "sleep", "vss", "vss", "nfet_01v8", 0.42, 0.15,
            "resets the delay at once"),
        mos("XMhold_delay", "vss", "hold_gate", "vss", "vss", "nfet_01v8", *HOLD_DELAY_CAP,
            "about 0.2 pF"),
    ]
    if REF_CAP:
        lines.append(mim("XCref", "ref_gate", "vss", REF_CAP)
                     + "   $ 1 pF beside 1.6 pF of unit gates, smaller wakes worse and settles faster")

    lines += ["", "* BASE GROUP"]
    for index in range(BASE_UNITS):
        note = f"{BASE_UNITS} units: the search lands on code 6 at ff_hot and 54 at ss_cold" if index == 0 else ""
        lines.append(unit(f"XMbase{index:02d}", "dac_out", "ref_gate", "dac_foot", note))

    for bit in range(6):
        lines += ["", f"* GROUP {bit}"]
        for index in range(2 ** bit):
            lines.append(unit(f"XMu{bit}_{index:02d}", f"bit{bit}", "ref_gate", "dac_foot"))
        note = "in series with current sinks, so size only keeps the units saturated" if bit == 0 else ""
        lines.append(mos(f"XMsw{bit}", f"bit{bit}", f"d{bit}", "dac_out", "vss", "nfet_01v8",
                         GROUP_SWITCH_W[bit], 0.15, note))

    lines += [
        "",
        "* DAC FOOTER",
        "* It gives the units the same source drop as the reference units behind their footer.",
        mos("XMdac_foot", "dac_foot", "sleep_b", "vss", "vss", "nfet_01v8", DAC_FOOT_W, 0.15,
            "2.5 mV at code 32"),
    ]

    master_w, master_l = 2, 0.5
    lines += [
        "",
        "* COARSE MASTERS",
        "* In sleep the headers, the feed switch and the footer cut every path into the two filter",
        "* nodes, which then hold their own voltages with the bypass closed.",
        mos("XMfeed", "master", "sleep_b", "dac_out", "vss", "nfet_01v8", *FEED_SWITCH,
            "long for low leakage from the held master, saturated when awake"),
        mos("XMhead_m", "master_src", "sleep", "vdd", "vdd", "pfet_01v8_hvt", HEADER_W, 0.15,
            "30 mV at code 32 and ss_cold, copy header scaled to match"),
        mos("XMhead_c", "copy_src", "sleep", "vdd", "vdd", "pfet_01v8_hvt",
            HEADER_W * COPY_UNITS / MASTER_UNITS, 0.15),
    ]
    for index in range(MASTER_UNITS):
        note = "ring coarse unit, eight of them match one ring stage" if index == 0 else ""
        lines.append(mos(f"XMmaster{index}", "master", "master", "master_src", "vdd",
                         "pfet_01v8_lvt", master_w, master_l, note))
    for index in range(COPY_UNITS):
        note = "half the master, keeps the DAC and masters near 0.10 mA" if index == 0 else ""
        lines.append(mos(f"XMcopy{index}", "ndiode", "master", "copy_src", "vdd",
                         "pfet_01v8_lvt", master_w, master_l, note))
    for index in range(COPY_UNITS):
        note = "ring coarse unit at the master current density" if index == 0 else ""
        lines.append(mos(f"XMndiode{index}", "ndiode", "ndiode", "ndiode_foot", "vss",
                         "nfet_01v8", master_w, master_l, note))
    lines.append(mos("XMndiode_foot", "ndiode_foot", "sleep_b", "vss", "vss", "nfet_01v8",
                     FOOT[0] * COPY_UNITS / MASTER_UNITS, FOOT[1],
                     "14 mV at 27 uA, long for low leakage from the held ncoarse"))

    for side, node, body_cap in (("p", "master", "vdd"), ("n", "ndiode", "vss")):
        line = "pcoarse" if side == "p" else "ncoarse"
        lines += [
            "",
            f"* {line.upper()} FILTER",
        ]
        for index in range(FILTER_R_PARTS):
            start = node if index == 0 else f"{side}filter{index}"
            end = line if index == FILTER_R_PARTS - 1 else f"{side}filter{index + 1}"
            text = f"XR{side}{index} {start} {end} vss sky130_fd_pr__res_high_po w=0.35 l={FILTER_R_L}"
            if index == 0 and side == "p":
                text += f"   $ {FILTER_R_PARTS} MOhm in all, 20 kHz with 2 pF"
            lines.append(text)
        lines += [
            mos(f"XMbypass_{side}n", node, "bypass_local", line, "vss", "nfet_01v8_lvt", *BYPASS_N,
                "about 1 kOhm with the PMOS from 0.75 to 1.2 V" if side == "p" else ""),
            mos(f"XMbypass_{side}p", node, "bypass_local_b", line, "vdd", "pfet_01v8_lvt", *BYPASS_P),
        ]
        if side == "p":
            lines += ["* Half-size dummies on the capacitor side take back the channel charge that the bypass",
                      "* switches release when they open."]
        lines += [
            mos(f"XMdummy_{side}n", line, "bypass_local_b", line, "vss", "nfet_01v8_lvt", BYPASS_N[0] / 2, BYPASS_N[1]),
            mos(f"XMdummy_{side}p", line, "bypass_local", line, "vdd", "pfet_01v8_lvt", BYPASS_P[0] / 2, BYPASS_P[1]),
        ]
        if side == "p":
            lines += ["* The taps are bypassed too. The resistor's own capacitance to substrate would otherwise",
                      "* settle through 4 MOhm and leave a 60 ns tail after every step."]
        for index in range(1, FILTER_R_PARTS):
            tap = f"{side}filter{index}"
            lines += [
                mos(f"XMtap_{side}{index}n", node, "bypass_local", tap, "vss", "nfet_01v8_lvt", 0.42, 0.15),
                mos(f"XMtap_{side}{index}p", node, "bypass_local_b", tap, "vdd", "pfet_01v8_lvt", 0.42, 0.35),
            ]
        lines.append(mim(f"XC{side}", line, body_cap, FILTER_CAP)
                     + ("   $ 2 pF, half the first cut, with four times the resistance for the same noise"
                        if side == "p" else ""))

    lines += [
        "",
        "* WAKE PRECHARGE",
        "* After a long sleep every held line has leaked away from its value. In sleep the DAC gate line,",
        "* pcoarse and ncoarse are therefore parked at vdd, so every wake starts from the same state and",
        "* each follower below only has to pull its line down, which its tail does at full current.",
        "* From the release until wake falls, one follower copies the reference pin onto the DAC gate line",
        "* and two copy the master and NMOS diode nodes onto pcoarse and ncoarse, with the bypass opened",
        "* so that those nodes carry only their own small capacitance. The pcoarse and ncoarse followers",
        "* connect at pin_ready, once the gate line is close, so that they skip the first swing of the DAC",
        "* current. When wake falls the hold switch and the bypass close and the followers let go.",
        mos("XMpark_ref", "ref_gate", "sleep_b", "vdd", "vdd", "pfet_01v8_hvt", 0.42, 1,
            "long and high threshold, a few pA on the lines when awake"),
        mos("XMpark_p", "pcoarse", "sleep_b", "vdd", "vdd", "pfet_01v8_hvt", 0.42, 1),
        mos("XMpark_n", "ncoarse", "sleep_b", "vdd", "vdd", "pfet_01v8_hvt", 0.42, 1),
        "",
        "* pin_ready, a short delay after the release",
        mos("XMready_up", "ready_ramp", "sleep", "vdd", "vdd", "pfet_01v8_hvt", *HOLD_PULLUP,
            "same driver as the hold switch, smaller capacitor"),
        mos("XMready_down", "ready_ramp", "sleep", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMready_delay", "vss", "ready_ramp", "vss", "vss", "nfet_01v8", *READY_DELAY_CAP),
    ]
    lines += inverter("XMready_inv1", "ready_b", "ready_ramp")
    lines += inverter("XMready_inv2", "pin_ready", "ready_b")
    lines += [
        "",
        "* wake, high from the release until hold_gate rises",
        mos("XMwake_np1", "wake", "sleep", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMwake_np2", "wake", "hold_gate", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMwake_pp1", "wake_mid", "sleep", "vdd", "vdd", "pfet_01v8", 1, 0.15),
        mos("XMwake_pp2", "wake", "hold_gate", "wake_mid", "vdd", "pfet_01v8", 1, 0.15),
        mos("XMwake_inv_n", "wake_b", "wake", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMwake_inv_p", "wake_b", "wake", "vdd", "vdd", "pfet_01v8", 1, 0.15),
        "",
        "* hold_on, awake and out of the window",
        mos("XMhold_on_n1", "hold_on", "sleep", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMhold_on_n2", "hold_on", "wake", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMhold_on_p1", "hold_mid", "sleep", "vdd", "vdd", "pfet_01v8", 1, 0.15),
        mos("XMhold_on_p2", "hold_on", "wake", "hold_mid", "vdd", "pfet_01v8", 1, 0.15),
        "",
        "* extended, high until late rises, then amp_on four inverters later",
        mos("XMlate_up", "late", "sleep", "vdd", "vdd", "pfet_01v8_hvt", *HOLD_PULLUP,
            "larger capacitor, so the followers' inputs open after their outputs"),
        mos("XMlate_down", "late", "sleep", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMlate_delay", "vss", "late", "vss", "vss", "nfet_01v8", *LATE_DELAY_CAP),
        mos("XMext_np1", "ext_raw", "sleep", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMext_np2", "ext_raw", "late", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMext_pp1", "ext_mid", "sleep", "vdd", "vdd", "pfet_01v8", 1, 0.15),
        mos("XMext_pp2", "ext_raw", "late", "ext_mid", "vdd", "pfet_01v8", 1, 0.15),
    ]
    lines += inverter("XMext_inv1", "extended_b", "ext_raw")
    lines += inverter("XMext_inv2", "extended", "extended_b")
    lines += inverter("XMext_inv3", "amp_delay1", "extended")
    lines += inverter("XMext_inv4", "amp_delay2", "amp_delay1")
    lines += inverter("XMext_inv5", "amp_off", "amp_delay2")
    lines += inverter("XMext_inv6", "amp_on", "amp_off")
    lines += [
        "",
        "* bypass_local, bypass except in the window",
        mos("XMlocal_n1", "bypass_local", "bypass_b", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMlocal_n2", "bypass_local", "wake", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMlocal_p1", "local_mid", "bypass_b", "vdd", "vdd", "pfet_01v8", 2, 0.15,
            "drives 12 bypass and tap gates"),
        mos("XMlocal_p2", "bypass_local", "wake", "local_mid", "vdd", "pfet_01v8", 2, 0.15),
        mos("XMlocal_inv_n", "bypass_local_b", "bypass_local", "vss", "vss", "nfet_01v8", 1, 0.15),
        mos("XMlocal_inv_p", "bypass_local_b", "bypass_local", "vdd", "vdd", "pfet_01v8", 2, 0.15),
        "",
        "* line_connect, wake and pin_ready",
        mos("XMconnect_n1", "connect_b", "wake", "connect_mid", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMconnect_n2", "connect_mid", "pin_ready", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("XMconnect_p1", "connect_b", "wake", "vdd", "vdd", "pfet_01v8", 1, 0.15),
        mos("XMconnect_p2", "connect_b", "pin_ready", "vdd", "vdd", "pfet_01v8", 1, 0.15),
    ]
    lines += inverter("XMconnect_inv", "line_connect", "connect_b")
    lines += inverter("XMconnect_inv_b", "line_connect_b", "line_connect")
    lines += ["", "* FOLLOWERS"]
    lines += follower("ref", "ibias", "ref_gate", FOLLOWER_LOAD, FOLLOWER_TAIL, "wake")
    lines += follower("p", "master", "pcoarse", P_FOLLOWER_LOAD, P_FOLLOWER_TAIL, "line_connect")
    lines += follower("n", "ndiode", "ncoarse", FOLLOWER_LOAD, FOLLOWER_TAIL, "line_connect")

    lines += [
        "",
        "* WIRE LOADS",
        "Cw_ibias ibias vss 5f   $ runs across the reference units",
        "Cw_ref_foot ref_foot vss 2f",
        "Cw_ref_gate ref_gate vss 10f   $ spans the whole unit array",
        "Cw_hold_gate hold_gate vss 1f",
        "Cw_dac_out dac_out vss 5f",
        "Cw_dac_foot dac_foot vss 5f",
    ]
    for bit in range(6):
        lines.append(f"Cw_bit{bit} bit{bit} vss {1 + bit // 2}f")
    lines += [
        "Cw_master master vss 3f",
        "Cw_master_src master_src vss 1f",
        "Cw_copy_src copy_src vss 1f",
        "Cw_ndiode ndiode vss 2f",
        "Cw_ndiode_foot ndiode_foot vss 1f",
    ]
    for side in "pn":
        for index in range(1, FILTER_R_PARTS):
            lines.append(f"Cw_{side}filter{index} {side}filter{index} vss 1f")
    lines += [
        "Cw_pcoarse pcoarse vss 3f",
        "Cw_ncoarse ncoarse vss 3f",
        "Cw_wake wake vss 5f",
        "Cw_hold_on hold_on vss 1f",
        "Cw_wake_b wake_b vss 3f",
        "Cw_pin_ready pin_ready vss 3f",
        "Cw_line_connect line_connect vss 2f",
        "Cw_line_connect_b line_connect_b vss 2f",
        "Cw_ready_ramp ready_ramp vss 1f",
        "Cw_ready_b ready_b vss 1f",
        "Cw_late late vss 1f",
        "Cw_extended extended vss 5f",
        "Cw_ext_raw ext_raw vss 1f",
        "Cw_amp_on amp_on vss 5f",
        "Cw_amp_off amp_off vss 5f",
        "Cw_extended_b extended_b vss 5f",
        "Cw_bypass_local bypass_local vss 10f",
        "Cw_bypass_local_b bypass_local_b vss 10f",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).with_name("band_dac.sp")
    target.write_text(netlist())
