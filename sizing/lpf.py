#!/usr/bin/env python3
"""Loop filter sizing: resistor units, MIM squares and the preset switch width."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "dev" / "lpf" / "sizing"

R_TARGET = 14e3
C1_TARGET = 21e-12
# C2 at 1/21 of C1 leaves 4 to 5 degrees of margin for the oscillator's lag behind vctrl
C2_TARGET = 1.0e-12
R_WIDTH = 1.41
# the iref resistor's unit in the bias, repeated so that Icp R tracks
R_UNIT_LENGTH = 18.87
MIM_DENSITY = 2e-15
MIM_GROW = 0.15
MIM_SIDE_MAX = 30.0
RON_MAX = 2e3

# corners, then the slow-cold and fast-hot crossings
CORNERS = [("tt", 27, 1.80), ("ss", 125, 1.71), ("ff", -40, 1.89), ("ss", -40, 1.71), ("ff", 125, 1.71)]
# lvt NMOS width; the PMOS is three times as wide
WIDTHS = [8, 16, 24, 32, 40]


def unit_count():
    # heads and body from the kit's nominal sheet values; ngspice checks the sum
    head = 345.83 / (R_WIDTH - 0.001 + 0.1558)
    unit = head + 325.0 * (R_UNIT_LENGTH + 0.247) / (R_WIDTH - 0.001)
    return round(R_TARGET / unit)


def chain(start, end):
    count = unit_count()
    nodes = [start] + [f"{start}{i}" for i in range(1, count)] + [end]
    return "\n".join(f"X{start}{i} {nodes[i]} {nodes[i + 1]} 0 sky130_fd_pr__res_high_po "
                     f"w={R_WIDTH} l={R_UNIT_LENGTH}" for i in range(count))


def resistor_units():
    deck = f"""lpf resistor check
.lib {gmid.kit_library()} tt
.temp 27
{chain("a", "0")}
itest 0 a 1u
{chain("c", "c")}
vac c 0 dc 0 ac 1
.control
op
let r = v(a) / 1u
echo "r = $&r"
* body capacitance to b, with both ends of a second chain driven together
ac lin 1 1k 1k
let cbody = abs(imag(i(vac))) / (2 * pi * 1e3)
echo "cbody = $&cbody"
.endc
.end
"""
    values = gmid.measure(deck, RUN, "resistor")
    return unit_count(), values["r"], values["cbody"]


def mim_squares(target):
    count = math.ceil(target / (MIM_DENSITY * (MIM_SIDE_MAX + MIM_GROW) ** 2))
    side = math.sqrt(target / count / MIM_DENSITY) - MIM_GROW
    return count, round(side, 1)


def switch_sweep(corner, temp, vdd):
    lines = [f"lpf switch sweep {corner}", f".lib {gmid.kit_library()} {corner}", f".temp {temp}",
             ".param wn=4", ".param vlevel=0.925",
             f"vsupply vdd 0 {vdd}", f"vgate gate 0 {vdd}", "vgateb gateb 0 0",
             "vref vref 0 {vlevel}", "itest 0 vctrl 10u",
             "Xn vctrl gate vref 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
             "Xp vctrl gateb vref vdd sky130_fd_pr__pfet_01v8 w={3*wn} l=0.15 ad={3*wn*0.29} as={3*wn*0.29} pd={2*(3*wn+0.29)} ps={2*(3*wn+0.29)}",
             ".control", "set num_threads=1"]
    for width in WIDTHS:
        lines += [f"alterparam wn = {width}", "reset", "dc vref 0.6 1.25 0.025",
                  "let ron = (v(vctrl) - v(vref)) / 10u", "let worst = vecmax(ron)",
                  f"echo \"ron_{width} = $&worst\""]
    lines += [".endc", ".end", ""]
    values = gmid.measure("\n".join(lines), RUN, f"switch_{corner}_{temp}")
    return {width: values[f"ron_{width}"] for width in WIDTHS}


def main():
    count, resistance, body = resistor_units()
    print(f"R: {count} units w = {R_WIDTH} l = {R_UNIT_LENGTH}, {resistance:.0f} Ohm at tt, "
          f"{body * 1e15:.1f} fF to substrate in all")

    for name, target in (("C1", C1_TARGET), ("C2", C2_TARGET)):
        count, side = mim_squares(target)
        value = count * MIM_DENSITY * (side + MIM_GROW) ** 2
        print(f"{name}: {count} x {side} um square, {value * 1e12:.2f} pF")

    worst = {width: 0.0 for width in WIDTHS}
    for corner, temp, vdd in CORNERS:
        sweep = switch_sweep(corner, temp, vdd)
        print(f"switch at {corner} {temp} C {vdd} V: " +
              ", ".join(f"wn {w} {r / 1e3:.2f} kOhm" for w, r in sweep.items()))
        for width, ron in sweep.items():
            worst[width] = max(worst[width], ron)
    chosen = next((w for w in WIDTHS if worst[w] <= RON_MAX), WIDTHS[-1])
    print(f"switch: nfet_01v8_lvt w = {chosen}, pfet w = {3 * chosen}, worst {worst[chosen] / 1e3:.2f} kOhm "
          f"over 0.6 to 1.25 V")


if __name__ == "__main__":
    main()
