#!/usr/bin/env python3
"""Highest clk frequency at which the divider still divides by N, per corner (schematic)."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import gmid  # noqa: E402

RUN = ROOT / "build" / "dev" / "divider" / "fmax"

CORNERS = {
    "tt_025C_1v80": ("tt", 25, 1.80),
    "ss_125C_1v71": ("ss", 125, 1.71),
    "ff_n40C_1v89": ("ff", -40, 1.89),
    "ss_n40C_1v71": ("ss", -40, 1.71),
    "ff_125C_1v71": ("ff", 125, 1.71),
}
CODES = [10, 20]


def bench_body():
    # the bench deck without its title and control block
    lines = (ROOT / "benches" / "divider.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        body.append(line)
    return "\n".join(body)


def deck(corner, fclk):
    process, temp, vdd = CORNERS[corner]
    control = ["set num_threads=1", "option reltol=1e-4"]
    for n in CODES:
        control += [f"alterparam code = {n}", f"alterparam fclk = {fclk}", "reset",
                    f"tran 2p {0.3e-9 + (5 + 2 * n) / fclk} 0 8p",
                    f"meas tran t1 when v(fb)={vdd / 2} rise=1",
                    f"meas tran t2 when v(fb)={vdd / 2} rise=2",
                    f"meas tran t3 when v(fb)={vdd / 2} rise=3",
                    f"let c12 = (t2 - t1) * {fclk}",
                    f"let c23 = (t3 - t2) * {fclk}",
                    f'echo "result n={n} c12=$&c12 c23=$&c23"']
    return "\n".join([f"divider fmax {corner} {fclk:.4g}",
                      f".lib {gmid.kit_library()} {process}", f".temp {temp}", f".param vdd={vdd}",
                      f".include {ROOT / 'spice' / 'divider.spice'}",
                      bench_body(), ".control", *control, ".endc", ".end", ""])


def divides(corner, fclk):
    RUN.mkdir(parents=True, exist_ok=True)
    path = RUN / f"{corner}_{fclk / 1e6:.0f}.sp"
    path.write_text(deck(corner, fclk))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         env=env, cwd=RUN).stdout
    found = {}
    for m in re.finditer(r"result n=(\d+) c12=([-\d.e+]+) c23=([-\d.e+]+)", out, re.I):
        found[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    good = len(found) == len(CODES) and all(
        abs(c - n) < 0.25 for n, pair in found.items() for c in pair)
    print(f"  {corner} {fclk / 1e9:.3f} GHz: {'divides' if good else 'fails'} {found}",
          flush=True)
    return good


def fmax(corner, low, high, step):
    if not divides(corner, low):
        return None
    while high - low > step:
        mid = (low + high) / 2
        if divides(corner, mid):
            low = mid
        else:
            high = mid
    return low


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--low", type=float, default=1.2e9)
    parser.add_argument("--high", type=float, default=4.0e9)
    parser.add_argument("--step", type=float, default=25e6)
    args = parser.parse_args()
    results = {}
    for corner in args.corners:
        results[corner] = fmax(corner, args.low, args.high, args.step)
    print(f"\ncorner          fmax GHz (N = 10 and 20, bisection to {args.step / 1e6:.0f} MHz)")
    for corner, f in results.items():
        print(f"{corner:15s} {'below %.2f' % (args.low / 1e9) if f is None else '%.3f' % (f / 1e9)}")
    if any(f is None for f in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
