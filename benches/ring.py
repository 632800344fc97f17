#!/usr/bin/env python3
"""Ring bench: band edges, mid-window supply sensitivity and Kvco of the oscillator with its converter."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from armoredring import measure, ringfigures  # noqa: E402

BANDS = range(16)
VCTRL = [round(0.6 + 0.05 * k, 3) for k in range(14)]
MID = 0.925
SUPPLY_STEP = 0.01
STEPS_PER_CYCLE = 50

# Kvco in 50 mV slices over the whole window in these bands, the edges alone elsewhere.
# The full grid in all 16 bands took over 8 minutes a corner on one idle core.
KVCO_BANDS = (0, 5, 10, 15)

# Settling. Every point is its own transient from its own operating point, where the
# ring sits balanced, so the bank's MIMs hold their running charge from the start; a
# short charge kick starts it. Once the ring swings, the mean of the converter's tail
# lines (vtm, vtx) shifts by about a millivolt, which moves the frequency by some
# 3000 ppm and settles with a time constant of 3.6 to 4.6 ns at the three corners in
# bands 0 and 15 (trial decks of the ring bench's circuit, 80 to 200 ns long). The
# bank's midpoints behind their 75 kOhm settle over 30 to 50 ns, but move the
# frequency by 40 ppm at most (ss_125C_1v71), the same way in the three supply runs.
# Each point is read over a window after a settling time, both set by the tail lines'
# time constant; measure.settled_frequency bounds what is left from the change across
# the window and fails a point that has not settled, which then runs once more with
# twice the settling time.
TAIL_TAU = 5e-9
TIME_SCALE = float(os.environ.get("RING_TIME_SCALE", "1"))

# tolerances on a point's frequency, relative: the tables and Kvco slices, and runs
# whose frequencies are differenced (supply runs, 2e-5 each keeps the sensitivity
# within 0.002 %/%)
TABLE = 1e-4
FINE = 2e-5
SETTLE_TAUS = {TABLE: 3, FINE: 4}
WINDOW_TAUS = {TABLE: 2, FINE: 3}

# each half of the window holds at least this many cycles, for the reading's own precision
HALF_CYCLES = 4

# the kick, about 6 fC into op and out of on
KICK = "pwl(0 0 10p 100u 60p 100u 70p 0)"

# Expected frequencies, only for the time step: band 0 top at tt, each process's speed
# and share of the top left at the window's low end, and 1/f growth per bank code
# (tt_025C_1v80 sweeps). A point whose guess was off by more than the margins below is
# run once more with its measured frequency.
TOP_GUESS = 1.7e9
SPEED = {"ss": 0.70, "tt": 1.0, "ff": 1.47}
BOTTOM_SHARE = {"ss": 0.78, "tt": 0.74, "ff": 0.70}
BANK_UNIT = 0.2
CORNER_TEMP = {"ss": 125.0, "tt": 25.0, "ff": -40.0}
SPEED_PER_KELVIN = 0.0013
BOTTOM_PER_KELVIN = 0.0006
FAST_MARGIN = 1.12
SLOW_MARGIN = 1.3

# ngspice runs at once in the bench's own sweep. Sign-off already runs one bench run a
# core, so more than one here only slows the whole-loop run beside it; RING_WORKERS
# splits a lone run while designing.
WORKERS = int(os.environ.get("RING_WORKERS", "1"))

# bank and tuning together at typical: the range, the corner spread of 1/RC and an
# allowance for wiring and models
RANGE = (500e6, 1000e6)
CORNER_SPREAD = 1.85
SPAN_MARGIN = 1.22

# Band 0 at the top of the window must leave room for the extracted ring, which runs
# at 0.45 to 0.8 of the bare schematic; the reach is printed over the range's top.
REACH_BAND = 0


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    band: int
    tag: str
    vctrl: float
    supply: float
    tolerance: float
    guess: float
    settle_scale: float = 1.0

    @property
    def name(self):
        return f"b{self.band:02d}_{self.tag}"

    @property
    def settle(self):
        return SETTLE_TAUS[self.tolerance] * TAIL_TAU * TIME_SCALE * self.settle_scale

    @property
    def window(self):
        return max(WINDOW_TAUS[self.tolerance] * TAIL_TAU * TIME_SCALE, 2 * HALF_CYCLES * SLOW_MARGIN / self.guess)

    def timing(self):
        """Time step and stop time."""
        return 1 / (STEPS_PER_CYCLE * FAST_MARGIN * self.guess), self.settle + self.window


def expected(band, vctrl):
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    speed, bottom = SPEED.get(process, 1.0), BOTTOM_SHARE.get(process, 0.75)

    # the crossings run a process away from its own temperature
    cooler = CORNER_TEMP.get(process, 25.0) - float(os.environ.get("SIGNOFF_TEMP", CORNER_TEMP.get(process, 25.0)))
    speed *= 1 + SPEED_PER_KELVIN * cooler
    bottom -= BOTTOM_PER_KELVIN * cooler
    share = bottom + (1 - bottom) * (vctrl - VCTRL[0]) / (VCTRL[-1] - VCTRL[0])
    return speed * TOP_GUESS * share / (1 + BANK_UNIT * band)


def crossing():
    """True where the run's temperature or supply is not its corner's own (the `at` rows)."""
    match = re.fullmatch(r"[a-z]+_(n?)(\d+)C_(\d)v(\d+)", os.environ.get("SIGNOFF_CORNER", ""))
    if not match:
        return False
    temp = float(match[2]) * (-1 if match[1] else 1)
    vdd = float(f"{match[3]}.{match[4]}")
    return (abs(float(os.environ.get("SIGNOFF_TEMP", temp)) - temp) > 0.01
            or abs(float(os.environ.get("SIGNOFF_VDD", vdd)) - vdd) > 1e-4)


def plan(bands, sample, supply=True):
    """Points in run order. A mismatch sample needs the mid-window supply runs alone, and
    a crossing, whose rows read the range, overlap and Kvco, none of the supply runs.

    The mid point only scales the supply sensitivity, so the table's tolerance does for it.
    """
    points = []
    for band in bands:
        if not sample:
            grid = VCTRL if band in KVCO_BANDS else (VCTRL[0], VCTRL[-1])
            points += [Point(band, f"v{v:.3f}", v, 1.0, TABLE, expected(band, v)) for v in grid]
        points.append(Point(band, "mid", MID, 1.0, TABLE, expected(band, MID)))
        if supply:
            for tag, step in (("plus", SUPPLY_STEP), ("minus", -SUPPLY_STEP)):
                points.append(Point(band, tag, MID, 1 + step, FINE, expected(band, MID)))
    return points


def oscillator_lines():
    """Bias, converter, ring and buffer on vctrl and b0 to b3, kicked from the balanced point.
    The converter and ring draw their supply through Vosc, which reads their current."""
    return [
        "Ven en 0 {vdd}",
        "Xbias vdd 0 en 0 0 ibias_v2i ibias_buf iref vref bias",
        "Vosc vdd vdd_osc 0",
        "Xv2i vdd_osc 0 vctrl ibias_v2i vtm vtx v2i",
        "Xring vdd_osc 0 vtm vtx b0 b1 b2 b3 op on ring",
        "Xbuf vdd 0 op on ibias_buf clk outbuf",
        "Cclk clk 0 50f",
        # the pump's iref diode and the filter on vref
        "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "Cvref vref 0 2p",
        f"Ikick_op 0 op {KICK}",
        f"Ikick_on on 0 {KICK}",
    ]


def deck(points, vdd, header, netlist, folder, suffix):
    lines = [
        "ring bench",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vctrl vctrl 0 0.6",
        "Vb0 b0 0 0",
        "Vb1 b1 0 0",
        "Vb2 b2 0 0",
        "Vb3 b3 0 0",
        *oscillator_lines(),
        ".options method=trap",
        ".control",
        "set num_threads=1",
    ]
    band_now = None
    for point in points:
        if point.band != band_now:
            for k in range(4):
                lines.append(f"alter Vb{k} dc={vdd * ((point.band >> k) & 1):.6g}")
            band_now = point.band
        step, stop = point.timing()
        lines += [
            f"alter Vctrl dc={point.vctrl:.6g}",
            f"alter Vdd dc={vdd * point.supply:.6g}",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            "let diff = v(op) - v(on)",
            f"wrdata {folder}/{point.name}{suffix}.txt diff v(op) i(Vosc)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(points, vdd, header, netlist, folder, suffix, share=""):
    path = folder / f"ring_sweep{suffix}{share}.sp"
    path.write_text(deck(points, vdd, header, netlist, folder, suffix))
    log = folder / f"ring_sweep{suffix}{share}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode != 0:
        raise BenchError(f"ngspice failed, see {log}")


def simulate_shared(points, vdd, header, netlist, folder, suffix, workers):
    """The points split over up to workers decks, run at once."""
    shares = [points[k::workers] for k in range(workers) if points[k::workers]]
    if len(shares) == 1:
        simulate(points, vdd, header, netlist, folder, suffix)
        return
    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        runs = [pool.submit(simulate, share, vdd, header, netlist, folder, suffix, f"_{k}")
                for k, share in enumerate(shares)]
        for run in runs:
            run.result()


class Retry(Exception):
    def __init__(self, message, point):
        super().__init__(message)
        self.point = point


def point_frequency(folder, point, suffix):
    """Settled frequency of one point, with the swing on op and the mean current of the
    converter and ring over its window."""
    path = folder / f"{point.name}{suffix}.txt"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise BenchError(f"{path}: unexpected shape {data.shape}")
    t, diff, output, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    step, stop = point.timing()
    if t[-1] < stop * 0.999:
        raise BenchError(f"{path}: the run stopped at {t[-1]:.4g} s, before {stop:.4g} s")
    edges = measure.crossings(t, diff, 0.0, "rising")

    # a guess that was off: rerun with the frequency that the window shows
    inside = edges[edges >= point.settle]
    if inside.size < 2 * HALF_CYCLES:
        guess = measure.frequency(inside) if inside.size >= 2 else point.guess / 2
        raise Retry(f"{path}: {inside.size} edges after settling", replace(point, guess=guess))
    f = measure.frequency(inside)
    if 1 / (f * step) < STEPS_PER_CYCLE * 0.999:
        raise Retry(f"{path}: {1 / (f * step):.1f} steps a cycle, fewer than {STEPS_PER_CYCLE}",
                    replace(point, guess=f))

    try:
        reading = measure.settled_frequency(edges, point.settle, stop, TAIL_TAU, point.tolerance)
    except measure.NotSettled as slow:
        raise Retry(f"{path}: {slow}", replace(point, settle_scale=2 * point.settle_scale)) from None
    inside = t >= point.settle
    swing = np.ptp(output[inside])
    mean_current = np.trapezoid(current[inside], t[inside]) / np.ptp(t[inside])
    return reading.value, swing, mean_current


def sweep(points, vdd, header, netlist, folder, workers=1):
    """Settled frequency of every point, with one more run for points whose guess was off
    or that had not settled."""
    simulate_shared(points, vdd, header, netlist, folder, "", workers)
    found, swing, current, again = {}, {}, {}, []
    for point in points:
        key = point.band, point.tag
        try:
            found[key], swing[key], current[key] = point_frequency(folder, point, "")
        except Retry as retry:
            print(f"# {retry}, run again", flush=True)
            again.append(retry.point)
    if again:
        simulate_shared(again, vdd, header, netlist, folder, "_again", workers)
        for point in again:
            key = point.band, point.tag
            try:
                found[key], swing[key], current[key] = point_frequency(folder, point, "_again")
            except Retry as retry:
                raise BenchError(f"{retry} on the second run") from None
    return found, swing, current


def supply_figures(found, bands):
    nominal = np.array([found[b, "mid"] for b in bands])
    plus = np.array([found[b, "plus"] for b in bands])
    minus = np.array([found[b, "minus"] for b in bands])
    return nominal, plus, minus, ringfigures.supply_sensitivity(plus, minus, nominal, SUPPLY_STEP)


def figures(found, bands, supply=True):
    low = np.array([found[b, f"v{VCTRL[0]:.3f}"] for b in bands])
    high = np.array([found[b, f"v{VCTRL[-1]:.3f}"] for b in bands])
    nominal = np.array([found[b, "mid"] for b in bands])
    out = {
        "fmin_mhz": min(low.min(), high.min(), nominal.min()) / 1e6,
        "fmax_mhz": max(low.max(), high.max(), nominal.max()) / 1e6,
    }
    if len(bands) > 1:
        out["overlap_min_pct"] = ringfigures.overlap_pct(low, high).min()
        out["step_max_pct"] = ringfigures.step_pct(nominal).max()
    out["tuning_min_pct"] = ringfigures.tuning_pct(low, high).min()
    if supply:
        out["supply_sens_max"] = ringfigures.worst_magnitude(supply_figures(found, bands)[3])
    out["span_needed"] = ringfigures.span_needed(*RANGE, CORNER_SPREAD, SPAN_MARGIN)
    out["span_available"] = ringfigures.span_available(high[0], low[-1])
    if REACH_BAND in bands:
        out["reach_top_mhz"] = found[REACH_BAND, f"v{VCTRL[-1]:.3f}"] / 1e6
        out["reach_over_range"] = ringfigures.reach_over(found[REACH_BAND, f"v{VCTRL[-1]:.3f}"], RANGE[1])

    swept = [b for b in bands if b in KVCO_BANDS]
    ratios = []
    for b in swept:
        curve = np.array([found[b, f"v{v:.3f}"] for v in VCTRL])
        ratios.append(ringfigures.kvco_ratio(VCTRL, curve))
        slope = ringfigures.kvco(VCTRL, curve)
        for index, tag in ((0, "lo"), (len(VCTRL) // 2 - 1, "mid"), (len(VCTRL) - 2, "hi")):
            out[f"kvco_b{b:02d}_{tag}_mhz_per_v"] = slope[index] / 1e6
        out[f"kvco_b{b:02d}_mid_rel_per_v"] = slope[len(VCTRL) // 2 - 1] / found[b, "mid"]
    if ratios:
        out["kvco_ratio_max"] = max(ratios)
        out["kvco_mid_rel_max_per_v"] = max(out[f"kvco_b{b:02d}_mid_rel_per_v"] for b in swept)
    return out, swept


def write_tables(folder, found, bands, sample, supply=True):
    if supply:
        nominal, plus, minus, sensitivity = supply_figures(found, bands)
        with open(folder / "ring_supply.csv", "w") as csv:
            csv.write("band,f_nominal_hz,f_plus_hz,f_minus_hz,sens_pct_per_pct\n")
            for row in zip(bands, nominal, plus, minus, sensitivity):
                csv.write("{},{:.6e},{:.6e},{:.6e},{:.4f}\n".format(*row))
    if sample:
        return
    with open(folder / "ring_tuning.csv", "w") as csv:
        csv.write("band,vctrl_v,f_hz\n")
        for band in bands:
            rows = [(float(tag[1:]), f) for (b, tag), f in found.items() if b == band and tag.startswith("v")]
            rows.append((MID, found[band, "mid"]))
            for vctrl, f in sorted(rows):
                csv.write(f"{band},{vctrl:.3f},{f:.6e}\n")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"ring bench: {missing} is not set", file=sys.stderr)
        return 2
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    bands = [int(b) for b in os.environ.get("RING_BANDS", "").split(",") if b] or list(BANDS)
    supply = sample or not crossing()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        found, swing, current = sweep(plan(bands, sample, supply), vdd, header, netlist, folder, WORKERS)
        write_tables(folder, found, bands, sample, supply)
        if not supply:
            print("# a crossing of the ranges: no supply runs, so no supply sensitivity")
        if sample:
            print(f"# mismatch sample {os.environ['SIGNOFF_SEED']}: mid-window supply runs alone")
            results = {"supply_sens_max": ringfigures.worst_magnitude(supply_figures(found, bands)[3])}
        else:
            low, high = f"v{VCTRL[0]:.3f}", f"v{VCTRL[-1]:.3f}"
            for band in bands:
                print(f"# band {band}: {found[band, low] / 1e6:.1f} to {found[band, high] / 1e6:.1f} MHz, "
                      f"{found[band, 'mid'] / 1e6:.1f} MHz at {MID} V; op swing {swing[band, low]:.3f} "
                      f"and {swing[band, high]:.3f} V at the window ends")
            results, swept = figures(found, bands, supply)
            results["swing_min_v"] = min(value for (_, tag), value in swing.items() if tag.startswith("v"))

            # converter and ring at mid-window in the band nearest the range's top
            nearest = min(bands, key=lambda b: abs(found[b, "mid"] - RANGE[1]))
            results["osc_power_mw"] = current[nearest, "mid"] * vdd * 1e3
            print(f"# converter and ring draw {results['osc_power_mw']:.3f} mW in band {nearest} at {MID} V, "
                  f"{found[nearest, 'mid'] / 1e6:.1f} MHz")
            if "reach_top_mhz" in results:
                print(f"# band {REACH_BAND} reaches {results['reach_top_mhz']:.1f} MHz at {VCTRL[-1]} V, "
                      f"{results['reach_over_range']:.3f} times {RANGE[1] / 1e6:.0f} MHz")
            print(f"# kvco in 50 mV slices over bands {', '.join(str(b) for b in swept) or 'none'}")
    except (BenchError, measure.MeasureError, ringfigures.FigureError, OSError, ValueError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        if not math.isfinite(value):
            print(f"ring bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
