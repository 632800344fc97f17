#!/usr/bin/env python3
"""Ripple bench: open-loop ring and buffer at 1 GHz with a sine on the supply, on transistors."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from armoredring import jitter, model, spicedata  # noqa: E402
from benches import blocks, ring  # noqa: E402

REF_HZ = 50e6
DIVIDE = 20
TARGET_HZ = DIVIDE * REF_HZ
RIPPLE_V = 20e-3
TIE_HZ = 100e6
FM_HZ = (10e6, 30e6, 100e6, 300e6)

# ripple periods in each measuring window, and the zero-ripple window
PERIODS = {10e6: 1, 30e6: 2, 100e6: 5, 300e6: 10}
FLOOR_WINDOW = 50e-9
FLOOR_LIMIT = 10e-15

# measuring runs
MAX_STEP = 2e-12
RELTOL = 1e-5
LEAD = 2e-9
TAIL = 1.5e-9

# The bank's floating midpoints (about 50 ns) and the buffer's self-bias (about 27 ns)
# take some 300 ns to settle after the ring starts, which would cost 18 minutes a run
# at the measuring step. Each run therefore settles at a coarse step first, with its own
# ripple already on, and the measuring run starts from every node voltage at the end of
# it. 300 ns holds a whole number of periods of every ripple frequency, so the sine
# carries on at the same phase.
SETTLE = 300e-9
SETTLE_STEP = 20e-12
SETTLE_RELTOL = 1e-3

WORKERS = 3


class RippleError(RuntimeError):
    pass


# corner and operating point

def lock_point(corner, oscillator):
    """Band that the controller picks for N = 20, and the vctrl that gives 1 GHz in it."""
    requests = [(band, v, 1.0, blocks.TABLE) for band in blocks.BANDS for v in blocks.WINDOW]
    shares = [requests[k::WORKERS] for k in range(WORKERS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        parts = pool.map(lambda k: oscillator.sweep("corner", f"ends{k}", shares[k]), range(WORKERS))
        ends = {(band, v): f for part in parts for (band, v, _), f in part.items()}
    rows = blocks.band_rows(ends, blocks.BANDS, blocks.WINDOW)
    pick = model.choose({"bands": rows, "window_v": list(blocks.WINDOW), "ref_hz": REF_HZ}, DIVIDE)
    if pick is None:
        raise RippleError(f"no band holds {TARGET_HZ / 1e6:.0f} MHz at {corner.name}")
    band = pick[0]
    found = blocks.add_curves(oscillator, "corner", "curves", ends, {band})
    rows = blocks.band_rows(found, blocks.BANDS, blocks.WINDOW)
    vctrl, f_lock, _ = blocks.lock_point(oscillator, rows[band], TARGET_HZ)
    return band, vctrl, f_lock


# decks

def deck(corner, title, band, vctrl, fm_hz, amplitude, start, whole_divider=False):
    vdd = corner.vdd
    supply = f"sin({vdd:.6g} {amplitude:.6g} {fm_hz:.6g} 0 0 0)" if amplitude else f"{vdd:.6g}"
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"Vdd vdd 0 {supply}",
        *blocks.ripple_circuit(corner, band, vctrl, start, whole_divider),
    ]


def run(corner, name, lines):
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    try:
        spicedata.run_deck(path, corner.folder / f"{name}.log", corner.folder)
    except spicedata.SpiceDataError as error:
        raise RippleError(str(error)) from None


def read_snapshot(path):
    """Node voltages at the last point of an ASCII raw file."""
    try:
        return blocks.read_snapshot(path)
    except blocks.BlocksError as error:
        raise RippleError(str(error)) from None


def ripple_run(corner, name, band, vctrl, fm_hz, amplitude, window):
    """Edges of the ring outputs and of clk over the window after a settled start.

    The ring's edges are its differential crossings, the clock's the crossings of
    half the instantaneous supply, so that the rail the divider switches against
    rides with the ripple too.
    """
    coarse = deck(corner, f"ripple bench {name}, settling", band, vctrl, fm_hz, amplitude, None)
    coarse += [
        f".options method=trap reltol={SETTLE_RELTOL:g}",
        ".control",
        "set num_threads=1",
        f"tran {SETTLE_STEP:.4e} {SETTLE:.4e} {SETTLE - 2 * SETTLE_STEP:.4e} {SETTLE_STEP:.4e}",
        "set filetype=ascii",
        f"write {name}_settled.raw",
        "quit",
        ".endc",
        ".end",
    ]
    run(corner, f"{name}_settle", coarse)
    snapshot = read_snapshot(corner.folder / f"{name}_settled.raw")

    stop = LEAD + window + TAIL
    fine = deck(corner, f"ripple bench {name}", band, vctrl, fm_hz, amplitude, snapshot)
    fine += [
        f".options method=trap reltol={RELTOL:g}",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:.4e} {stop:.4e} 0 {MAX_STEP:.4e}",
        "let diff = v(op) - v(on)",
        "let clock = v(clk) - v(vdd) / 2",
        f"wrdata {name}.txt diff clock",
        "quit",
        ".endc",
        ".end",
    ]
    run(corner, name, fine)
    data = spicedata.read_wrdata(corner.folder / f"{name}.txt", ["diff", "clock"])
    edges = {}
    for label, key in (("ring", "diff"), ("clk", "clock")):
        found = jitter.edge_times(data["time"], data[key])
        edges[label] = found[(found >= LEAD) & (found <= LEAD + window)]
        if edges[label].size < 0.9 * window * TARGET_HZ:
            raise RippleError(f"{name}: {edges[label].size} {label} edges in {window * 1e9:.1f} ns")
    return edges


# figures

def static_gains(corner, oscillator, band, vctrl, f_lock):
    """Ring supply gain and buffer delay sensitivity as the parameter file defines them."""
    gain, _ = blocks.supply_gain(oscillator, band, vctrl, f_lock)
    slope, _ = blocks.buffer_delay(corner, band, vctrl, f_lock)
    return {"ring_supply_gain": gain, "buffer_delay_s_per_v": slope, "vdd_v": corner.vdd}


def fitted_gains(edges, fm_hz, vdd):
    """Ring gain and buffer sensitivity at fm, fitted to the ring's phase and the buffer's delay."""
    f0 = jitter.edges_frequency(edges["ring"])
    phase = jitter.tie_modulation(edges["ring"], fm_hz)
    delay = jitter.delay_modulation(edges["ring"], edges["clk"], fm_hz, 1 / f0)
    gain = phase.amplitude * 2 * math.pi * fm_hz * vdd / RIPPLE_V
    return {"ring_supply_gain": gain, "buffer_delay_s_per_v": delay.amplitude / RIPPLE_V, "vdd_v": vdd}


def main():
    began = time.monotonic()
    try:
        corner = blocks.Corner(os.environ)
        oscillator = blocks.Oscillator(corner)
        band, vctrl, f_lock = lock_point(corner, oscillator)
        print(f"# band {band}, vctrl {vctrl:.5f} V for {f_lock / 1e6:.2f} MHz with the divider at "
              f"{corner.name} ({time.monotonic() - began:.0f} s)", flush=True)

        jobs = {f"fm{fm / 1e6:g}": (fm, RIPPLE_V, PERIODS[fm] / fm) for fm in FM_HZ}
        jobs["floor"] = (TIE_HZ, 0.0, FLOOR_WINDOW)
        # longest first, so that the static gains fill the gap at the end
        order = ["fm10", "fm30", "floor", "fm100", "fm300"]
        seconds = {}

        def step():
            start = time.monotonic()
            result = blocks.supply_transfer(corner, band, vctrl, f_lock)
            seconds["step"] = time.monotonic() - start
            return result

        def work(name):
            start = time.monotonic()
            result = ripple_run(corner, name, band, vctrl, *jobs[name])
            seconds[name] = time.monotonic() - start
            return result

        def gains():
            start = time.monotonic()
            result = static_gains(corner, oscillator, band, vctrl, f_lock)
            seconds["gains"] = time.monotonic() - start
            return result

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            stepped = pool.submit(step)
            futures = {name: pool.submit(work, name) for name in order}
            measured_gains = pool.submit(gains)
            edges = {name: future.result() for name, future in futures.items()}
            static = measured_gains.result()
            transfer, residuals = stepped.result()
    except (RippleError, blocks.BlocksError, ring.BenchError, jitter.JitterError, spicedata.SpiceDataError,
            model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"ripple bench: {error}", file=sys.stderr)
        return 1

    try:
        results = figures(corner, edges, static, transfer, residuals)
    except (RippleError, jitter.JitterError, ValueError) as error:
        print(f"ripple bench: {error}", file=sys.stderr)
        return 1
    for name, value in seconds.items():
        print(f"# {name}: {value:.0f} s")
    results["seconds"] = time.monotonic() - began
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"ripple bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def figures(corner, edges, static, transfer, residuals):
    vdd = corner.vdd
    measured_transfer = dict(static, supply_transfer=transfer)
    out = {}

    # numerical floor with no ripple
    floor = {label: jitter.cycle_to_cycle_rms(edges["floor"][label]) for label in ("ring", "clk")}
    print(f"# floor with no ripple: cycle-to-cycle {floor['clk'] * 1e15:.2f} fs rms at clk, "
          f"{floor['ring'] * 1e15:.2f} fs at the ring outputs, over {FLOOR_WINDOW * 1e9:.0f} ns")
    if not floor["clk"] < FLOOR_LIMIT:
        raise RippleError(f"numerical floor {floor['clk'] * 1e15:.2f} fs is not under {FLOOR_LIMIT * 1e15:.0f} fs")
    out["floor_fs"] = floor["clk"] * 1e15

    # time interval error at 100 MHz
    key = f"fm{TIE_HZ / 1e6:g}"
    tie = {label: jitter.tie_peak_to_peak(edges[key][label], TIE_HZ) for label in ("ring", "clk")}
    static_tie = 2 * model.ripple_tie_amplitude(static, RIPPLE_V, TIE_HZ)
    predicted_tie = 2 * model.ripple_tie_amplitude(measured_transfer, RIPPLE_V, TIE_HZ)
    print(f"# TIE at {TIE_HZ / 1e6:g} MHz: {tie['ring'] * 1e12:.3f} ps peak to peak at the ring outputs, "
          f"{tie['clk'] * 1e12:.3f} ps at clk; model {predicted_tie * 1e12:.3f} ps with the step's transfer, "
          f"{static_tie * 1e12:.3f} ps with the static gains")
    out["tie_pp_ps"] = tie["clk"] * 1e12
    out["tie_ring_pp_ps"] = tie["ring"] * 1e12

    # cycle-to-cycle jitter against the model
    print(f"# static gains: ring {static['ring_supply_gain']:.4f} %/% (fresh operating points at "
          f"{1 - blocks.SUPPLY_STEP:g} and {1 + blocks.SUPPLY_STEP:g} vdd), buffer "
          f"{static['buffer_delay_s_per_v'] * 1e12:.2f} ps/V (supply plateaus)")
    for label in ("ring", "buffer"):
        part = transfer[label]
        poles = ", ".join(f"{size * 1e12:.2f} ps/V at {tau * 1e9:.2f} ns" for size, tau in part["poles"])
        print(f"# supply ramp of {2 * blocks.TRANSFER_SWING * 1e3:g} mV in {blocks.TRANSFER_RISE * 1e9:g} ns, "
              f"{label} edges: {part['delay_s_per_v'] * 1e12:.3f} ps/V at once, "
              f"{part['ramp_per_v'] * 1e3:.4f} ps/ns per V of drift, "
              f"{part['rate_s2_per_v'] * 1e21:.3f} ps per V/ns of slope, "
              f"poles {poles} (fit residual {residuals[label + '_rms_s'] * 1e15:.2f} fs rms)")
    pairs, shape, flat = {}, {}, {}
    for fm in FM_HZ:
        key = f"fm{fm / 1e6:g}"
        clock = edges[key]["clk"]
        f0 = jitter.edges_frequency(clock)
        fit = jitter.period_modulation(clock, fm)
        measured = jitter.cycle_to_cycle_of(fit, f0)
        raw = jitter.cycle_to_cycle_rms(clock)
        predicted = model.ripple_clock_jitter(measured_transfer, f0, RIPPLE_V, fm)
        gain = model.ring_gain(measured_transfer, fm)
        delay = model.buffer_gain(measured_transfer, fm)
        static_predicted = model.ripple_clock_jitter(static, f0, RIPPLE_V, fm)
        fitted = fitted_gains(edges[key], fm, vdd)
        shaped = model.ripple_clock_jitter(fitted, f0, RIPPLE_V, fm)
        pairs[key] = (measured, predicted)
        shape[key] = (measured, shaped)
        flat[key] = (measured, static_predicted)
        noise = fit.residual_rms * math.sqrt(2 / fit.count)
        print(f"# {fm / 1e6:g} MHz: clk at {f0 / 1e6:.2f} MHz, cycle-to-cycle {measured * 1e15:.2f} fs rms "
              f"from the period fit (period swing {fit.amplitude * 1e15:.2f} fs, fit noise {noise * 1e15:.2f} fs; "
              f"{raw * 1e15:.2f} fs from the raw periods); model {predicted * 1e15:.2f} fs, "
              f"{jitter.error_pct(measured, predicted):+.1f} %")
        print(f"# {fm / 1e6:g} MHz: step transfer: ring {abs(gain):.4f} %/% at {np.degrees(np.angle(gain)):+.0f} deg, "
              f"buffer {abs(delay) * 1e12:.2f} ps/V at {np.degrees(np.angle(delay)):+.0f} deg; static gains give "
              f"{static_predicted * 1e15:.2f} fs, {jitter.error_pct(measured, static_predicted):+.1f} %")
        print(f"# {fm / 1e6:g} MHz: gains fitted at fm: ring {fitted['ring_supply_gain']:.4f} %/%, buffer "
              f"{fitted['buffer_delay_s_per_v'] * 1e12:.2f} ps/V; model with them {shaped * 1e15:.2f} fs, "
              f"{jitter.error_pct(measured, shaped):+.1f} %")
        out[f"cc_{fm / 1e6:g}mhz_fs"] = measured * 1e15
        out[f"cc_model_{fm / 1e6:g}mhz_fs"] = predicted * 1e15
        out[f"ring_gain_model_{fm / 1e6:g}mhz"] = abs(gain)
        out[f"ring_gain_{fm / 1e6:g}mhz"] = fitted["ring_supply_gain"]
        out[f"buffer_{fm / 1e6:g}mhz_ps_per_v"] = fitted["buffer_delay_s_per_v"] * 1e12

    worst, error = jitter.worst_error(pairs)
    worst_shape, error_shape = jitter.worst_error(shape)
    worst_flat, error_flat = jitter.worst_error(flat)
    print(f"# worst model error {error:+.1f} % at {worst}; {error_shape:+.1f} % at {worst_shape} with the gains "
          f"fitted at each ripple frequency; {error_flat:+.1f} % at {worst_flat} with the static gains")
    out["fm_error_pct"] = abs(error)
    out["fm_error_fitted_gains_pct"] = abs(error_shape)
    out["fm_error_static_gains_pct"] = abs(error_flat)
    out["ring_supply_gain"] = static["ring_supply_gain"]
    out["buffer_delay_ps_per_v"] = static["buffer_delay_s_per_v"] * 1e12
    return out


if __name__ == "__main__":
    sys.exit(main())
