#!/usr/bin/env python3
"""Window comparator sizing: string taps, bias units, and the input pairs' load on vctrl."""

import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "dev" / "vwindow" / "sizing"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CORNERS = [("tt", 27, 1.80), ("ss", 125, 1.71), ("ff", -40, 1.89)]
VDD_RANGE = (1.71, 1.89)

# control window and what each trip point must leave around it
WINDOW_V = (0.6, 1.25)
# 50 mV for mismatch of the 1 by 0.5 um pairs and 30 mV for the systematic offset
# that the first trial showed at -40 C
MARGIN_V = 0.08
# A railed vctrl must still cross the trip point. The pump's sources leave it within
# about 0.2 V of either rail and the bench holds 0.3 V, so we size for 0.35 V.
RAIL_V = 0.35

# the bias's iref divider unit, repeated so that the ratios hold at every corner
UNIT = "w=0.35 l=39.18"
STRING_CURRENT_MAX = 2.0e-6
BIAS_CURRENT = 1.9e-6
BIAS_DIODE_W, BIAS_DIODE_L = 2.0, 2.0

# Input pairs: small gates on vctrl, and a gain stage twice the mirror's width so that
# at balance it carries the tail current, which the second stage's source copies.
PAIR_W, PAIR_L = 1.0, 0.5
C2_F = 1.0e-12


def unit_resistance():
    """One string unit's resistance at each corner, from an ngspice operating point."""
    RUN.mkdir(parents=True, exist_ok=True)
    values = {}
    for corner, temp, _ in CORNERS:
        deck = "\n".join([f"vwindow sizing unit {corner}", f".lib {gmid.kit_library()} {corner}",
                          f".temp {temp}", "v1 a 0 1",
                          f"xr a 0 0 sky130_fd_pr__res_high_po {UNIT}",
                          ".control", "op", "let r = -1 / i(v1)", 'echo "r = $&r"', ".endc", ".end", ""])
        path = RUN / f"unit_{corner}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=RUN,
                                env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"})
        found = re.findall(r"^r = (\S+)$", result.stdout, re.M)
        if result.returncode != 0 or len(found) != 1:
            sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        values[corner] = float(found[0])
    return values


def taps(units):
    """Lowest and highest tap ratios of a string of the given units that keep both trip
    points MARGIN_V outside the window and RAIL_V inside the rails over the supply range."""
    low_ok = [k for k in range(1, units)
              if k / units * VDD_RANGE[1] <= WINDOW_V[0] - MARGIN_V and k / units * VDD_RANGE[0] >= RAIL_V]
    high_ok = [k for k in range(1, units)
               if k / units * VDD_RANGE[0] >= WINDOW_V[1] + MARGIN_V
               and k / units * VDD_RANGE[0] <= VDD_RANGE[0] - RAIL_V]
    return low_ok, high_ok


def centred(units, low_ok, high_ok):
    """The taps that leave the most room on their worse side, low and high."""
    def room_low(k):
        return min(WINDOW_V[0] - MARGIN_V - k / units * VDD_RANGE[1], k / units * VDD_RANGE[0] - RAIL_V)

    def room_high(k):
        return min(k / units * VDD_RANGE[0] - WINDOW_V[1] - MARGIN_V,
                   VDD_RANGE[0] - RAIL_V - k / units * VDD_RANGE[0])

    return max(low_ok, key=room_low), max(high_ok, key=room_high)


def main():
    resistance = unit_resistance()
    print("string unit " + ", ".join(f"{c} {r / 1e3:.1f} kOhm" for c, r in resistance.items()))

    # string
    lowest = min(resistance.values())
    for units in range(8, 41):
        current = VDD_RANGE[1] / (units * lowest)
        low_ok, high_ok = taps(units)
        if current <= STRING_CURRENT_MAX and low_ok and high_ok:
            break
    else:
        sys.exit("no string of up to 40 units holds both trip points")
    low_tap, high_tap = centred(units, low_ok, high_ok)
    print(f"string: {units} units, {current * 1e6:.2f} uA at most, taps {low_tap} and {high_tap}")
    for vdd in VDD_RANGE:
        print(f"  at {vdd} V: low trip {low_tap / units * vdd:.3f} V, high trip {high_tap / units * vdd:.3f} V")

    # bias
    table = gmid.load(NFET, BIAS_DIODE_L, "tt")
    density = BIAS_CURRENT / BIAS_DIODE_W
    vgs = float(table["vgs"][(table["id_w"] >= density).argmax()])
    bias_units = round((1.8 - vgs) / (BIAS_CURRENT * resistance["tt"]))
    print(f"bias: diode {BIAS_DIODE_W}/{BIAS_DIODE_L} at {vgs:.2f} V, {bias_units} units "
          f"for {(1.8 - vgs) / (bias_units * resistance['tt']) * 1e6:.2f} uA at tt")

    # load on vctrl
    total = 0.0
    for device in (NFET, PFET):
        cgg = float(gmid.load(device, PAIR_L, "tt")["cgg_w"][-1]) * PAIR_W
        total += cgg
        print(f"{device} {PAIR_W}/{PAIR_L} gate on vctrl: {cgg * 1e15:.2f} fF at most")
    print(f"load on vctrl: {total * 1e15:.2f} fF, {total / C2_F * 100:.2f} % of C2")


if __name__ == "__main__":
    main()
