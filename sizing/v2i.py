#!/usr/bin/env python3
"""Converter sizes: current split law, degeneration and reference resistors, mirror devices."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# window and the ring's current split (main share of the tail current)
VLOW, VHIGH = 0.6, 1.25
VMID = 0.5 * (VLOW + VHIGH)

# The steering is centred below mid-window, so it compresses toward the top of the
# window, where the ring's own gain rises as the cross pair turns off.
VCENTRE = 0.75
SPLIT_LOW, SPLIT_HIGH = 0.62, 0.82

# currents
IBIAS = 20e-6
UNIT = 5e-6                  # one sink unit
TOTAL = 180e-6               # vtm plus vtx diode current, referred to the steering pair
RING_TOTAL = 4.46e-3         # three stages, 8.0 mW from 1.8 V
PAIR = 70e-6                 # both sides of the degenerated pair
LINEAR_SHARE = 0.58          # fraction of one side's current steered at the window's ends
CROSS_FLOOR = 25e-6          # fixed cross current
REFERENCE = 10e-6            # XMpr into the steering centre

# The diode branch (XMpt, XMpo, XMdm, XMdx, XMcx) runs at four times the pair-side
# current, at the same length and density. Every tail copies the branch's own 1/f
# noise, and the wider branch brings it down by four in power at the same tail current.
BRANCH_SCALE = 4
PMOS_UNIT = 10e-6            # XMpb, XMpr and XMpt fingers, w = 10 l = 2
CROSS_UNITS = 6              # XMpx fingers, w = 5 l = 0.5

# cascode under px
CASCODE_GM_ID = 18
# XMib drain above its source at tt. The table's vgs has no body effect, so the drain
# reads about 25 mV lower in simulation, and 90 mV or more is left at ss and -40 C.
PAIR_HEADROOM = 0.21
LIFT_MIM_SIDE = 30.0

# bias line filters
FILTER_POLE = 25e3
MIM_DENSITY = 2e-15          # F/um^2, cap_mim_m3_1
SINK_MIM_SIDE = 110.0
PMOS_MIM_SIDE = 60.0
SINK_GATE_WIDTH = 19 * 16.0  # XMsa, XMsb, XMsx at L = 1
PMOS_GATE_WIDTH = (BRANCH_SCALE * TOTAL / PMOS_UNIT + 1) * 10.0  # XMpt, XMpr at L = 2
KT = 1.380649e-23 * 300

# res_high_po, w = 0.35 um
SHEET = 325.0
HEAD = 345.8
WIDTH = 0.35


def res_length(ohms, width=WIDTH):
    head = HEAD / (width + 0.1558)
    return (ohms - head) * width / SHEET - 0.247


def main():
    half = PAIR / 2
    steer = LINEAR_SHARE * half
    span = (SPLIT_HIGH - SPLIT_LOW) * TOTAL
    print(f"steered current at the window ends: +-{steer * 1e6:.1f} uA, split span wants +-{span / 2 * 1e6:.1f} uA")

    # Pair devices: the shortest lvt, deep in weak inversion, so the vctrl side's vgs
    # is least at 0.6 V and its sink keeps some 80 mV at ss and -40 C.
    gm_id = 22.7
    w_pair = gmid.width_for("nfet_01v8_lvt", 0.35, "tt", gm_id, half)
    gm = gm_id * half
    print(f"pair lvt L=0.35: W {w_pair:.1f} um at {half * 1e6:.0f} uA, 1/gm {1 / gm / 1e3:.1f} kOhm")
    vth_ff = gmid.lookup("nfet_01v8_lvt", 0.35, "ff", gm_id)["vth"]
    print(f"lvt threshold at ff_n40C: {vth_ff:.3f} V")

    # degeneration: the full window swing steers +-steer
    r_eff = (VHIGH - VLOW) / 2 / steer
    r_s = r_eff - 2 / gm
    print(f"Rs {r_s / 1e3:.1f} kOhm, l = {res_length(r_s):.1f} um")

    # Reference: 10 uA through res_high_po above an lvt diode of the pair's size. The
    # diode's vgs falls with temperature while I*R rises at ss_125C, so the level
    # moves less than I*R alone. At 10 uA the 48 um diode sits deeper in weak inversion
    # than the table reaches; its operating point reads 35 mV under the table's vgs at
    # gm/ID 21, hence the offset.
    vgs = gmid.lookup("nfet_01v8_lvt", 0.35, "tt", gm_id)["vgs"] - 0.035
    r_ref = (VCENTRE - vgs) / (2 * UNIT)
    print(f"reference diode vgs {vgs:.3f} V at tt")
    print(f"Rref {r_ref / 1e3:.1f} kOhm, l = {res_length(r_ref):.1f} um")

    # The split law alone asks for about 20 uA of fixed cross current. We hold 30 uA,
    # because the ring's frequency rises ever faster as its cross current falls, and
    # the floor keeps Kvco within 1.25 times in the slow bands.
    cross_mid = (1 - 0.5 * (SPLIT_LOW + SPLIT_HIGH)) * TOTAL
    print(f"fixed cross current from the split law {(cross_mid - half) * 1e6:.1f} uA; "
          f"held at {CROSS_FLOOR * 1e6:.0f} uA, {CROSS_FLOOR / UNIT:.0f} units")

    # Cascode under the cross PMOS diode. Its drain is the only device capacitance on px
    # beside the PMOS gates, so it is kept small, and its gate sits a resistor's drop
    # above vr so that XMib keeps its drain some PAIR_HEADROOM above its source.
    cross_high = half + steer + CROSS_FLOOR
    w_cascode = gmid.width_for("nfet_01v8_lvt", 0.35, "tt", CASCODE_GM_ID, cross_mid)
    vgs_cascode = gmid.lookup("nfet_01v8_lvt", 0.35, "tt", CASCODE_GM_ID)["vgs"]
    vgs_pair = gmid.lookup("nfet_01v8_lvt", 0.35, "tt", gm_id)["vgs"]
    r_lift = (PAIR_HEADROOM - vgs_pair + vgs_cascode) / REFERENCE
    print(f"cascode lvt L=0.35: W {w_cascode:.1f} um at {cross_mid * 1e6:.0f} uA "
          f"({cross_high * 1e6:.0f} uA at the window bottom), vgs {vgs_cascode:.3f} V")
    print(f"cascode gate lift {r_lift / 1e3:.1f} kOhm, l = {res_length(r_lift):.1f} um")

    # vn's MIM shorts the ripple that XMpr's drain and the cascode's overlap put on it,
    # to well under the resistance behind vn at 100 MHz
    c_lift = MIM_DENSITY * LIFT_MIM_SIDE ** 2
    behind = r_lift + (VCENTRE - vgs) / (2 * UNIT)
    print(f"cascode gate MIM {c_lift * 1e12:.1f} pF, {1 / (2 * math.pi * 100e6 * c_lift):.0f} Ohm at 100 MHz "
          f"against {behind / 1e3:.0f} kOhm behind vn")

    # Sinks near gm/ID 21 saturate at about 4 kT/q, which the low source at the
    # window bottom still leaves them at ss and -40 C.
    w_sink = gmid.width_for("nfet_01v8", 1.0, "tt", 20.6, UNIT)
    print(f"sink unit L=1: W {w_sink:.1f} um for {UNIT * 1e6:.0f} uA")

    # diodes: same length as the 80 um tails, scaled by the current ratio
    branch = BRANCH_SCALE * TOTAL
    ratio = RING_TOTAL / 3 / branch
    print(f"tail to diode ratio {ratio:.2f}, diode W {80 / ratio:.2f} um at L = 1, "
          f"{BRANCH_SCALE} fingers of {80 / ratio / BRANCH_SCALE:.2f} um")
    print(f"XMpt {branch / PMOS_UNIT:.0f} fingers for {branch * 1e6:.0f} uA")

    # PMOS diode of the cross current, wide for headroom above the pair; XMpo copies it
    # BRANCH_SCALE times into the vtx diode
    w_px = gmid.width_for("pfet_01v8", 0.5, "tt", 12, cross_mid)
    print(f"cross PMOS L=0.5: W {w_px:.1f} um at {cross_mid * 1e6:.0f} uA, "
          f"XMpo {BRANCH_SCALE * CROSS_UNITS} fingers")
    extra = (BRANCH_SCALE - 1) * (TOTAL + cross_mid)
    print(f"branch scale {BRANCH_SCALE}: {extra * 1e6:.0f} uA more from vdd at mid-window, "
          f"{extra * 1.8 * 1e3:.2f} mW at 1.8 V")

    # Bias line filters. The pole sits far below the 1.4 to 2.6 MHz loop bandwidth and
    # must be the same on both lines: the bias's noise reaches vtm through pb and vtx
    # through the sinks, and the two moves only cancel in the ring while they match.
    # The sink line's resistor noise reaches vtx with no such cancellation, so that
    # line gets the larger MIM and the smaller resistor.
    for name, side, gates in (
            ("sink", SINK_MIM_SIDE, SINK_GATE_WIDTH * gmid.lookup("nfet_01v8", 1.0, "tt", 24)["cgg_w"]),
            ("PMOS", PMOS_MIM_SIDE, PMOS_GATE_WIDTH * gmid.lookup("pfet_01v8", 2.0, "tt", 10)["cgg_w"])):
        total = MIM_DENSITY * side ** 2 + gates
        r_filter = 1 / (2 * math.pi * FILTER_POLE * total)
        noise = math.sqrt(4 * KT * r_filter / (1 + (1e5 / FILTER_POLE) ** 2))
        print(f"{name} line: {total * 1e12:.1f} pF with the gates, R {r_filter / 1e3:.0f} kOhm, "
              f"l = {res_length(r_filter):.0f} um, tau {r_filter * total * 1e6:.1f} us, "
              f"resistor noise at 100 kHz {noise * 1e9:.0f} nV/rtHz")


if __name__ == "__main__":
    main()
