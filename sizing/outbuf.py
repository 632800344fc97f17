#!/usr/bin/env python3
"""Sizes of the output buffer (spice/outbuf.spice) from the gm/ID tables and the kit's resistor model."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
CORNERS = ("tt", "ss", "ff")
VDD = {"tt": 1.80, "ss": 1.71, "ff": 1.89}

# bias pin and tail mirrors
IBIAS = 20e-6
UNIT = (2.0, 1.0)

# stages: tail current, pair width, load and shift resistance targets
# The second stage's 1.0 V is what the driver's gate needs at the lowest bias, where the
# swing falls to 0.74 V; at ss and 125 C its low side leaves the pair in triode, which only
# slows the settled half.
STAGES = [
    {"name": "stage 1", "current": 100e-6, "pair_w": 2.0, "swing": 0.40, "shift": 0.33, "res_w": 0.35},
    {"name": "stage 2", "current": 240e-6, "pair_w": 6.0, "swing": 1.00, "shift": 0.0, "res_w": 0.69},
]

# ring side
RING_CM_LOW = 0.45
RING_SWING_LOW = 0.25
INPUT_CAP_MAX = 10e-15

# coupling and self-bias: the driver's (wn, wp), its length and the replica
# The driver and replica are low-threshold devices at their 0.35 um minimum length,
# because with standard ones Vtn + |Vtp| comes close to vdd at ss and -40 C and the
# driver's delay then follows the supply. The tables hold no low-threshold PMOS, so its
# gate capacitance is the standard PMOS's interpolated to 0.35 um (same oxide).
DRIVER = (4.0, 16.0)
DRIVER_L = 0.35
REPLICA_WN = 0.42
# The replica's PMOS is 6 % short of the driver's ratio. A matched replica left the rising
# edge late and the duty near 43 % at ss, -40 C and the lowest bias; the skew puts vm a
# little under the driver's own switching point and centres the duty between that case
# and ff at 125 C.
REPLICA_SKEW = 0.94
COUPLING_LOSS = 0.12
HIGHPASS_MAX = 7.4e6
MIM_CAP_PER_UM2 = 2e-15
MILLER = 0.3

# driver header and its gate
# The clk node's effective load is the 190 fF fitted from trial decks of the 28/8 driver,
# kept as an upper bound for the 16/4 one. The header is allowed 10 ps of added RC and
# is split into fingers of at most 16.5 um. The decapacitor under it supplies the edge's
# charge and is six times that load.
CLK_LOAD = 190e-15
HEADER_DELAY = 10e-12
HEADER_L = 0.15
HEADER_FINGER = 16.5
DECAP_RATIO = 6
ENABLE_PULLDOWN = (4.0, 1.0)
ENABLE_PULLUP = (0.42, 4.0)
LOWEST_BIAS = 14.7e-6
# The replica's enable switch sits in series with its NMOS, so its drop raises vm. At
# 4 um it cost about 2.5 points of duty at ss, -40 C and the lowest bias; 16 um is used.
REPLICA_ENABLE = (16.0, 0.15)

# bias filter between the bias diode and the mirror gates: its corner sits more than a
# decade under the lowest supply-ripple frequency that the ripple bench applies (10 MHz),
# and its resistor, carrying no DC current, is a long res_high_po strip
BIAS_FILTER_CORNER = 0.8e6
BIAS_FILTER_L = 98

# res_high_po: head and body from the kit's model, nominal corner
HEAD_SHEET = 345.8312
BODY_SHEET = 325.0


def effective_width(w):
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def resistance_for(length, w):
    weff = effective_width(w)
    return HEAD_SHEET / (weff + 0.1558) + BODY_SHEET * (length + 0.247) / weff


def length_for(r, w):
    weff = effective_width(w)
    head = HEAD_SHEET / (weff + 0.1558)
    return round((r - head) * weff / BODY_SHEET - 0.247, 2)


def pair_point(corner, width, current):
    """gm/ID and gate-source voltage of one pair device carrying half the tail current."""
    density = current / 2 / width
    table = gmid.load(NFET, 0.15, corner)
    index = int(abs(table["id_w"] - density).argmin())
    return float(table["gm_id"][index]), float(table["vgs"][index]), float(table["cgg_w"][index])


def density_at(device, length, corner, vgs, vds=0.9):
    """Drain current per um at a gate-source voltage; the tables stop at 1.8 V."""
    table = gmid.load(device, length, corner, vds)
    return float(table["id_w"][int(abs(table["vgs"] - vgs).argmin())])


def main():
    print("tail mirrors (unit w = %.1f um, l = %.1f um)" % UNIT)
    for stage in STAGES:
        print("  %s: %.0f uA, %d units" % (stage["name"], stage["current"] * 1e6, round(stage["current"] / IBIAS)))

    ohm = resistance_for(BIAS_FILTER_L, 0.35)
    side = math.ceil(math.sqrt(1 / (2 * math.pi * BIAS_FILTER_CORNER * ohm) / MIM_CAP_PER_UM2))
    cap = side * side * MIM_CAP_PER_UM2
    print("bias filter: w = 0.35, l = %d (%.0f kohm), MIM %d x %d um (%.2f pF), corner %.2f MHz" % (
        BIAS_FILTER_L, ohm / 1e3, side, side, cap * 1e12, 1 / (2 * math.pi * ohm * cap) / 1e6))

    print("resistors")
    for stage in STAGES:
        load = stage["swing"] / stage["current"]
        line = "  %s: load %.0f ohm, w = %.2f, l = %.2f" % (
            stage["name"], load, stage["res_w"], length_for(load, stage["res_w"]))
        if stage["shift"]:
            shift = stage["shift"] / stage["current"]
            line += "; shift %.0f ohm, l = %.2f" % (shift, length_for(shift, stage["res_w"]))
        print(line)

    # headroom: a pair's tail must stay above its own drain's low level
    print("headroom and gain")
    for corner in CORNERS:
        vdd = VDD[corner]
        high = vdd - RING_CM_LOW + RING_SWING_LOW / 2
        for stage in STAGES:
            gm_id, vgs, cgg = pair_point(corner, stage["pair_w"], stage["current"])
            tail = high - vgs
            low = vdd - stage["shift"] - stage["swing"]
            gain = gm_id * stage["current"] / 2 * stage["swing"] / stage["current"]
            print("  %s %s: gm/ID %.1f, vgs %.2f V, tail %.2f V, drain low %.2f V, gain %.1f" % (
                corner, stage["name"], gm_id, vgs, tail, low, gain))
            high = vdd - stage["shift"]

    # input capacitance of the first pair, Miller included
    gm_id, vgs, cgg = pair_point("tt", STAGES[0]["pair_w"], STAGES[0]["current"])
    gain = gm_id * STAGES[0]["current"] / 2 * STAGES[0]["swing"] / STAGES[0]["current"]
    input_cap = STAGES[0]["pair_w"] * cgg * (1 + 0.3 * gain)
    print("input capacitance about %.1f fF a side (limit %.0f fF)" % (input_cap * 1e15, INPUT_CAP_MAX * 1e15))

    # coupling capacitor, bias resistor and replica
    wn, wp = DRIVER
    pmos_short = gmid.lookup(PFET, 0.3, "tt", 10)["cgg_w"]
    pmos_long = gmid.lookup(PFET, 0.5, "tt", 10)["cgg_w"]
    pmos_cgg = pmos_short + (pmos_long - pmos_short) * (DRIVER_L - 0.3) / 0.2
    gate = wn * gmid.lookup(NFET_LVT, DRIVER_L, "tt", 10)["cgg_w"] + wp * pmos_cgg
    coupling = gate * (1 - COUPLING_LOSS) / COUPLING_LOSS
    side = math.ceil(math.sqrt(coupling / MIM_CAP_PER_UM2))
    bias = 1 / (2 * math.pi * HIGHPASS_MAX * (side * side * MIM_CAP_PER_UM2 + gate))
    print("driver gate %.1f fF, coupling MIM %d x %d um (%.0f fF)" % (
        gate * 1e15, side, side, side * side * MIM_CAP_PER_UM2 * 1e15))
    print("self-bias resistor at least %.0f kohm, w = 0.35, l = %.0f" % (bias / 1e3, length_for(bias, 0.35)))
    print("replica inverter: wn = %.2f, wp = %.2f (driver ratio %.2f, replica %.2f); enable w = %.0f, l = %.2f" % (
        REPLICA_WN, round(REPLICA_WN * wp / wn * REPLICA_SKEW, 2), wp / wn, wp / wn * REPLICA_SKEW, *REPLICA_ENABLE))
    # the driver's drain swings against its gate, so the other output is balanced
    # against the coupling cap in series with the gate and its Miller part
    balance = 1 / (1 / (side * side * MIM_CAP_PER_UM2) + 1 / (gate * (1 + MILLER)))
    edge = math.ceil(math.sqrt(balance / MIM_CAP_PER_UM2))
    print("balancing MIM on the other output %d x %d um (%.0f fF wanted)" % (edge, edge, balance * 1e15))

    # header: its average resistance over the first 0.3 V of drop, slow corner, gate at vss
    ohm_um = 0.3 / density_at(PFET, HEADER_L, "ss", VDD["ss"], vds=0.3)
    fingers = math.ceil(math.log(2) * CLK_LOAD * ohm_um / HEADER_DELAY / HEADER_FINGER)
    width = fingers * HEADER_FINGER
    decap = math.ceil(math.sqrt(DECAP_RATIO * CLK_LOAD / MIM_CAP_PER_UM2))
    print("driver header %d fingers of %.1f um, l = %.2f (%.0f ohm at ss, %.1f ps on the rising edge)" % (
        fingers, HEADER_FINGER, HEADER_L, ohm_um / width, math.log(2) * CLK_LOAD * ohm_um / width * 1e12))
    print("header decapacitor MIM %d x %d um (%.0f fF)" % (decap, decap, decap * decap * MIM_CAP_PER_UM2 * 1e15))

    # header gate: the pull-down mirrors ibias and must beat the always-on pull-up
    wn, ln = ENABLE_PULLDOWN
    sink = LOWEST_BIAS * (wn / ln) / (UNIT[0] / UNIT[1])
    wp, lp = ENABLE_PULLUP
    pull = max(wp * density_at(PFET, 2.0, corner, VDD[corner]) * 2.0 / lp for corner in CORNERS)
    print("header gate: pull-down w = %.1f, l = %.1f sinks %.0f uA; pull-up w = %.2f, l = %.1f gives %.1f uA (ratio %.0f)" % (
        wn, ln, sink * 1e6, wp, lp, pull * 1e6, sink / pull))


if __name__ == "__main__":
    main()
