#!/usr/bin/env python3
"""Ring sizes: loads, pairs and tails from gm/ID, bank from the ring bench's delay table.

Run with no argument for the device sizes; give a ring bench run folder (the one that
holds ring_tuning.csv) to fit the delay table 1/f = k (C0 + code Cu) and check the bank.
"""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

VDD = 1.8
RING_POWER = 8.0e-3           # 1.55 times the first ring, for band 0 at 1.25 GHz at ss_125C
STAGES = 3
SWING = 0.44                  # single-ended, peak to peak, at mid-window
SWITCHED_SHARE = 0.8          # share of the tail current that reaches one load at the peaks

# res_high_po, w = 5.73 um
SHEET = 325.0
HEAD = 345.8
R_WIDTH = 5.73

# MIM, 2 fF/um2 on the drawn size plus 0.15 um
MIM_DENSITY = 2e-15
MIM_GROW = 0.15

FIXED_SIDE = 7.5              # fixed MIM across the outputs, square side in um
UNIT_SIDE = 5.6               # bank unit, square side in um

# Bank switch width a unit: their loss in the middle bands sets the least swing at
# ff_n40C, and their junctions add to band 0's non-MIM capacitance.
SWITCH_PER_UNIT = 1.5

# midpoint bias, res_xhigh_po (2 kOhm a square), w = 0.35 um
MIDPOINT_OHMS = 90e3
XHIGH_SHEET = 2000.0
XHIGH_WIDTH = 0.35 - 0.056
POLY_CAP = 0.106e-15           # poly to substrate, F/um2

# bank limits
STEP_LIMIT = 0.22
SPAN_TARGET = 4.5
MIM_SHARE = 2 / 3


def mim(w, l):
    return MIM_DENSITY * (w + MIM_GROW) * (l + MIM_GROW)


def res_length(ohms, width=R_WIDTH):
    return (ohms - HEAD / (width + 0.1558)) * width / SHEET - 0.247


def devices():
    stage = RING_POWER / VDD / STAGES
    load = SWING / (SWITCHED_SHARE * stage)
    print(f"stage current {stage * 1e6:.0f} uA, load {load:.0f} ohm, l = {res_length(load):.2f} um")

    # The main pair carries the gain at the top of the window, where the cross pair is
    # nearly off; at gm/ID 8.5 the swing there fell to 0.16 V. The cross pair stays
    # narrow to keep the outputs' non-MIM capacitance down.
    for name, share, gm_id in (("main", 0.72, 10.53), ("cross", 0.38, 9.58)):
        half = share * stage / 2
        w = gmid.width_for("nfet_01v8", 0.15, "tt", gm_id, half)
        print(f"{name} pair L=0.15: W {w:.1f} um at {half * 1e6:.0f} uA, gain {gm_id * half * load:.2f}")

    # Tails at 1 um and gm/ID near 5.5: a vdsat of about 0.35 V keeps them saturated at
    # ss_125C with the loads at their low corner, where 4.2 let the supply move the
    # frequency by 0.27 %/%. The converter's diodes grow with them, so the diode node's
    # pole stays where it was. Their flicker current does not depend on width in strong
    # inversion.
    for name, top in (("main", 0.77), ("cross", 0.43)):
        current = top * stage
        look = gmid.lookup("nfet_01v8", 1.0, "tt", 5.5)
        print(f"{name} tail L=1: W {current / look['id_w']:.1f} um at {current * 1e6:.0f} uA, vgs {look['vgs']:.2f} V")

    fixed = 2 * mim(FIXED_SIDE, FIXED_SIDE)
    unit = mim(UNIT_SIDE, UNIT_SIDE)
    print(f"fixed MIM {fixed / 2e-15:.1f} fF across, {fixed * 1e15:.1f} fF a side; unit {unit * 1e15:.1f} fF a side")
    print(f"bank switches {SWITCH_PER_UNIT:.1f}, {2 * SWITCH_PER_UNIT:.1f}, {4 * SWITCH_PER_UNIT:.1f}, "
          f"{8 * SWITCH_PER_UNIT:.1f} um")

    # Midpoint resistors sit in series with the bank MIMs, so their poly capacitance
    # adds to the outputs in band 0. The high-sheet poly needs a seventh of the length.
    length = MIDPOINT_OHMS * XHIGH_WIDTH / XHIGH_SHEET
    high_length = MIDPOINT_OHMS * 0.35 / SHEET
    print(f"midpoint res_xhigh_po l = {length:.1f} um, {POLY_CAP * XHIGH_WIDTH * (length + 2.08) / 2 * 1e15:.2f} fF "
          f"at the midpoint; res_high_po would be l = {high_length:.0f} um, "
          f"{POLY_CAP * 0.35 * (high_length + 2.08) / 2 * 1e15:.2f} fF")

    # Both tails are 80 um, the main tail's figure; the converter's diodes carry
    # 180 uA in all and are narrowed so the tails mirror them up to the ring current.
    tail = 80.0
    print(f"tail {tail:.0f} um per side, diode {tail * 3 * 180e-6 / (RING_POWER / VDD):.2f} um")


def delay_table(folder):
    rows = list(csv.DictReader(open(Path(folder) / "ring_tuning.csv")))
    bands = sorted({int(r["band"]) for r in rows})
    f = {(int(r["band"]), float(r["vctrl_v"])): float(r["f_hz"]) for r in rows}

    # the window ends and mid-window are run in every band, the rest in a few
    vctrl = sorted(v for v in {key[1] for key in f} if all((b, v) in f for b in bands))

    unit = mim(UNIT_SIDE, UNIT_SIDE)
    fixed = 2 * mim(FIXED_SIDE, FIXED_SIDE)
    for v in (vctrl[0], vctrl[len(vctrl) // 2], vctrl[-1]):
        period = np.array([1 / f[(b, v)] for b in bands])
        slope, intercept = np.polyfit(bands, period, 1)
        c0 = intercept / slope * unit
        print(f"vctrl {v:.3f} V: C0 {c0 * 1e15:.0f} fF a side, MIM share in band 0 "
              f"{fixed / c0:.2f} (limit {MIM_SHARE:.2f}), first step {100 * unit / c0:.1f} % "
              f"(limit {100 * STEP_LIMIT:.0f} %)")
    span = f[(bands[0], vctrl[-1])] / f[(bands[-1], vctrl[0])]
    print(f"span {span:.2f} (target {SPAN_TARGET})")


if __name__ == "__main__":
    devices()
    if len(sys.argv) > 1:
        delay_table(sys.argv[1])
