#!/usr/bin/env python3
"""Run the behavioural loop deck and measure its lock, next to the linear loop."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize, signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armoredring.measure import (  # noqa: E402
    crossings,
    frequency_error_ppm,
    phase_error_ps,
    phase_wander_ps,
)
from armoredring.spicedata import read_wrdata, values_from_text  # noqa: E402

DECK = ROOT / "dev" / "loop_behavioural.sp"
RUN = ROOT / "build" / "dev" / "loop_behavioural"
VECTORS = ["v(ref)", "v(fb)", "v(clk)", "v(vctrl)"]

SUPPLY = 1.8
ICP = 50e-6
R = 14e3
C1 = 21e-12
C2 = 1.6e-12
KVCO = 380e6
N = 20
F_REF = 50e6
STOP = 2.5e-6
LOOP_ENABLE = 4.5e-9


# linear loop

def open_loop(s):
    impedance = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))
    return ICP / (2 * np.pi) * impedance * 2 * np.pi * KVCO / (N * s)


def crossover_and_margin():
    gain = lambda f: abs(open_loop(2j * np.pi * f)) - 1
    crossover = optimize.brentq(gain, 1e4, 1e8)
    margin = 180 + np.degrees(np.angle(open_loop(2j * np.pi * crossover)))
    return crossover, margin


def linear_phase_step(times, initial):
    # error after an output phase step is initial / s / (1 + L)
    Cs = C1 * C2 / (C1 + C2)
    loop_num = ICP * KVCO / N * np.array([R * C1, 1.0])
    loop_den = (C1 + C2) * np.array([R * Cs, 1.0, 0.0, 0.0])
    closed_den = np.polyadd(loop_den, loop_num)
    grid = np.linspace(0, times[-1] + 1 / F_REF, 20001)
    _, response = signal.step((loop_den, closed_den), T=grid)

    # The pump delivers each correction at the start of its cycle, so the
    # continuous loop is read half a reference period ahead.
    return initial * np.interp(times + 0.5 / F_REF, grid, response)


def settling(elapsed, error, limit):
    outside = np.flatnonzero(np.abs(error) > limit)
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 == elapsed.size:
        return np.nan
    return elapsed[outside[-1] + 1] * 1e9


# simulation

def simulate():
    RUN.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=RUN, env=environment,
                            capture_output=True, text=True)
    wall = time.monotonic() - start
    (RUN / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed with code {result.returncode}, see {RUN / 'ngspice.log'}")
    return wall


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="measure the last run again")
    arguments = parser.parse_args()

    crossover, margin = crossover_and_margin()
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")

    if not arguments.reuse:
        print(f"wall_time_s = {simulate():.1f}")
    points = values_from_text((RUN / "ngspice.log").read_text(), ["points"])["points"]
    print(f"time_points = {points:.0f}")

    data = read_wrdata(RUN / "loop_behavioural.txt", VECTORS)
    t = data["time"]
    ref = crossings(t, data["v(ref)"], SUPPLY / 2, "rising")
    fb = crossings(t, data["v(fb)"], SUPPLY / 2, "rising")
    clk = crossings(t, data["v(clk)"], SUPPLY / 2, "rising")

    # lock over the last microsecond
    window = (STOP - 1e-6, STOP)
    locked = phase_error_ps(ref, fb, *window)
    print(f"phase_wander_ps = {phase_wander_ps(ref, fb, *window):.3f}")
    print(f"static_phase_offset_ps = {locked.mean_ps:.3f}")
    print(f"freq_error_ppm = {frequency_error_ppm(clk, N * F_REF, *window):.3f}")
    print(f"fb_freq_error_ppm = {frequency_error_ppm(fb, F_REF, *window):.3f}")
    inside = (t >= window[0]) & (t <= window[1])
    vctrl = data["v(vctrl)"][inside]
    print(f"vctrl_mean_v = {vctrl.mean():.5f}")
    print(f"vctrl_ripple_mv = {(vctrl.max() - vctrl.min()) * 1e3:.3f}")

    # phase step, settling taken about the static offset
    step = phase_error_ps(ref, fb, LOOP_ENABLE, STOP)
    elapsed = step.times - step.times[0]
    initial = step.error_ps[0] - locked.mean_ps
    linear = locked.mean_ps + linear_phase_step(elapsed, initial)
    np.savetxt(RUN / "phase_step.txt", np.column_stack((step.times, step.error_ps, linear)),
               header="ref_edge_s fb_minus_ref_ps linear_ps")
    print(f"initial_phase_error_ps = {step.error_ps[0]:.1f}")
    print(f"undershoot_ps = {step.error_ps.min():.1f} (linear {linear.min():.1f})")
    difference = np.abs(step.error_ps - linear)[1:]
    print(f"largest_difference_from_linear_ps = {difference.max():.1f} (after the first cycle)")
    for limit in (100.0, 20.0, 1.0):
        print(f"settle_{limit:g}ps_ns = {settling(elapsed, step.error_ps - locked.mean_ps, limit):.0f}"
              f" (linear {settling(elapsed, linear - locked.mean_ps, limit):.0f})")

    print()
    print(" cycle   ref edge ns   fb - ref ps   linear ps")
    for cycle in list(range(0, 20)) + list(range(20, elapsed.size, 5)):
        print(f"{cycle:6d} {step.times[cycle] * 1e9:13.2f} {step.error_ps[cycle]:13.2f}"
              f" {linear[cycle]:11.2f}")


if __name__ == "__main__":
    main()
