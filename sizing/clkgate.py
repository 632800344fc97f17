#!/usr/bin/env python3
"""Clock gate sizing from the divider's inverter delay tables and the gm/ID tables' gate capacitance."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import gmid  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "dev" / "clkgate" / "sizing"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PERIOD = 1 / 1.2e9

# tile clock pin: the input of sky130_fd_sc_hd__clkbuf_16 (four 0.42 um NMOS and four
# 1 um high-threshold PMOS fingers, from the kit's netlist) and the wire to it
PIN_NMOS_W = 4 * 0.42
PIN_PMOS_W = 4 * 1.0
PIN_WIRE = 50e-15
OUTPUT_WIRE = 2e-15

# The output buffer was sized for the divider and a 50 fF tile pin on clk. The tile
# pin moves behind the gate, so the gate's clk pin is held to 9 um of gate (about
# 11 fF) to leave the buffer's edges as they were.
CLK_PIN_MAX_W = 9.0

# skew trials around the effort sizes
DRIVER_NMOS = (4.5, 5.5, 6.5)
NAND_PMOS = (1.5, 2.0, 2.5)
SKEW_CORNERS = (("tt", 25, 1.80), ("ss", 125, 1.71), ("ff", -40, 1.89))


def fo4_tables():
    """Rise and fall FO4 delays against P/N ratio, at tt and ss, from the divider's sweep deck."""
    RUN.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    tables = {}
    for corner in divider.CORNERS:
        deck = RUN / f"fo4_{corner}.sp"
        deck.write_text(divider.fo4_deck(corner))
        out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                             env=env, cwd=RUN)
        table = {}
        for m in re.finditer(r"ratio=([\d.]+) tphl=([-\d.e+]+) tplh=([-\d.e+]+)", out.stdout, re.I):
            table[float(m.group(1))] = (float(m.group(2)), float(m.group(3)))
        if len(table) != len(divider.RATIOS):
            sys.exit(f"clkgate sizing: fo4 sweep at {corner} failed:\n{out.stdout[-2000:]}\n"
                     f"{out.stderr[-2000:]}")
        tables[corner] = table
    return tables


def gate_cap(device, corner="tt"):
    """Gate capacitance per um of width with the gate at the supply (F/um)."""
    return float(gmid.load(device, 0.15, corner)["cgg_w"][-1])


