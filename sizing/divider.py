#!/usr/bin/env python3
"""Divider sizing from inverter delay tables swept in ngspice (tt and ss_125C_1v71)."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "dev" / "divider" / "sizing"

UNIT_N = 0.5
RATIOS = [1.5, 2.0, 2.5, 3.0]
CORNERS = {"tt": ("tt", 27, 1.80), "ss": ("ss", 125, 1.71)}


def mos(name, d, g, s, kind, w):
    model = "nfet" if kind == "n" else "pfet"
    b = "vss" if kind == "n" else "vdd"
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model}_01v8 w={{{w}}} l=0.15 "
            f"ad={{{w}*0.29}} as={{{w}*0.29}} pd={{2*({w}+0.29)}} ps={{2*({w}+0.29)}}")


def fo4_deck(corner):
    process, temp, vdd = CORNERS[corner]
    lines = [f"divider sizing fo4 {corner}", f".lib {gmid.kit_library()} {process}",
             f".temp {temp}", f".param vdd={vdd} wn={UNIT_N} ratio=2",
             ".subckt cell a y vdd vss",
             mos("n", "y", "a", "vss", "n", "wn"),
             mos("p", "y", "a", "vdd", "p", "wn*ratio"),
             ".ends",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vin in 0 pulse(0 {vdd} 0.2n 40p 40p 0.96n 2n)"]
    # chain in -> s1 -> dut -> s3 with every stage loaded by four copies
    nodes = ["in", "s1", "s2", "s3", "s4"]
    for k in range(4):
        lines.append(f"Xc{k} {nodes[k]} {nodes[k + 1]} vdd 0 cell")
        for j in range(3):
            lines.append(f"Xl{k}_{j} {nodes[k + 1]} dump{k}_{j} vdd 0 cell")
    lines += [".control", "set num_threads=1", "option reltol=1e-4"]
    for ratio in RATIOS:
        lines += [f"alterparam ratio={ratio}", "reset",
                  "tran 1p 2.4n",
                  f"meas tran tf trig v(s1) val={vdd / 2} rise=1 targ v(s2) val={vdd / 2} fall=1",
                  f"meas tran tr trig v(s1) val={vdd / 2} fall=1 targ v(s2) val={vdd / 2} rise=1",
                  f"echo ratio={ratio} tphl=$&tf tplh=$&tr"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner):
    RUN.mkdir(parents=True, exist_ok=True)
    deck = RUN / f"fo4_{corner}.sp"
    deck.write_text(fo4_deck(corner))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         env=env, cwd=RUN)
    table = {}
    for m in re.finditer(r"ratio=([\d.]+) tphl=([-\d.e+]+) tplh=([-\d.e+]+)", out.stdout, re.I):
        table[float(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    if len(table) != len(RATIOS):
        sys.exit(f"fo4 sweep at {corner} failed:\n{out.stdout[-2000:]}\n{out.stderr[-2000:]}")
    return table


def main():
    tables = {corner: run(corner) for corner in CORNERS}
    print("ratio  tt tphl/tplh ps   ss tphl/tplh ps")
    for ratio in RATIOS:
        tt, ss = tables["tt"][ratio], tables["ss"][ratio]
        print(f"{ratio:4.1f}  {tt[0]*1e12:6.1f} {tt[1]*1e12:6.1f}   {ss[0]*1e12:6.1f} {ss[1]*1e12:6.1f}")

    # ratio for balanced edges at ss, where timing closes
    ratio = min(RATIOS, key=lambda r: abs(tables["ss"][r][0] - tables["ss"][r][1]))
    fo4_ss = sum(tables["ss"][ratio]) / 2
    fo4_tt = sum(tables["tt"][ratio]) / 2
    print(f"\nchosen P/N ratio {ratio}, FO4 {fo4_tt*1e12:.1f} ps tt, {fo4_ss*1e12:.1f} ps ss")

    # series stacks widened by their height so every gate matches the unit inverter
    wn, wp = UNIT_N, UNIT_N * ratio
    sizes = {
        "inv": (wn, wp),
        "nand2": (2 * wn, wp), "nand3": (3 * wn, wp), "nand4": (4 * wn, wp),
        "nor2": (wn, 2 * wp),
        "aoi22": (2 * wn, 2 * wp),
    }
    print("\ngate   wn um  wp um")
    for gate, (n, p) in sizes.items():
        print(f"{gate:6s} {n:5.2f} {p:6.2f}")

    # register-to-register paths in units of tau = FO4 / 5, each stage g*h + p;
    # the clock buffer is common to launch and capture, so it is left out
    tau = fo4_ss / 5
    stages = {
        "plain": [("flop y", 2, 1, 2), ("flop q", 2, 2, 2), ("inv", 1, 4, 1),
                  ("nand4", 2, 1, 4), ("inv", 1, 4, 1), ("xor aoi22", 2, 1, 4),
                  ("mux aoi22", 2, 1, 4), ("flop setup", 1, 2, 2)],
        "look-ahead": [("flop y", 2, 1, 2), ("flop q", 2, 2, 2), ("inv", 1, 4, 1),
                       ("xor aoi22", 2, 1, 4), ("mux aoi22", 2, 1, 4),
                       ("flop setup", 1, 2, 2)],
    }
    print(f"\nestimated critical path at ss_125C_1v71 (tau {tau*1e12:.1f} ps, "
          f"1.2 GHz period 833 ps, 1.65 GHz 606 ps)")
    for name, path in stages.items():
        delay = sum(g * h + p for _, g, h, p in path) * tau
        print(f"{name:11s} {delay*1e12:5.0f} ps")

if __name__ == "__main__":
    main()
