#!/usr/bin/env python3
"""Run the ring bench on a few bands with a trial ring built from sizes.

    python3 sizing/ring_variant.py RUN_FOLDER NAME BANDS [key=value ...] [v2i=FILE]

RUN_FOLDER is a ring bench run folder from signoff sim (it holds header.spice). Keys
that are not given keep the sizes of spice/ring.spice: rl (load length), wm and wx
(main and cross pair widths), tw and tm (tail finger width and count), fixed and unit
(MIM sides), sw and swbig (bank switch width a unit for bits 0 and 1, and for bits 2
and 3), bres (bank midpoint resistor). Results go to build/dev/ring/variants/NAME.

v2i=FILE takes another converter, and ring=FILE the ring subcircuit from another
netlist in place of the sizes (a signoff run folder's cells.spice holds the extracted
ring). passives=low or high and temp=T move the header's resistor and capacitor corner
and its temperature, which the signoff configuration's at key cannot set.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SIZES = dict(rl=5.3, wm=21.0, wx=9.0, tw=8.0, tm=10, fixed=7.5, unit=5.6, sw=1.5, swbig=1.5,
             bres="sky130_fd_pr__res_xhigh_po w=0.35 l=13.2")


def mos(name, drain, gate, source, model, w, l, m=None):
    area = 0.29 * w
    fingers = f" m={m}" if m else ""
    return (f"{name} {drain} {gate} {source} vss sky130_fd_pr__{model} w={w:.4g} l={l}{fingers} "
            f"ad={area:.4g} as={area:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")


def bit(size, units, q):
    cell = (q["unit"] + 0.15) ** 2
    if units in (1, 4):
        w = l = math.sqrt(units * cell) - 0.15
    else:
        w = math.sqrt(units / 2 * cell) - 0.15
        l = units * cell / (w + 0.15) - 0.15
    switch = (q["sw"] if units < 4 else q["swbig"]) * units
    wire = {1: 1, 2: 1, 4: 2, 8: 3}[units]
    return [f".subckt ring_bit_{units} vdd vss bit op on",
            f"XCa op ma sky130_fd_pr__cap_mim_m3_1 w={w:.3f} l={l:.3f}",
            f"XCb on mb sky130_fd_pr__cap_mim_m3_1 w={w:.3f} l={l:.3f}",
            mos("XMs", "ma", "bit", "mb", "nfet_01v8", switch, 0.15),
            f"XRa ma vss vss {q['bres']}", f"XRb mb vss vss {q['bres']}",
            f"Cw_ma ma vss {wire}f", f"Cw_mb mb vss {wire}f", f".ends ring_bit_{units}"]


def ring(q):
    lines = [".subckt ring vdd vss vtm vtx b0 b1 b2 b3 op on",
             "Xs1 vdd vss vtm vtx b0 b1 b2 b3 on op n1p n1n ring_stage",
             "Xs2 vdd vss vtm vtx b0 b1 b2 b3 n1p n1n n2p n2n ring_stage",
             "Xs3 vdd vss vtm vtx b0 b1 b2 b3 n2p n2n op on ring_stage",
             ".ends ring",
             ".subckt ring_stage vdd vss vtm vtx b0 b1 b2 b3 inp inn op on",
             f"XRp vdd op vss sky130_fd_pr__res_high_po w=5.73 l={q['rl']}",
             f"XRn vdd on vss sky130_fd_pr__res_high_po w=5.73 l={q['rl']}",
             mos("XMa", "on", "inp", "sm", "nfet_01v8", q["wm"], 0.15),
             mos("XMb", "op", "inn", "sm", "nfet_01v8", q["wm"], 0.15),
             mos("XMc", "on", "op", "sx", "nfet_01v8", q["wx"], 0.15),
             mos("XMd", "op", "on", "sx", "nfet_01v8", q["wx"], 0.15),
             mos("XMtm", "sm", "vtm", "vss", "nfet_01v8", q["tw"], 1, q["tm"]),
             mos("XMtx", "sx", "vtx", "vss", "nfet_01v8", q["tw"], 1, q["tm"]),
             f"XCf op on sky130_fd_pr__cap_mim_m3_1 w={q['fixed']} l={q['fixed']}",
             "Xk0 vdd vss b0 op on ring_bit_1", "Xk1 vdd vss b1 op on ring_bit_2",
             "Xk2 vdd vss b2 op on ring_bit_4", "Xk3 vdd vss b3 op on ring_bit_8",
             "Cw_op op vss 10f", "Cw_on on vss 10f", "Cw_sm sm vss 3f", "Cw_sx sx vss 3f",
             ".ends ring_stage"]
    for units in (1, 2, 4, 8):
        lines += bit(q["unit"], units, q)
    return "\n".join(lines) + "\n"


def ring_from(path):
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith(".subckt ring "):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.startswith(".ends ring"):
            return "\n".join(lines) + "\n"
    sys.exit(f"{path} holds no ring subcircuit")


def moved_header(text, passives, temp):
    out = []
    for line in text.splitlines():
        if passives and ("parameters_res_" in line or "parameters_cap_" in line or "/rescap/res_" in line):
            line = re.sub(r"(res|cap)_(high|low|nom|typical)", rf"\1_{passives}", line)
        if temp is not None and line.startswith(".temp"):
            line = f".temp {temp}"
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    source, name, bands, *settings = sys.argv[1:]
    source = Path(source)
    header = source / "header.spice"
    if not header.exists():
        sys.exit(f"{header} does not exist")
    sizes, converter, drawn, passives, temp = dict(SIZES), ROOT / "spice/v2i.spice", None, None, None
    for setting in settings:
        key, value = setting.split("=", 1)
        if key == "v2i":
            converter = Path(value)
        elif key == "ring":
            drawn = Path(value)
        elif key == "passives":
            if value not in ("low", "high"):
                sys.exit("passives must be low or high")
            passives = value
        elif key == "temp":
            temp = float(value)
        elif key not in sizes:
            sys.exit(f"unknown size {key}")
        else:
            sizes[key] = value if key == "bres" else float(value)
    sizes["tm"] = int(sizes["tm"])

    folder = ROOT / "build/dev/ring/variants" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring.spice").write_text(ring_from(drawn) if drawn else ring(sizes))
    parts = [ROOT / "spice/bias.spice", converter, folder / "ring.spice", ROOT / "spice/outbuf.spice"]
    (folder / "cells.spice").write_text("".join(part.read_text() for part in parts))

    text = header.read_text()
    if passives or temp is not None:
        text = moved_header(text, passives, temp)
        header = folder / "header.spice"
        header.write_text(text)
    vdd = next(line.split("=")[1] for line in text.splitlines() if line.startswith(".param vdd"))
    process = next(line for line in text.splitlines() if "parameters_fet_" in line).split("parameters_fet_")[1][:2]
    env = dict(os.environ, SIGNOFF_HEADER=str(header.resolve()), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_PROCESS=process, RING_BANDS=bands,
               SIGNOFF_TEMP=next(line.split()[1] for line in text.splitlines() if line.startswith(".temp")),
               SIGNOFF_SEED="", OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(ROOT / "benches/ring.py")], env=env, cwd=ROOT)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