def skew_deck(process, temperature, vdd, driver_p, nand_n):
    """clk through the bench's two-inverter source into the NAND and driver, tile pin load."""
    lines = [f"clkgate sizing skew {process}", f".lib {gmid.kit_library()} {process}",
             f".temp {temperature}", f".param vdd={vdd} wdrv=4.5 wnandp=1.5",
             f".include {ROOT / 'spice' / 'clkgate.spice'}",
             "Vdd vdd 0 {vdd}",
             "Vsrc src 0 pulse(0 {vdd} 0.3n 60p 60p {0.5/1.2e9-60p} {1/1.2e9})",
             "Rsrc src srcin 1k",
             "Xs1 srcin s1 vdd 0 clkgate_inv wn=1 wp=1.5",
             "Xs2 s1 clk vdd 0 clkgate_inv wn=4 wp=6",
             "Cw_clk clk 0 16f",
             f"Xand clk vdd gateb vdd 0 clkgate_nand2 wn={nand_n} wp={{wnandp}}",
             f"Xdrv gateb gclk vdd 0 clkgate_inv wn={{wdrv}} wp={driver_p}",
             f"Cpin gclk 0 {PIN_WIRE + OUTPUT_WIRE:.3g}",
             f"Xpinn pinb gclk 0 0 {NFET} w={PIN_NMOS_W:.3g} l=0.15",
             f"Xpinp pinb gclk vdd vdd sky130_fd_pr__pfet_01v8_hvt w={PIN_PMOS_W:.3g} l=0.15",
             ".control", "set num_threads=1", f"let half = {vdd / 2}"]
    for wn in DRIVER_NMOS:
        for wp in NAND_PMOS:
            lines += [f"alterparam wdrv = {wn}", f"alterparam wnandp = {wp}", "reset",
                      "tran 1p 3.2n 0 2p",
                      "meas tran rise trig v(clk) val=$&half rise=2 targ v(gclk) val=$&half rise=2",
                      "meas tran fall trig v(clk) val=$&half fall=2 targ v(gclk) val=$&half fall=2",
                      f"echo wn={wn} wp={wp} rise=$&rise fall=$&fall"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def skew_sweep(driver_n, driver_p, nand_n, nand_p):
    """Rise minus fall delay from clk to gclk for each trial, at tt, ss and ff."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = {}
    for process, temperature, vdd in SKEW_CORNERS:
        deck = RUN / f"skew_{process}.sp"
        deck.write_text(skew_deck(process, temperature, vdd, driver_p, nand_n))
        out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                             env=env, cwd=RUN)
        found = re.findall(r"wn=([\d.]+) wp=([\d.]+) rise=([-\d.e+]+) fall=([-\d.e+]+)", out.stdout, re.I)
        if len(found) != len(DRIVER_NMOS) * len(NAND_PMOS):
            sys.exit(f"clkgate sizing: skew sweep at {process} failed:\n{out.stdout[-2000:]}\n"
                     f"{out.stderr[-2000:]}")
        for wn, wp, rise, fall in found:
            result.setdefault((float(wn), float(wp)), []).append(float(rise) - float(fall))
    return result


def main():
    tables = fo4_tables()
    print("ratio  tt tphl/tplh ps   ss tphl/tplh ps")
    for ratio in divider.RATIOS:
        tt, ss = tables["tt"][ratio], tables["ss"][ratio]
        print(f"{ratio:4.1f}  {tt[0]*1e12:6.1f} {tt[1]*1e12:6.1f}   {ss[0]*1e12:6.1f} {ss[1]*1e12:6.1f}")

    # P/N ratio for equal edges at ss, which keeps the gated pulses as wide as clk's
    ratio = min(divider.RATIOS, key=lambda r: abs(tables["ss"][r][0] - tables["ss"][r][1]))
    skew = {corner: abs(tables[corner][ratio][0] - tables[corner][ratio][1]) for corner in tables}
    fo4 = {corner: sum(tables[corner][ratio]) / 2 for corner in tables}
    tau = {corner: fo4[corner] / 5 for corner in tables}
    unit_n = divider.UNIT_N
    unit_p = unit_n * ratio
    print(f"\nP/N ratio {ratio}, FO4 {fo4['tt']*1e12:.1f} ps tt, {fo4['ss']*1e12:.1f} ps ss; "
          f"rise-fall skew a stage {skew['tt']*1e12:.1f} ps tt, {skew['ss']*1e12:.1f} ps ss")

    # load in um of unit gate width (NMOS and PMOS caps per um from the tables; the
    # tables hold no high-threshold PMOS, so the pin's PMOS uses the standard one)
    cn, cp = gate_cap(NFET), gate_cap(PFET)
    c_unit = (unit_n * cn + unit_p * cp) / (unit_n + unit_p)
    load = PIN_NMOS_W * cn + PIN_PMOS_W * cp + PIN_WIRE + OUTPUT_WIRE
    load_w = load / c_unit
    print(f"tile pin load {load*1e15:.1f} fF ({load_w:.1f} um of unit gate)")

    # AND: NAND2 on clk and the latched enable, then the pin driver. The NAND is
    # twice a unit NAND2, which keeps the clk pin under CLK_PIN_MAX_W with the
    # clock buffer and the latch's clocked devices beside it.
    nand_scale = 2
    nand_n, nand_p = 2 * unit_n * nand_scale, unit_p * nand_scale
    nand_in = nand_n + nand_p
    effort = 4 / 3 * load_w / nand_in
    stage = effort ** 0.5
    driver_in = load_w / stage
    driver_n = round(driver_in / (1 + ratio) * 4) / 4
    driver_p = round(driver_n * ratio * 4) / 4
    print(f"\nNAND2 wn {nand_n:.2f} wp {nand_p:.2f} (input {nand_in:.2f} um), path effort {effort:.1f}, "
          f"stage effort {stage:.2f}")
    print(f"pin driver wn {driver_n:.2f} wp {driver_p:.2f} (stage effort {load_w / (driver_n + driver_p):.2f})")

    # The NAND's rising output charges the whole driver gate through one PMOS, so
    # gclk falls later than it rises. Trim the driver's NMOS and the NAND's PMOS
    # on the simulated path for equal delays at all three corners.
    skews = skew_sweep(driver_n, driver_p, nand_n, nand_p)
    print("\ndriver wn  NAND wp   rise - fall delay, ps: tt ss ff")
    for (wn, wp), values in skews.items():
        print(f"   {wn:5.2f}   {wp:5.2f}   " + " ".join(f"{v * 1e12:6.1f}" for v in values))
    driver_n, nand_p = min(skews, key=lambda key: (max(abs(v) for v in skews[key]), key[1]))
    nand_in = nand_n + nand_p
    print(f"chosen: driver wn {driver_n:.2f}, NAND wp {nand_p:.2f}")

    # clock side: the buffer that feeds the latch's ckb and the synchroniser's ck
    flop_clock_w = 1.0 + 1.0 + 1.5 + 1.0
    ck_load = 2 * flop_clock_w
    ck0 = ck1 = (2 * unit_n, 2 * unit_p)
    latch_ckb_w = 2 * unit_n + 0.42
    print(f"ck buffer: two flops' clock gates {ck_load:.1f} um on {sum(ck1):.2f} um "
          f"(fanout {ck_load / sum(ck1):.1f}); ckb carries {latch_ckb_w + sum(ck1):.2f} um on "
          f"{sum(ck0):.2f} um")
    latch_clk_w = 2 * unit_p + 0.42
    clk_pin = sum(ck0) + nand_in + latch_clk_w
    print(f"clk pin about {clk_pin:.2f} um of gate (limit {CLK_PIN_MAX_W:.1f})")
    if clk_pin > CLK_PIN_MAX_W:
        sys.exit("clkgate sizing: the clk pin is heavier than allowed")

    # clk to gclk: NAND2 (g 4/3, p 2) and the driver (g 1, p 1), in tau
    path_tau = (4 / 3 * driver_in / nand_in + 2) + (load_w / (driver_n + driver_p) + 1)
    print("\nestimated clk to gclk delay, and the skew that the 0.9 pulse ratio allows")
    chosen = skews[(driver_n, nand_p)]
    for index, corner in enumerate(tables):
        print(f"  {corner}: {path_tau * tau[corner] * 1e12:.0f} ps; skew {chosen[index] * 1e12:.1f} ps "
              f"simulated, {0.1 * PERIOD / 2 * 1e12:.0f} ps allowed")

    # synchroniser and latch timing at ss, in tau: the latch must settle while clk is low
    sync_q = (1 + 1 + 2) + (2 + 2) + (1 + 1)
    latch = (2 + 2) + (1 + 2) + (1 + 1)
    print(f"synchroniser ck to latch input about {sync_q * tau['ss'] * 1e12:.0f} ps at ss, after "
          f"the latch has closed; latch through to le about {latch * tau['ss'] * 1e12:.0f} ps of "
          f"the {PERIOD / 2 * 1e12:.0f} ps low phase")


if __name__ == "__main__":
    main()
