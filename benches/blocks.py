#!/usr/bin/env python3
"""Block measurements at one corner, the parameters of the phase-domain model."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from armoredring import measure as waveform  # noqa: E402
from armoredring import jitter, ringfigures, spicedata  # noqa: E402
from benches import ring, ringnoise  # noqa: E402

REF_HZ = 50e6
WINDOW = (0.6, 1.25)
MID = 0.925
BANDS = range(16)
DIVIDES = range(10, 21)
LOCK_DIVIDE = 20
CURVE_POINTS = 7
TEMPERATURE_SPLIT = 42.5
TEMPERATURE_ENDS = (-40.0, 125.0)

# reading tolerances of an oscillator point (ring bench): band tables, and points whose
# frequencies are differenced or must hit a target
TABLE = ring.TABLE
FINE = ring.FINE

# ring supply gain and buffer delay
SUPPLY_STEP = 0.01
BUFFER_STEP = 0.02
BUFFER_SETTLE = 60e-9
BUFFER_PATTERN = (0, 1, 0, -1, 0, 1, 0, -1, 0)
BUFFER_PLATEAU = 5e-9
BUFFER_EDGE = 100e-12
BUFFER_GUARD = 0.6e-9
BUFFER_STEPS_PER_CYCLE = 100

# lock point secant
LOCK_TOLERANCE = 5e-4
LOCK_TRIES = 6

# pump noise: a decade-aligned run, fitted over the jitter integration band
NOISE_RUN = (1e4, 1e8)
NOISE_BAND = (1e4, 2.5e7)
NOISE_LOAD = 1e3

FILTER_BAND = (1e4, 1e8)
CONVERTER_HZ = 2e6

# detector drive, as the loop sees it
EDGE = 60e-12
SOURCE_OHM = 200
PFD_STEP = 10e-12
PFD_START = 2e-9
PFD_CYCLES = 2
PFD_TAIL = 3e-9

# wire loads of the top on the oscillator's nets, and the detector's input on fb
TOP_LOADS = {"ibias_v2i": 8e-15, "ibias_buf": 8e-15, "vtm": 5e-15, "vtx": 5e-15,
             "op": 2e-15, "on": 2e-15, "clk": 6e-15}
FB_LOAD = 10e-15
# oscillator lag: vctrl stepped up and back down by LAG_STEP around the lock point
LAG_STEP = 0.05
LAG_TIMES = (80e-9, 160e-9, 240e-9)
LAG_SETTLE = 30e-9
LAG_EDGE = 100e-12
LAG_SOURCE_OHM = 10
LAG_TIME_STEP = 20e-12

# ring supply transfer: a supply ramp across the ripple's peak-to-peak swing
TRANSFER_SWING = 20e-3
TRANSFER_SETTLE = 300e-9
TRANSFER_SETTLE_STEP = 20e-12
TRANSFER_SETTLE_RELTOL = 1e-3
TRANSFER_TIME_STEP = 2e-12
TRANSFER_RELTOL = 1e-5
TRANSFER_LEAD = 2e-9
TRANSFER_BEFORE = 8e-9
TRANSFER_AFTER = 120e-9
TRANSFER_RISE = 3e-9
TRANSFER_POLES = 3
TRANSFER_TAU = (0.2e-9, 250e-9)
SEPARATION = 1.5
REFINED_STARTS = 16

# The divider as its clock sees it: its clock buffer from spice/divider.spice, with the
# ten flops' clock gates on ck as the 90 fF that the divider's comment gives them. Where
# the supply is an ideal source, the rest of the divider reaches the ring and buffer
# through nothing, while its TSPC nodes cost a transient run about three times the time
# (10 ns of the ripple deck at tt_025C_1v80: 63 s with the whole divider and 22 s with
# its input stage; clk's period agreed within 1 ppm and its edges within 2 fs).
DIVIDER_CK_LOAD = 90e-15

# nodes that a source drives in the ripple bench's circuit, left out of a snapshot
DRIVEN = {"vdd", "en", "b0", "b1", "b2", "b3", "n0", "n1", "n2", "n3", "n4", "rst", "preset", "psel0", "psel1"}

# the tile's clock pin, behind the open clock gate as in the top
PIN_LOAD = 50e-15

# ngspice runs at once while measuring, each on one thread
WORKERS = 3


class BlocksError(RuntimeError):
    pass


# fits and readings

def secant(evaluate, known, start, target, tolerance, tries, bounds):
    """x with evaluate(x) within tolerance (relative) of target.

    known holds points already measured, (x, y), of which the last seeds the
    secant together with the first evaluation at start. Returns (x, y, history).
    """
    history = [(float(x), float(y)) for x, y in known]
    if not history:
        raise BlocksError("the secant needs one known point")
    if not target > 0:
        raise BlocksError(f"secant target must be positive, got {target}")
    x = float(start)
    for _ in range(tries):
        if not (bounds[0] <= x <= bounds[1]) or not math.isfinite(x):
            raise BlocksError(f"secant left {bounds[0]} to {bounds[1]} at {x:.6g}")
        y = float(evaluate(x))
        if not math.isfinite(y):
            raise BlocksError(f"secant evaluation at {x:.6g} is not finite")
        history.append((x, y))
        if abs(y / target - 1) <= tolerance:
            return x, y, history
        (x_a, y_a), (x_b, y_b) = history[-2], history[-1]
        if y_b == y_a or x_b == x_a:
            raise BlocksError(f"secant has no slope between {x_a:.6g} and {x_b:.6g}")
        x = x_b + (target - y_b) * (x_b - x_a) / (y_b - y_a)

        # A curve that bends hard near a window end can throw the secant past a root
        # already bracketed; it then takes the chord of the bracket instead.
        below = [point for point in history if point[1] < target]
        above = [point for point in history if point[1] > target]
        if below and above:
            (x_lo, y_lo) = max(below, key=lambda point: point[1])
            (x_hi, y_hi) = min(above, key=lambda point: point[1])
            if not min(x_lo, x_hi) < x < max(x_lo, x_hi):
                x = x_lo + (target - y_lo) * (x_hi - x_lo) / (y_hi - y_lo)
    raise BlocksError(f"secant did not reach {target:.6g} within {tries} tries: {history}")


def crossing_point(x, y, target):
    """First x at which the tabulated y reaches target, linearly interpolated."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise BlocksError("a curve needs two or more matching points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BlocksError("a curve holds a non-finite point")
    if np.any(np.diff(x) <= 0):
        raise BlocksError("a curve's abscissa must rise strictly")
    above = y >= target
    if above[0]:
        if y[0] == target:
            return float(x[0])
        raise BlocksError(f"the curve starts above {target:.6g}")
    index = np.flatnonzero(above)
    if not index.size:
        raise BlocksError(f"the curve never reaches {target:.6g}")
    k = index[0]
    return float(x[k - 1] + (target - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1]))


def worst_mismatch(up, down):
    """Largest |up - down| in percent of their mean, and the index where it falls."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or not up.size:
        raise BlocksError("up and down currents must be matching non-empty lists")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise BlocksError("a pump current is not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise BlocksError("a pump current is not positive: wrong sign or source off")
    mismatch = 200 * np.abs(up - down) / (up + down)
    index = int(np.argmax(mismatch))
    return index, float(mismatch[index])


def fit_white_flicker(frequency, density):
    """White and flicker coefficients of S(f) = white + flicker / f.

    The fit weights every point by its own density, so the flicker corner is
    found as well as the floor.
    """
    f, s = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 3:
        raise BlocksError("a noise fit needs three or more matching points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise BlocksError("a noise density is not finite")
    if np.any(f <= 0) or np.any(s <= 0):
        raise BlocksError("noise frequencies and densities must be positive")
    rows = np.column_stack([1 / s, 1 / (f * s)])
    scale = np.linalg.norm(rows, axis=0)
    solution, _ = optimize.nnls(rows / scale, np.ones_like(s))
    white, flicker = solution / scale
    if not white > 0:
        raise BlocksError(f"noise does not fit white plus flicker: {white:.3g}, {flicker:.3g}")
    error = np.abs((white + flicker / f) / s - 1).max()
    if error > 0.25:
        raise BlocksError(f"white plus flicker misses the density by {100 * error:.0f} %")
    return float(white), float(flicker)


def fit_filter(frequency, zero, current):
    """R, C1 and C2 of the loop filter driven by 1 V on vctrl.

    zero is the complex voltage on the node between R and C1, current the
    complex current into vctrl. C1 and C2 come from I = s (C2 + C1 Vz), then R
    from the charge that C1 takes through it, (1 - Vz) / R = s C1 Vz.
    """
    f = np.asarray(frequency, dtype=float)
    zero, current = np.asarray(zero, dtype=complex), np.asarray(current, dtype=complex)
    if f.ndim != 1 or f.shape != zero.shape or f.shape != current.shape or f.size < 3:
        raise BlocksError("a filter fit needs three or more matching points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(zero)) and np.all(np.isfinite(current))):
        raise BlocksError("a filter response is not finite")
    if np.any(f <= 0):
        raise BlocksError("filter frequencies must be positive")
    s = 2j * np.pi * f
    rows = np.column_stack([s, s * zero])
    rows = np.vstack([rows.real, rows.imag])
    (c2, c1), *_ = np.linalg.lstsq(rows, np.concatenate([current.real, current.imag]), rcond=None)
    if not (c1 > 0 and c2 > 0):
        raise BlocksError(f"filter capacitances are not positive: C1 {c1:.3g}, C2 {c2:.3g}")
    drop = s * c1 * zero
    resistance = float(np.real(np.vdot(drop, 1 - zero) / np.vdot(drop, drop)))
    if not resistance > 0:
        raise BlocksError(f"filter resistance is not positive: {resistance:.3g}")
    model = s * (c2 + c1 / (1 + s * resistance * c1))
    error = np.abs(model / current - 1).max()
    if error > 0.05:
        raise BlocksError(f"the RC model misses the filter's current by {100 * error:.1f} %")
    return resistance, float(c1), float(c2)


def pulses(t, v, level):
    """Start and width of every complete high pulse of v about level."""
    rising = waveform.crossings(t, v, level, "rising")
    falling = waveform.crossings(t, v, level, "falling")
    starts, widths = [], []
    for start in rising:
        later = falling[falling > start]
        if later.size:
            starts.append(start)
            widths.append(later[0] - start)
    return np.array(starts), np.array(widths)


def reset_pulse(t, up, down, level, after):
    """Mean width of the up and down pulses that start after the given time.

    With aligned inputs both outputs pulse once a cycle for the detector's reset
    time, so a missing or extra pulse on either side raises.
    """
    widths = {}
    for name, v in (("up", up), ("down", down)):
        starts, width = pulses(t, v, level)
        widths[name] = width[starts > after]
        if widths[name].size < 2:
            raise BlocksError(f"{name} shows {widths[name].size} complete pulses after {after:.3g} s, need two")
    if widths["up"].size != widths["down"].size:
        raise BlocksError(f"{widths['up'].size} up pulses against {widths['down'].size} down pulses")
    return float(np.mean(np.concatenate([widths["up"], widths["down"]]))), widths


def edge_delay(reference, edges, period):
    """Mean delay from each reference edge to the next edge, within one period."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size < 2 or edges.size < 2:
        raise BlocksError("a delay needs two or more edges on each side")
    if not period > 0:
        raise BlocksError(f"period must be positive, got {period}")
    delays = []
    for edge in reference:
        later = edges[edges > edge]
        if later.size:
            delays.append(later[0] - edge)
    delays = np.array(delays)
    if delays.size < 2 or np.any(delays > period * 1.05):
        raise BlocksError("edges missing between the reference edges")
    return float(np.mean(delays))


def plateau_delays(reference, edges, plateaus, guard, period):
    """Mean delay on every supply plateau, as (middle time, supply, delay) arrays.

    plateaus holds (start, stop, supply); edges within guard of a step are left out.
    """
    reference, edges = np.asarray(reference, dtype=float), np.asarray(edges, dtype=float)
    rows = []
    for start, stop, supply in plateaus:
        inside = reference[(reference >= start + guard) & (reference <= stop - period)]
        if inside.size < 2:
            raise BlocksError(f"{inside.size} reference edges on the plateau {start:.4g} to {stop:.4g} s")
        following = edges[(edges > inside[0]) & (edges <= stop)]
        rows.append((0.5 * (start + stop), supply, edge_delay(inside, following, period)))
    return tuple(np.array(column) for column in zip(*rows))


def delay_slope(supplies, delays, times, period):
    """Delay change per volt of supply, fitted with a linear drift in time.

    A delay that wrapped past a period against the first one is unwrapped, so
    the pairing of edges stays the same at every supply.
    """
    supplies, delays, times = (np.asarray(x, dtype=float) for x in (supplies, delays, times))
    if supplies.ndim != 1 or supplies.shape != delays.shape or supplies.shape != times.shape or supplies.size < 3:
        raise BlocksError("a slope needs three or more matching points")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(delays)) and np.all(np.isfinite(times))):
        raise BlocksError("a delay, time or supply is not finite")
    if np.ptp(supplies) <= 0:
        raise BlocksError("supplies must differ")
    unwrapped = delays - period * np.round((delays - delays[0]) / period)
    rows = np.column_stack([np.ones_like(supplies), supplies - supplies.mean(), times - times.mean()])
    (_, slope, _), *_ = np.linalg.lstsq(rows, unwrapped, rcond=None)
    return float(slope)


def ramp_columns(after, rise, taus, ramp, slope):
    """Responses to a supply ramp of unit height and length rise, starting at after = 0.

    One column a term of H(s) = d + r / s + k s + sum b_i / (1 + s tau_i): d, r, k, then
    each pole. The k term moves the edges only while the supply slews, so the supply
    must ramp over a few cycles rather than step for the fit to see it.
    """
    during = (after > 0) & (after < rise)
    done = after >= rise
    held = np.clip(after, 0, rise)
    columns = [held / rise]
    if ramp:
        columns.append(np.where(done, after - rise / 2, held ** 2 / (2 * rise)))
    if slope:
        columns.append(during / rise)
    for tau in taus:
        late = np.clip(after - rise, 0, None)
        rising = (held + tau * np.expm1(-held / tau)) / rise
        falling = 1 - tau / rise * (np.exp(-late / tau) - np.exp(-np.clip(after, 0, None) / tau))
        columns.append(np.where(done, falling, np.where(during, rising, 0.0)))
    return columns


def fit_step(times, values, start, rise, step_v, baseline, ramp, slope, poles=TRANSFER_POLES, bounds=TRANSFER_TAU):
    """Transfer from the supply to values, fitted to their response to a supply ramp.

    The supply ramps by step_v over rise from start. values are fitted as the given
    baseline columns plus the ramp's response through H(s) = d + r / s + k s +
    sum b_i / (1 + s tau_i), with no r term unless ramp is true and no k term unless
    slope is true. The time constants are searched on a grid, the best starts are
    refined, and the rest is solved linearly at each trial. Returns
    ({"delay_s_per_v": d, "ramp_per_v": r, "rate_s2_per_v": k, "poles": [[b_i, tau_i], ...]},
    residual rms).
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise BlocksError("a step fit needs matching times and values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BlocksError("a step fit's time or value is not finite")
    if not (math.isfinite(step_v) and step_v != 0):
        raise BlocksError(f"the supply step must be finite and non-zero, got {step_v}")
    if not rise > 0:
        raise BlocksError(f"the supply ramp must take some time, got {rise}")
    after = times - start
    before = int(np.count_nonzero(after <= 0))
    wanted = len(baseline) + 1 + int(ramp) + int(slope) + poles
    if before < 2 * len(baseline) or after.size - before < 4 * wanted:
        raise BlocksError(f"{before} points before the step and {after.size - before} after are too few")
    base = [np.asarray(column, dtype=float) for column in baseline]

    def solve(log_taus):
        rows = np.column_stack(base + ramp_columns(after, rise, np.exp(log_taus), ramp, slope))
        # columns are scaled, because a ramp in seconds and a count differ by 1e9
        norms = np.linalg.norm(rows, axis=0)
        if not np.all(norms > 0):
            raise BlocksError("a term of the step fit has no point to act on, such as no edge during the ramp")
        solution, *_ = np.linalg.lstsq(rows / norms, values, rcond=None)
        return solution / norms, values - rows @ (solution / norms)

    low, high = np.log(bounds[0]), np.log(min(bounds[1], float(np.max(after))))
    grid = np.linspace(low, high, 24)
    starts = [np.array(chosen) for chosen in _tau_grid(grid, poles)]
    ranked = sorted(starts, key=lambda trial: float(np.sum(solve(trial)[1] ** 2)))

    # Two poles that meet leave a pair of huge terms that cancel, so the refinement
    # keeps each time constant at least SEPARATION times the one below it.
    def spread(q):
        return np.cumsum(np.concatenate([q[:1], np.log(SEPARATION + np.exp(q[1:]))]))

    top = np.log(np.exp(high - low) - SEPARATION) if poles > 1 else high
    refined = []
    for trial in ranked[:REFINED_STARTS]:
        first = np.concatenate([trial[:1], np.log(np.clip(np.exp(np.diff(trial)) - SEPARATION, 1e-3, None))])
        # residuals in picoseconds keep the solver's tolerances meaningful
        refined.append(optimize.least_squares(
            lambda q: solve(spread(q))[1] / 1e-12, first,
            bounds=([low] + [-8.0] * (poles - 1), [high] + [top] * (poles - 1)), ftol=1e-12, xtol=1e-12, gtol=1e-12))
    taus = np.exp(spread(min(refined, key=lambda result: result.cost).x))
    solution, residual = solve(np.log(taus))
    terms = list(solution[len(base):] / step_v)
    delay = terms.pop(0)
    ramp_term = terms.pop(0) if ramp else 0.0
    rate = terms.pop(0) if slope else 0.0
    return {
        "delay_s_per_v": float(delay),
        "ramp_per_v": float(ramp_term),
        "rate_s2_per_v": float(rate),
        "poles": [[float(b), float(tau)] for b, tau in zip(terms, taus)],
    }, float(np.sqrt(np.mean(residual ** 2)))


def _tau_grid(grid, poles):
    """Every set of poles from the grid, each more than one and a half steps above the one before."""
    if poles == 0:
        return [[]]
    sets = [[x] for x in grid]
    for _ in range(poles - 1):
        sets = [chosen + [x] for chosen in sets for x in grid if x > chosen[-1] + 1.5 * (grid[1] - grid[0])]
    return sets


def band_rows(found, bands, voltages):
    """Tuning table rows in band order from {(band, vctrl): f}."""
    rows = []
    for band in bands:
        points = sorted((v, f) for (b, v), f in found.items() if b == band)
        if not points:
            raise BlocksError(f"band {band} was not measured")
        volts = [v for v, _ in points]
        if any(v not in volts for v in voltages):
            raise BlocksError(f"band {band} lacks a window end")
        if any(not (f > 0 and math.isfinite(f)) for _, f in points):
            raise BlocksError(f"band {band} holds a frequency that is not positive")
        rows.append({"band": band, "vctrl_v": volts, "f_hz": [f for _, f in points]})
    return rows


def subcircuit_bodies(text):
    """{name: sorted element lines} of every subcircuit, comments and spacing dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    bodies, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            bodies[current] = [" ".join(words[2:])]
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(" ".join(words))
    return {name: sorted(body) for name, body in bodies.items()}


def ring_source(netlist_text, schematic_text):
    """'schematic' when every subcircuit of the ring's schematic is in the netlist unchanged."""
    schematic = subcircuit_bodies(schematic_text)
    if "ring" not in schematic:
        raise BlocksError("the ring's schematic defines no ring subcircuit")
    netlist = subcircuit_bodies(netlist_text)
    if "ring" not in netlist:
        raise BlocksError("the bench's netlist holds no ring")
    same = all(netlist.get(name) == body for name, body in schematic.items())
    return "schematic" if same else "extracted"


# decks

class Corner:
    def __init__(self, env):
        try:
            self.folder = Path(env["SIGNOFF_DIR"]).resolve()
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.name = env["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise BlocksError(f"{missing} is not set") from None
        self.folder.mkdir(parents=True, exist_ok=True)
        self.other_temp = TEMPERATURE_ENDS[0] if self.temp > TEMPERATURE_SPLIT else TEMPERATURE_ENDS[1]
        self.seconds = {}

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            return spicedata.run_deck(deck, self.folder / f"{name}.log", self.folder)
        except spicedata.SpiceDataError as error:
            raise BlocksError(str(error)) from None

    def start(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", "Vdd vdd 0 {vdd}"]

    def timed(self, piece, work, *args):
        began = time.monotonic()
        result = work(*args)
        self.seconds[piece] = self.seconds.get(piece, 0.0) + time.monotonic() - began
        return result


def held_at_start(name, node, other, ohm, vdd):
    """node tied to other through ohm by a switch that opens 1 ps into the run, so that the
    operating point sees it held."""
    return [f"V{name}_control {name}_control 0 pwl(0 {vdd:g} 1p 0)",
            f"S{name} {node} {other} {name}_control 0 {name}_switch",
            f".model {name}_switch sw vt={vdd / 2:g} vh=0 ron={ohm:g} roff=1e15"]


def clk_hold(vdd, ground="0"):
    """clk pulled to ground through 100 Ohm for the first picosecond.

    With the ring balanced at the operating point the buffer leaves clk at its driver's
    switching point. With a two-stage buffer that was tried, that point at ff_n40C_1v89 with
    the divider or the clock gate on clk defeated gmin and source stepping, and ngspice fell
    back to a transient operating point, which drops every .ic and, on the whole top, did
    not finish in 90 minutes.
    """
    return held_at_start("clk_hold", "clk", ground, 100, vdd)


def code_lines(prefix, value, width, vdd):
    return [f"V{prefix}{k} {prefix}{k} 0 {vdd * ((value >> k) & 1):g}" for k in range(width)]


def code_alters(prefix, value, width, vdd):
    return [f"alter V{prefix}{k} dc = {vdd * ((value >> k) & 1):g}" for k in range(width)]


def bias_loads():
    """The bias's outputs into copies of their receivers' diodes."""
    return [
        "XMload_v2i ibias_v2i ibias_v2i 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "XMload_buf ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Cvref vref 0 2p",
    ]


# oscillator

def divider_input(supply):
    """The divider's clock input stage on clk, from supply, with its flops as a load."""
    stage = []
    for line in (ROOT / "spice" / "divider.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in ("xck0", "xck1"):
            nodes = {"clk": "clk", "ckb": "divider_ckb", "ck": "divider_ck", "vdd": supply, "vss": "0"}
            try:
                stage.append(" ".join([f"Xdivider_{words[0][1:].lower()}", *(nodes[w] for w in words[1:5]),
                                       *words[5:]]))
            except KeyError as error:
                raise BlocksError(f"spice/divider.spice: '{line}' has an unknown node {error}") from None
    if len(stage) != 2:
        raise BlocksError(f"spice/divider.spice: found {len(stage)} of the two clock buffer lines Xck0 and Xck1")
    return stage + [f"Cdivider_ck divider_ck 0 {DIVIDER_CK_LOAD:g}"]


class Oscillator:
    """The ring bench's sweep, with the top's wire loads and, at the lock point, the divider.

    ring.sweep includes a header and a netlist by name, so the wire loads, the divider
    and, for the other end of the temperature range, a later .temp go in wrapper files
    of our own in their place. The divider's TSPC nodes make every operating point
    need source stepping, and it took a table point from 1.2 to 4.6 s, so the tables
    run with the buffer's clock-pin load alone and the lock point runs with the
    divider. The notes give the frequency that the divider moves at the lock point.
    Transient runs that time the ring take the divider's input stage alone ("input").
    vctrl comes straight from a source, because the converter's input draws no DC
    current, so the filter's R would move no point of a static table.
    """

    def __init__(self, corner):
        self.corner = corner
        wires = [f"Cw_{net} {net} 0 {value:g}" for net, value in TOP_LOADS.items()]
        divider = [*[f"Vdivide_n{k} n{k} 0 {corner.vdd * ((LOCK_DIVIDE >> k) & 1):g}" for k in range(5)],
                   "Vdivide_rst rst 0 0",
                   "Xdivider vdd 0 clk n0 n1 n2 n3 n4 rst fb divider",
                   f"Cfb fb 0 {FB_LOAD:g}"]
        self.netlists = {}
        for name, lines in (("wires", wires), ("divider", wires + divider),
                            ("input", wires + divider_input("vdd"))):
            path = corner.folder / f"oscillator_{name}.spice"
            path.write_text("\n".join([f".include {corner.netlist}", *lines]) + "\n")
            self.netlists[name] = str(path)
        other = corner.folder / "header_other_temp.spice"
        other.write_text(f".include {corner.header}\n.temp {corner.other_temp:g}\n")
        self.headers = {"corner": corner.header, "other": str(other)}

    def sweep(self, table, name, requests, guesses=None, load="wires"):
        """{(band, vctrl, supply): f} for (band, vctrl, supply, tolerance) requests."""
        folder = self.corner.folder / name
        folder.mkdir(exist_ok=True)
        points, keys = [], {}
        for band, vctrl, supply, tolerance in requests:
            guess = (guesses or {}).get((band, vctrl)) or ring.expected(band, vctrl)
            tag = f"v{vctrl:.5f}_s{supply:.3f}"
            points.append(ring.Point(band, tag, vctrl, supply, tolerance, guess))
            keys[band, tag] = (band, vctrl, supply)
        try:
            found, *_ = ring.sweep(points, self.corner.vdd, self.headers[table], self.netlists[load], folder)
        except (ring.BenchError, waveform.MeasureError, OSError, ValueError) as error:
            raise BlocksError(f"oscillator sweep {name}: {error}") from None
        return {keys[key]: f for key, f in found.items()}


def window_ends(oscillator, table, name, guesses=None, load="wires"):
    requests = [(band, v, 1.0, TABLE) for band in BANDS for v in WINDOW]
    found = oscillator.sweep(table, name, requests, guesses, load)
    return {(band, v): f for (band, v, _), f in found.items()}


def curve_voltages():
    return [round(float(v), 6) for v in np.linspace(*WINDOW, CURVE_POINTS)]


def add_curves(oscillator, table, name, found, bands):
    """found with the inner points of every given band added.

    Each point's time step comes from a straight line between its band's window
    ends, close enough that no point needs a second run.
    """
    inner = [v for v in curve_voltages() if v not in WINDOW]
    requests = [(band, v, 1.0, TABLE) for band in sorted(bands) for v in inner]
    if not requests:
        return found
    guesses = {(band, v): float(np.interp(v, WINDOW, [found[band, end] for end in WINDOW]))
               for band, v, _, _ in requests}
    measured = oscillator.sweep(table, name, requests, guesses)
    found = dict(found)
    found.update({(band, v): f for (band, v, _), f in measured.items()})
    return found


def more_curves(env, data, bands, name, beyond=None):
    """data with the inner curve points measured for more bands, {table: bands} with table
    "corner" or "other", and the corner's points beyond the window in beyond, {band: [vctrl]},
    beside the points that it holds."""
    corner = Corner(env)
    oscillator = Oscillator(corner)
    data = dict(data)
    if beyond:
        found = {(row["band"], v): f for row in data["bands"] for v, f in zip(row["vctrl_v"], row["f_hz"])}
        requests = [(band, v, 1.0, TABLE) for band in sorted(beyond) for v in beyond[band]]
        guesses = {}
        for band, v, _, _ in requests:
            row = data["bands"][band]
            end = -1 if v > row["vctrl_v"][-1] else 0
            other = -2 if end == -1 else 1
            slope = (row["f_hz"][end] - row["f_hz"][other]) / (row["vctrl_v"][end] - row["vctrl_v"][other])
            guesses[band, v] = row["f_hz"][end] + slope * (v - row["vctrl_v"][end])
        measured = corner.timed("more curves", oscillator.sweep, "corner", f"{name}_beyond", requests, guesses)
        found.update({(band, v): f for (band, v, _), f in measured.items()})
        data["bands"] = band_rows(found, BANDS, WINDOW)
    for table, key in (("corner", "bands"), ("other", "bands_other_temp")):
        wanted = sorted(bands.get(table, ()))
        if not wanted:
            continue
        found = {(row["band"], v): f for row in data[key] for v, f in zip(row["vctrl_v"], row["f_hz"])}
        found = corner.timed("more curves", add_curves, oscillator, table, f"{name}_{table}", found, wanted)
        data[key] = band_rows(found, BANDS, WINDOW)
    return data, corner.seconds.get("more curves", 0.0)


def bands_in_use(model, data, table):
    picks = {}
    for divide in DIVIDES:
        picked = model.choose(data, divide, table=table)
        if picked is not None:
            picks[divide] = picked
    return picks


def lock_point(oscillator, row, target, load="divider"):
    """vctrl for the target frequency in one band, by a secant from the tuning curve."""
    vctrl, f = np.array(row["vctrl_v"]), np.array(row["f_hz"])
    start = crossing_point(vctrl, f, target)
    seed = int(np.argmin(np.abs(vctrl - start)))
    counter = iter(range(LOCK_TRIES + 1))

    def evaluate(v):
        found = oscillator.sweep("corner", f"lock{next(counter)}", [(row["band"], v, 1.0, FINE)],
                                 {(row["band"], v): target}, load)
        return found[row["band"], v, 1.0]

    return secant(evaluate, [(vctrl[seed], f[seed])], start, target, LOCK_TOLERANCE, LOCK_TRIES, WINDOW)


def supply_gain(oscillator, band, vctrl, target):
    requests = [(band, vctrl, supply, FINE) for supply in (1.0, 1 + SUPPLY_STEP, 1 - SUPPLY_STEP)]
    found = oscillator.sweep("corner", "supply", requests, {(band, vctrl): target}, "divider")
    nominal, plus, minus = (found[band, vctrl, s] for s in (1.0, 1 + SUPPLY_STEP, 1 - SUPPLY_STEP))
    alone = oscillator.sweep("corner", "no_divider", requests[:1], {(band, vctrl): target})[band, vctrl, 1.0]
    gain = float(ringfigures.supply_sensitivity(plus, minus, nominal, SUPPLY_STEP)[0])
    return gain, (nominal / alone - 1) * 1e6


def oscillator_lag(corner, oscillator, band, vctrl):
    """Lag of the oscillator's phase behind a vctrl step, the mean of a step up and one down.

    The converter's tail lines follow vctrl through its diodes, which are a fraction of
    the tails whose gates hang on them, so the frequency settles over 15 to 20 ns. The ring's
    own outputs are timed, because the buffer's self-bias drifts over the first 60 ns.
    """
    up, down, stop = LAG_TIMES
    low, high = vctrl - LAG_STEP / 2, vctrl + LAG_STEP / 2
    bits = [f"Vb{k} b{k} 0 {corner.vdd * ((band >> k) & 1):g}" for k in range(4)]
    lines = [
        "oscillator lag behind a vctrl step",
        f".include {corner.header}",
        f".include {oscillator.netlists['input']}",
        "Vdd vdd 0 {vdd}",
        f"Vctrl vctrl_source 0 PWL(0 {low:.6g} {up:.6e} {low:.6g} {up + LAG_EDGE:.6e} {high:.6g} "
        f"{down:.6e} {high:.6g} {down + LAG_EDGE:.6e} {low:.6g})",
        f"Rctrl vctrl_source vctrl {LAG_SOURCE_OHM}",
        *bits,
        *ring.oscillator_lines(),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {LAG_TIME_STEP:.4e} {stop:.4e} 0 {LAG_TIME_STEP:.4e}",
        "let diff = v(op) - v(on)",
        f"wrdata {corner.folder}/lag.txt diff",
        "quit",
        ".endc",
        ".end",
    ]
    corner.run("lag", lines)
    data = spicedata.read_wrdata(corner.folder / "lag.txt", ["diff"])
    edges = waveform.crossings(data["time"], data["diff"], 0.0, "rising")
    lags = [
        waveform.step_lag(edges, up + LAG_EDGE / 2, (LAG_SETTLE, up), (up + LAG_SETTLE, down)),
        waveform.step_lag(edges, down + LAG_EDGE / 2, (up + LAG_SETTLE, down), (down + LAG_SETTLE, stop)),
    ]
    if not all(0 < lag < LAG_SETTLE for lag in lags):
        raise BlocksError(f"oscillator lag of {lags[0] * 1e9:.2f} and {lags[1] * 1e9:.2f} ns "
                          f"after the steps up and down, outside 0 to {LAG_SETTLE * 1e9:.0f} ns")
    return float(np.mean(lags)), lags


# output buffer

def buffer_delay(corner, band, vctrl, f_lock):
    """Delay from the ring's differential crossing to clk, against the buffer's own supply.

    The buffer's driver is AC-coupled and self-biased with a corner near 8 MHz, so
    its delay drifts for about 60 ns after the ring starts. The buffer's supply is
    therefore stepped through plateaus once that has settled, and the fit takes
    out what drift is left. The steps are faster than the self-bias, as ripple is.
    """
    vdd = corner.vdd
    period = 1 / f_lock
    step = period / BUFFER_STEPS_PER_CYCLE
    plateaus, points = [], [f"0 {vdd:.6g}"]
    time_now = BUFFER_SETTLE
    for level in BUFFER_PATTERN:
        supply = vdd * (1 + level * BUFFER_STEP)
        points += [f"{time_now + BUFFER_EDGE:.6e} {supply:.6g}", f"{time_now + BUFFER_PLATEAU:.6e} {supply:.6g}"]
        plateaus.append((time_now, time_now + BUFFER_PLATEAU, supply))
        time_now += BUFFER_PLATEAU
    lines = corner.start("output buffer delay against its supply")
    lines += [
        f"Vbuffer vbuf 0 pwl({' '.join(points)})",
        "Vctrl vctrl 0 " + f"{vctrl:.6g}",
        "Ven en 0 {vdd}",
        *code_lines("b", band, 4, vdd),
        "Xbias vdd 0 en 0 0 ibias_v2i ibias_buf iref vref bias",
        "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "Cvref vref 0 2p",
        "Xv2i vdd 0 vctrl ibias_v2i vtm vtx v2i",
        "Xring vdd 0 vtm vtx b0 b1 b2 b3 op on ring",
        "Xbuf vbuf 0 op on ibias_buf clk outbuf",
        *divider_input("vbuf"),
        "Xclkgate vbuf 0 clk en clk_out clkgate",
        f"Cpin clk_out 0 {PIN_LOAD:g}",
        *[f"Cw_{net} {net} 0 {value:g}" for net, value in TOP_LOADS.items()],
        ".ic v(xring.n1p)={vdd-0.45} v(xring.n1n)={vdd-0.15} v(xring.n2p)={vdd-0.3}"
        " v(xring.n2n)={vdd-0.3} v(op)={vdd-0.15} v(on)={vdd-0.45}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4e} {time_now:.4e} {BUFFER_SETTLE - 2 * period:.4e} {step:.4e}",
        "let diff = v(op) - v(on)",
        "wrdata buffer.txt diff v(clk) v(vbuf)",
        "quit",
        ".endc",
        ".end",
    ]
    corner.run("buffer", lines)

    data = spicedata.read_wrdata(corner.folder / "buffer.txt", ["diff", "clk", "vbuf"])
    t = data["time"]
    rising = waveform.crossings(t, data["diff"], 0.0, "rising")
    clk = waveform.crossings(t, data["clk"] - data["vbuf"] / 2, 0.0, "rising")
    times, supplies, delays = plateau_delays(rising, clk, plateaus, BUFFER_GUARD, period)
    return delay_slope(supplies, delays, times, period), list(map(float, delays))


# ring supply transfer

def top_wire_loads(nets):
    """The top's estimated wire loads on the given nets, from spice/pll.spice."""
    loads = {}
    for line in (ROOT / "spice" / "pll.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[2] == "vss" and words[1] in nets:
            loads[words[1]] = words[3]
    missing = sorted(set(nets) - set(loads))
    if missing:
        raise BlocksError(f"spice/pll.spice has no wire load on {', '.join(missing)}")
    return loads


def ripple_circuit(corner, band, vctrl, start, whole_divider=False):
    """Open-loop oscillator of the ripple bench: bias, the filter holding vctrl, converter,
    ring, buffer and divider, with the top's wire loads, but no supply source.

    start maps nodes to voltages taken from a settled run; with None the ring is kicked
    from a fixed state and vctrl set on the filter's capacitors. The divider is its input
    stage alone, which is all of it that an ideal supply lets reach the ring and buffer;
    a deck whose supply has an impedance asks for the whole divider, whose current
    then moves the rail.
    """
    vdd = corner.vdd
    nets = ["ibias_v2i", "ibias_buf", "iref", "vref", "vtm", "vtx", "op", "on", "clk", "vctrl"]
    loads = top_wire_loads(nets + ["fb"] if whole_divider else nets)
    divider = (["Xdivider vdd 0 clk n0 n1 n2 n3 n4 rst fb divider", f"Cfb fb 0 {FB_LOAD:g}"] if whole_divider
               else divider_input("vdd"))
    lines = [
        "Ven en 0 {vdd}",
        "Vpsel0 psel0 0 0",
        "Vpsel1 psel1 0 0",
        *code_lines("b", band, 4, vdd),
        *code_lines("n", LOCK_DIVIDE, 5, vdd),
        "Vrst rst 0 0",
        "Vpreset preset 0 0",
        "Xbias vdd 0 en psel0 psel1 ibias_v2i ibias_buf iref vref bias",
        # the pump's iref diode
        "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "Xlpf vdd 0 vctrl preset vref lpf",
        "Xv2i vdd 0 vctrl ibias_v2i vtm vtx v2i",
        "Xring vdd 0 vtm vtx b0 b1 b2 b3 op on ring",
        "Xbuf vdd 0 op on ibias_buf clk outbuf",
        *divider,
        "Xclkgate vdd 0 clk en clk_out clkgate",
        f"Cpin clk_out 0 {PIN_LOAD:g}",
        *[f"Cw_{net} {net} 0 {value}" for net, value in loads.items()],
    ]
    if start is None:
        return lines + [
            f".ic v(vctrl)={vctrl:.6g} v(xlpf.zero)={vctrl:.6g}",
            ".ic v(xring.n1p)={vdd-0.45} v(xring.n1n)={vdd-0.15} v(xring.n2p)={vdd-0.3}"
            " v(xring.n2n)={vdd-0.3} v(op)={vdd-0.15} v(on)={vdd-0.45}",
        ]
    return lines + [f".ic v({node})={value:.10g}" for node, value in start.items()]


def read_snapshot(path):
    """Node voltages at the last point of an ASCII raw file, driven nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise BlocksError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BlocksError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1:3] for line in lines[names_at:names_at + variables]]
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (variables + 1) or points < 1 or len(names) != variables:
        raise BlocksError(f"{path}: {len(tokens)} values for {points} points of {variables} variables")
    last = tokens[-variables:]
    snapshot = {}
    for (name, kind), token in zip(names, last):
        if kind != "voltage" or not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if node in DRIVEN:
            continue
        value = float(token)
        if not math.isfinite(value):
            raise BlocksError(f"{path}: {name} is not finite")
        snapshot[node] = value
    if "vctrl" not in snapshot or "xring.n1p" not in snapshot:
        raise BlocksError(f"{path}: the snapshot lacks the ring or vctrl")
    return snapshot


def supply_transfer(corner, band, vctrl, f_lock):
    """Edge response of the ring and the buffer to a supply step, as fitted transfers per volt.

    The supply ramps from the bottom to the top of the ripple's swing, so that the fit
    sees the chord that ripple sees. Ripple reaches the tail lines and vctrl through
    capacitance above the bias filters' pole, so the ring's gain from 10 to 300 MHz is
    many times the gain of fresh operating points, and turns in phase. The run settles
    at a coarse step first, as the ripple bench's runs do, and starts the fine run from
    that state. The ramp takes three cycles, because the buffer's delay also follows the
    supply's slope, which a sharp step shows to no edge. The ring's fit has no slope
    term, since three edges on the ramp cannot tell it from its fastest pole.
    """
    low, high = corner.vdd - TRANSFER_SWING, corner.vdd + TRANSFER_SWING
    head = [f".include {corner.header}", f".include {corner.netlist}"]

    settle = ["ring supply step, settling", *head, f"Vdd vdd 0 {low:.6g}",
              *ripple_circuit(corner, band, vctrl, None)]
    settle += [
        f".options method=trap reltol={TRANSFER_SETTLE_RELTOL:g}",
        ".control",
        "set num_threads=1",
        f"tran {TRANSFER_SETTLE_STEP:.4e} {TRANSFER_SETTLE:.4e} {TRANSFER_SETTLE - 2 * TRANSFER_SETTLE_STEP:.4e}"
        f" {TRANSFER_SETTLE_STEP:.4e}",
        "set filetype=ascii",
        "write step_settled.raw",
        "quit",
        ".endc",
        ".end",
    ]
    corner.run("step_settle", settle)
    start = read_snapshot(corner.folder / "step_settled.raw")

    start_time = TRANSFER_LEAD + TRANSFER_BEFORE
    stop = start_time + TRANSFER_AFTER
    fine = ["ring supply step", *head,
            f"Vdd vdd 0 pwl(0 {low:.6g} {start_time:.6e} {low:.6g} {start_time + TRANSFER_RISE:.6e} {high:.6g})",
            *ripple_circuit(corner, band, vctrl, start)]
    fine += [
        f".options method=trap reltol={TRANSFER_RELTOL:g}",
        ".control",
        "set num_threads=1",
        f"tran {TRANSFER_TIME_STEP:.4e} {stop:.4e} 0 {TRANSFER_TIME_STEP:.4e}",
        "let diff = v(op) - v(on)",
        "let clock = v(clk) - v(vdd) / 2",
        "wrdata step.txt diff clock",
        "quit",
        ".endc",
        ".end",
    ]
    corner.run("step", fine)
    data = spicedata.read_wrdata(corner.folder / "step.txt", ["diff", "clock"])
    return step_fits(data, start_time, TRANSFER_RISE, high - low, f_lock, stop)


def step_fits(data, start, rise, step_v, f_lock, stop):
    """Ring and buffer transfers from the step run's differential output and clock."""
    edges = {}
    for label, key in (("ring", "diff"), ("clk", "clock")):
        found = jitter.edge_times(data["time"], data[key])
        edges[label] = found[(found >= TRANSFER_LEAD) & (found <= stop - 1 / f_lock)]
        if edges[label].size < 0.9 * (stop - TRANSFER_LEAD) * f_lock:
            raise BlocksError(f"supply step: {edges[label].size} {label} edges in {stop * 1e9:.0f} ns")
    ring_edges = edges["ring"]
    count = np.arange(ring_edges.size, dtype=float)
    ring, ring_rms = fit_step(ring_edges, ring_edges, start, rise, step_v, [np.ones_like(count), count],
                              ramp=True, slope=False)
    starts, delay = jitter.delays(ring_edges, edges["clk"], 1 / f_lock)
    buffer, buffer_rms = fit_step(starts, delay, start, rise, step_v, [np.ones_like(starts)], ramp=False, slope=True)
    return {"ring": ring, "buffer": buffer}, {"ring_rms_s": ring_rms, "buffer_rms_s": buffer_rms}


# bias levels, pump, filter, converter and detector

def preset_levels(corner):
    vdd = corner.vdd
    lines = corner.start("preset levels of the bias at every psel code")
    lines += [
        "Ven en 0 {vdd}",
        "Vpsel0 psel0 0 0",
        "Vpsel1 psel1 0 0",
        "Vpreset preset 0 {vdd}",
        "Xbias vdd 0 en psel0 psel1 ibias_v2i ibias_buf iref vref bias",
        "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        *bias_loads()[:2],
        "Xlpf vdd 0 vctrl preset vref lpf",
        ".control",
        "set num_threads=1",
    ]
    for code in range(4):
        lines += [f"alter Vpsel0 dc = {vdd * (code & 1):g}",
                  f"alter Vpsel1 dc = {vdd * (code >> 1):g}",
                  "op",
                  f"let level{code} = v(vctrl)",
                  f"echo preset_level_{code} = $&level{code}"]
    lines += [".endc", ".end"]
    text = corner.run("levels", lines)
    values = spicedata.values_from_text(text, [f"preset_level_{code}" for code in range(4)], "levels.log")
    levels = [values[f"preset_level_{code}"] for code in range(4)]
    if not all(0 < level < vdd for level in levels):
        raise BlocksError(f"preset levels {levels} leave the supply")
    return levels


def pump_lines(corner, title, swept=False):
    lines = corner.start(title)
    lines += [
        "Ven en 0 {vdd}",
        "Xbias vdd 0 en 0 0 ibias_v2i ibias_buf iref vref bias",
        *bias_loads(),
        "Vup up 0 0",
        "Vupb upb 0 {vdd}",
        "Vdn dn 0 0",
        "Vdnb dnb 0 {vdd}",
        *(trim_lines(corner.vdd) if swept else code_lines("t", 0, 5, corner.vdd)),
        "Xcp vdd 0 en iref up upb dn dnb t0 t1 t2 t3 t4 out cp",
        "Vsense out held 0",
    ]
    return lines


def trim_lines(vdd):
    """Trim pins driven from the step number on Vcode, in Gray order.

    One pin changes a step, which halves the sweep's time against binary order,
    where every carry needed gmin stepping.
    """
    def bit(k):
        return f"(floor((v(code) + 0.5) / {2 ** k}) - 2 * floor((v(code) + 0.5) / {2 ** (k + 1)}))"

    lines = ["Vcode code 0 0"]
    for k in range(5):
        lines.append(f"Bt{k} t{k} 0 v = {vdd:g} * abs({bit(k)} - {bit(k + 1)})")
    return lines


def gray(step):
    return step ^ (step >> 1)


def switch_alters(vdd, up, down):
    return [f"alter Vup dc = {vdd * up:g}", f"alter Vupb dc = {vdd * (1 - up):g}",
            f"alter Vdn dc = {vdd * down:g}", f"alter Vdnb dc = {vdd * (1 - down):g}"]


def pump_currents(corner, codes):
    """Up and down current at every code, mid-window, and over the window at the given codes.

    The trim pins follow one swept voltage, so a single DC sweep steps through all
    32 codes from each solution to the next. Separate operating points at every
    code took 0.6 s each because the bias needs source stepping from cold.
    """
    vdd = corner.vdd
    lines = pump_lines(corner, "pump currents at every trim code", swept=True)
    lines += ["Vhold held 0 " + f"{MID:g}", ".control", "set num_threads=1"]
    for name, up, down in (("up", 1, 0), ("down", 0, 1)):
        lines += switch_alters(vdd, up, down)
        lines += ["dc Vcode 0 31 1", f"wrdata codes_{name}.txt i(vsense)", "destroy all"]
    steps = {gray(step): step for step in range(32)}
    for code in codes:
        lines += [f"alter Vcode dc = {steps[code]}"]
        for name, up, down in (("up", 1, 0), ("down", 0, 1)):
            lines += switch_alters(vdd, up, down)
            lines += [f"dc Vhold {WINDOW[0]:g} {WINDOW[1]:g} 0.05", f"wrdata window_{name}_{code}.txt i(vsense)",
                      "destroy all"]
    lines += [".endc", ".end"]
    corner.run("pump", lines)
    currents = {}
    for name, sign in (("up", 1), ("down", -1)):
        data = spicedata.read_wrdata(corner.folder / f"codes_{name}.txt", ["current"], scale="step")
        if not np.array_equal(data["step"], np.arange(32)):
            raise BlocksError(f"codes_{name}.txt does not hold steps 0 to 31")
        by_code = {gray(step): float(sign * i) for step, i in enumerate(data["current"])}
        currents[name] = [by_code[code] for code in range(32)]
    up, down = currents["up"], currents["down"]
    worst_mid = worst_mismatch(up, down)

    worst = (None, None, -1.0)
    for code in codes:
        currents = {}
        for name in ("up", "down"):
            data = spicedata.read_wrdata(corner.folder / f"window_{name}_{code}.txt", ["current"], scale="vhold")
            currents[name] = data["current"] if name == "up" else -data["current"]
        index, pct = worst_mismatch(currents["up"], currents["down"])
        if pct > worst[2]:
            worst = (code, float(data["vhold"][index]), pct)
    return up, down, worst, worst_mid


def pump_noise(corner, code):
    """Output current noise with both sources on and steered to vctrl.

    The output is held by a noiseless resistor, and the noise voltage is turned back
    into current through the impedance that an AC run sees at the same node.
    """
    vdd = corner.vdd
    lines = pump_lines(corner, "pump output noise with both sources on")
    lines += [
        "Vhold hold 0 " + f"{MID:g}",
        f"Rhold hold held {NOISE_LOAD:g} noisy=0",
        "Iprobe 0 held dc 0 ac 1",
        # noise finds its own operating point, which needs source stepping here
        ".options itl1=500 gminsteps=50",
        ".control",
        "set num_threads=1",
        *code_alters("t", code, 5, vdd),
        *switch_alters(vdd, 1, 1),
        "op",
        "let iout = i(vsense)",
        "echo pump_both_on_a = $&iout",
        f"ac dec 10 {NOISE_RUN[0]:g} {NOISE_RUN[1]:g}",
        "let zre = real(v(held))",
        "let zim = imag(v(held))",
        "wrdata impedance.txt zre zim",
        "destroy all",
        f"noise v(held) Iprobe dec 10 {NOISE_RUN[0]:g} {NOISE_RUN[1]:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    corner.run("noise", lines)
    z = spicedata.read_wrdata(corner.folder / "impedance.txt", ["zre", "zim"], scale="frequency")
    v = spicedata.read_wrdata(corner.folder / "noise.txt", ["onoise"], scale="frequency")
    if z["frequency"].size != v["frequency"].size or np.any(np.abs(z["frequency"] / v["frequency"] - 1) > 1e-6):
        raise BlocksError("noise and impedance runs have different frequencies")
    f = v["frequency"]
    current = v["onoise"] ** 2 / (z["zre"] ** 2 + z["zim"] ** 2)
    inside = (f >= NOISE_BAND[0] * 0.999) & (f <= NOISE_BAND[1])
    return fit_white_flicker(f[inside], current[inside]), (f, current)


def filter_values(corner):
    lines = corner.start("loop filter impedance, driven on vctrl")
    lines += [
        "Vdrive vctrl 0 dc " + f"{MID:g}" + " ac 1",
        "Vpreset preset 0 0",
        "Vref vref 0 " + f"{MID:g}",
        "Xlpf vdd 0 vctrl preset vref lpf",
        ".control",
        "set num_threads=1",
        f"ac dec 10 {FILTER_BAND[0]:g} {FILTER_BAND[1]:g}",
        "let zre = real(v(xlpf.zero))",
        "let zim = imag(v(xlpf.zero))",
        "let ire = -real(i(vdrive))",
        "let iim = -imag(i(vdrive))",
        "wrdata filter.txt zre zim ire iim",
        ".endc",
        ".end",
    ]
    corner.run("filter", lines)
    data = spicedata.read_wrdata(corner.folder / "filter.txt", ["zre", "zim", "ire", "iim"], scale="frequency")
    return fit_filter(data["frequency"], data["zre"] + 1j * data["zim"], data["ire"] + 1j * data["iim"])


def converter_load(corner, band, vctrl):
    """Capacitance that the converter puts on vctrl, from an AC run at the lock voltage."""
    vdd = corner.vdd
    lines = corner.start("converter input capacitance on vctrl")
    lines += [
        "Vctrl vctrl 0 dc " + f"{vctrl:.6g}" + " ac 1",
        "Ven en 0 {vdd}",
        *code_lines("b", band, 4, vdd),
        "Xbias vdd 0 en 0 0 ibias_v2i ibias_buf iref vref bias",
        "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "Cvref vref 0 2p",
        "Xv2i vdd 0 vctrl ibias_v2i vtm vtx v2i",
        "Xring vdd 0 vtm vtx b0 b1 b2 b3 op on ring",
        "Xbuf vdd 0 op on ibias_buf clk outbuf",
        "Cpin clk 0 50f",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CONVERTER_HZ:g} {CONVERTER_HZ:g}",
        f"let cin = imag(i(vctrl)) / (-2 * 3.141592653589793 * {CONVERTER_HZ:g})",
        "let gin = -real(i(vctrl))",
        "echo vctrl_load_f = $&cin",
        "echo vctrl_conductance_s = $&gin",
        ".endc",
        ".end",
    ]
    text = corner.run("converter", lines)
    values = spicedata.values_from_text(text, ["vctrl_load_f", "vctrl_conductance_s"], "converter.log")
    if not 0 < values["vctrl_load_f"] < 10e-12:
        raise BlocksError(f"converter input capacitance {values['vctrl_load_f']:.3g} F is not plausible")
    return values["vctrl_load_f"]


def detector_and_pump(code, vdd, bias_enable):
    """Bias, detector and pump at a trim code, the pump's output held at mid-window."""
    return [
        f"Xbias vdd 0 {bias_enable} 0 0 ibias_v2i ibias_buf iref vref bias",
        *bias_loads(),
        *code_lines("t", code, 5, vdd),
        "Xpfd vdd 0 en ref fb up upb dn dnb pfd",
        "Xcp vdd 0 en iref up upb dn dnb t0 t1 t2 t3 t4 out cp",
        "Vhold out 0 " + f"{MID:g}",
    ]


def detector_pulse(corner, code):
    """Reset pulse of the detector with ref and fb aligned, loaded by the pump."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    high = period / 2 - EDGE
    stop = PFD_START + (PFD_CYCLES - 1) * period + PFD_TAIL
    lines = corner.start("detector reset pulse with aligned inputs")
    lines += [
        f"Vrefin refi 0 pulse(0 {{vdd}} {PFD_START:g} {EDGE:g} {EDGE:g} {high:g} {period:g})",
        f"Vfbin fbi 0 pulse(0 {{vdd}} {PFD_START:g} {EDGE:g} {EDGE:g} {high:g} {period:g})",
        f"Rref refi ref {SOURCE_OHM}",
        f"Rfb fbi fb {SOURCE_OHM}",
        "Venin eni 0 pulse(0 {vdd} 0.5n 100p 100p 1 2)",
        f"Ren eni en {SOURCE_OHM}",
        "Vbias_en bias_en 0 {vdd}",
        *detector_and_pump(code, vdd, "bias_en"),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {PFD_STEP / 5:g} {stop:g} 0 {PFD_STEP:g}",
        "wrdata pfd.txt v(up) v(dn)",
        ".endc",
        ".end",
    ]
    corner.run("pfd", lines)
    data = spicedata.read_wrdata(corner.folder / "pfd.txt", ["up", "dn"])
    pulse, widths = reset_pulse(data["time"], data["up"], data["dn"], vdd / 2, PFD_START / 2)
    return pulse, widths


# The pump's charge per detector pulse grows more slowly than its DC current: at
# ss_125C_1v71 the down source gave 5 % less while it switched, which the model must
# carry. Each pulse is one reference period with fb moved by its offset, and the charge
# difference between a short and a long offset cancels the reset pulse.
PULSE_OFFSETS = (0.0, 1e-9, 4e-9, -1e-9, -4e-9)


def pump_pulses(corner, code):
    """Charge per second of phase error for up and for down pulses from the detector."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    high = period / 2 - EDGE
    points = ["0 0"]
    for k, offset in enumerate(PULSE_OFFSETS):
        rise = PFD_START + k * period + offset
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {vdd:g}", f"{rise + EDGE + high:.6g} {vdd:g}",
                   f"{rise + 2 * EDGE + high:.6g} 0"]
    stop = PFD_START + (len(PULSE_OFFSETS) - 0.5) * period
    lines = corner.start("pump charge of detector pulses at set phase offsets")
    lines += [
        f"Vrefin refi 0 pulse(0 {{vdd}} {PFD_START:g} {EDGE:g} {EDGE:g} {high:g} {period:g})",
        f"Vfbin fbi 0 pwl({' '.join(points)})",
        f"Rref refi ref {SOURCE_OHM}",
        f"Rfb fbi fb {SOURCE_OHM}",
        "Ven en 0 {vdd}",
        *detector_and_pump(code, vdd, "en"),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {PFD_STEP / 2:g} {stop:g} 0 {PFD_STEP / 2:g}",
    ]
    for k in range(len(PULSE_OFFSETS)):
        edge = PFD_START + k * period
        lines += [f"meas tran charge{k} integ i(vhold) from={edge - period / 2:.6g} to={edge + period / 2:.6g}"]
    lines += [".endc", ".end"]
    text = corner.run("pulses", lines)
    names = [f"charge{k}" for k in range(len(PULSE_OFFSETS))]
    charge = spicedata.values_from_text(text, names, "pulses.log")
    return pulsed_currents([charge[name] for name in names])


def pulsed_currents(charges):
    """Up and down current from the charge of each pulse in PULSE_OFFSETS order.

    The pump's output flows into vhold's positive node, which ngspice counts positive.
    """
    if len(charges) != len(PULSE_OFFSETS) or not all(math.isfinite(q) for q in charges):
        raise BlocksError(f"need {len(PULSE_OFFSETS)} finite pulse charges, got {charges}")
    up = (charges[2] - charges[1]) / (PULSE_OFFSETS[2] - PULSE_OFFSETS[1])
    down = (charges[3] - charges[4]) / (PULSE_OFFSETS[3] - PULSE_OFFSETS[4])
    if not (up > 0 and down > 0):
        raise BlocksError(f"pulsed pump currents {up:.3g} A up and {down:.3g} A down have the wrong sign")
    return up, down


# the whole corner

def measure(env, notes=None, loop_only=False, loop_check=None):
    """The parameter file's contents at the corner that env names.

    notes, if given, is filled with what was found on the way (bands in use,
    lock point, worst cases, seconds a piece). After the window ends, the
    measurements run in two stages of up to WORKERS ngspice runs at once, each
    run on one thread: what needs only the band picks beside the tuning curves
    and lock point, then what needs the lock point.

    loop_only leaves out what the loop's step response at N = 20 does not read (the
    other temperature's table, the ring's supply gain and noise, the buffer's delay, the
    curves and pump window of the bands that other values of N use), for a bench that
    runs that loop alone; the result then fails the parameter file's check.
    loop_check, if given, takes the entries that the loop's figures read and returns
    what misses; if anything does, the rest is left out in the same way, and notes
    holds the misses under loop_misses.
    """
    from armoredring import model

    corner = Corner(env)
    oscillator = Oscillator(corner)
    data = {
        "generator": f"benches/blocks.py, {corner.name}",
        "corner": corner.name,
        "source": ring_source(Path(corner.netlist).read_text(), (ROOT / "spice" / "ring.spice").read_text()),
        "vdd_v": corner.vdd,
        "temp_c": corner.temp,
        "ref_hz": REF_HZ,
        "window_v": list(WINDOW),
        "other_temp_c": corner.other_temp,
    }
    data["generator"] += f", ring {data['source']}"

    # tuning table at the corner: window ends, the bands that N = 10 to 20 use
    ends = corner.timed("bands", window_ends, oscillator, "corner", "ends")
    data["bands"] = band_rows(ends, BANDS, WINDOW)
    picks = bands_in_use(model, data, "corner")
    if LOCK_DIVIDE not in picks:
        raise BlocksError(f"no band holds N = {LOCK_DIVIDE} at {corner.name}")
    band, trim, _, _ = picks[LOCK_DIVIDE]
    measured = {LOCK_DIVIDE: picks[LOCK_DIVIDE]} if loop_only else picks
    used = {band for band, *_ in measured.values()}
    codes = sorted({pick[1] for pick in measured.values()})
    target = LOCK_DIVIDE * REF_HZ

    def tuning():
        found = corner.timed("bands", add_curves, oscillator, "corner", "curves", ends, used)
        rows = band_rows(found, BANDS, WINDOW)
        return (found, rows, *corner.timed("lock", lock_point, oscillator, rows[band], target))

    def charge():
        levels = corner.timed("levels", preset_levels, corner)
        pump = corner.timed("pump", pump_currents, corner, codes)
        noise, _ = corner.timed("pump noise", pump_noise, corner, trim)
        passives = corner.timed("filter", filter_values, corner)
        detector = corner.timed("detector", detector_pulse, corner, trim)
        pulsed = corner.timed("pulses", pump_pulses, corner, trim)
        return levels, pump, noise, passives, detector, pulsed

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        tuned, charged = pool.submit(tuning), pool.submit(charge)
        found, data["bands"], vlock, flock, history = tuned.result()

        # the same at the other end of the temperature range, beside what needs the lock point
        def other_table():
            here = float(np.interp(MID, data["bands"][0]["vctrl_v"], data["bands"][0]["f_hz"]))
            probe = corner.timed("other", oscillator.sweep, "other", "probe", [(0, MID, 1.0, TABLE)],
                                 {(0, MID): here})
            scale = probe[0, MID, 1.0] / here
            guesses = {key: f * scale for key, f in found.items()}
            other_ends = corner.timed("other", window_ends, oscillator, "other", "other_ends", guesses)
            rows = dict(data, bands_other_temp=band_rows(other_ends, BANDS, WINDOW))
            other_used = used | {b for b, *_ in bands_in_use(model, rows, "other").values()}
            other = corner.timed("other", add_curves, oscillator, "other", "other_curves", other_ends, other_used)

            # Bands that a retune on this stale table closes on at this corner, and their
            # neighbours: a count one unit off can fail a band's fresh test and pick the next.
            retunes = [model.retune(rows, divide, calibrated="other") for divide in DIVIDES]
            drift_used = {picked[0] + step for picked in retunes if picked is not None
                          for step in (-1, 0, 1) if 0 <= picked[0] + step < len(BANDS)}
            drifted = corner.timed("drift", add_curves, oscillator, "corner", "drift_curves", found,
                                   drift_used - used)
            return band_rows(other, BANDS, WINDOW), other_used, scale, drifted, drift_used

        def at_lock():
            gain, pull = corner.timed("supply", supply_gain, oscillator, band, vlock, flock)
            ring_noise = corner.timed("ring noise", ringnoise.measure, corner.header, corner.netlist,
                                      corner.folder / "ringnoise", corner.vdd, band, vlock)
            return gain, pull, ring_noise

        def lag_and_load():
            return (corner.timed("lag", oscillator_lag, corner, oscillator, band, vlock),
                    corner.timed("converter", converter_load, corner, band, vlock))

        def loop_entries():
            (data["oscillator_lag_s"], lags), load = lagged.result()
            levels, (up, down, worst, worst_mid), (white, flicker), (r, c1, c2), (pulse, widths), pulsed = \
                charged.result()
            data["preset_levels_v"] = levels
            data["pump"] = {"icp_up_a": up, "icp_down_a": down, "mismatch_pct": worst[2],
                            "noise_white_a2_hz": white, "noise_flicker_a2": flicker,
                            "pulse_ratio_up": pulsed[0] / up[trim], "pulse_ratio_down": pulsed[1] / down[trim]}
            data["filter"] = {"r_ohm": r, "c1_f": c1, "c2_f": c2, "vctrl_load_f": load}
            data["pfd"] = {"reset_pulse_s": pulse}
            return lags, worst, worst_mid, widths

        # The loop's figures need the lock point's lag beside the pump and filter; with a
        # check given, the rest waits for them, so that a loop already out of its window
        # costs no noise, other-temperature or buffer runs.
        lagged = pool.submit(lag_and_load)
        misses, entries = [], None
        if loop_check is not None:
            entries = loop_entries()
            misses = loop_check(data)
        if loop_only or misses:
            other_used, scale, divider_ppm, delays = set(), float("nan"), float("nan"), []
            drift_used = set()
        else:
            others, locked = pool.submit(other_table), pool.submit(at_lock)
            buffered = pool.submit(corner.timed, "buffer", buffer_delay, corner, band, vlock, flock)
            data["bands_other_temp"], other_used, scale, drifted, drift_used = others.result()
            data["bands"] = band_rows(drifted, BANDS, WINDOW)
            data["ring_supply_gain"], divider_ppm, data["ring_noise"] = locked.result()
            data["buffer_delay_s_per_v"], delays = buffered.result()
        lags, worst, worst_mid, widths = entries or loop_entries()

    if notes is None:
        return data
    notes.update({
        "loop_misses": misses,
        "cal_fail": [n for n in DIVIDES if n not in picks],
        "bands_in_use": sorted(used),
        "bands_in_use_other_temp": sorted(other_used),
        "bands_in_use_after_drift": sorted(drift_used),
        "lock_band": band,
        "lock_trim": trim,
        "lock_vctrl_v": vlock,
        "lock_f_hz": flock,
        "lock_history": history,
        "other_temp_scale": float(scale),
        "divider_pull_ppm": divider_ppm,
        "buffer_delays_s": delays,
        "oscillator_lags_s": lags,
        "mismatch_worst": worst,
        "mismatch_mid_worst": worst_mid,
        "reset_widths_s": {name: list(map(float, values)) for name, values in widths.items()},
        "seconds": corner.seconds,
    })
    return data


def main():
    from armoredring import params

    began = time.monotonic()
    try:
        notes = {}
        data = measure(os.environ, notes)
        params.dump(data, Path(os.environ["SIGNOFF_DIR"]) / "params.json")
    except (BlocksError, ring.BenchError, spicedata.SpiceDataError, waveform.MeasureError,
            ringfigures.FigureError, OSError, ValueError, KeyError) as error:
        print(f"blocks bench: {error}", file=sys.stderr)
        return 1

    for piece, seconds in notes["seconds"].items():
        print(f"# {piece}: {seconds:.0f} s")
    print(f"# bands in use: {notes['bands_in_use']} at the corner, {notes['bands_in_use_other_temp']} "
          f"with the other temperature's table")
    if notes["cal_fail"]:
        print(f"# no band holds N = {', '.join(map(str, notes['cal_fail']))} in this corner's table")
    print(f"# lock at {notes['lock_f_hz'] / 1e6:.2f} MHz in band {notes['lock_band']}, trim {notes['lock_trim']}")
    code, vctrl, _ = notes["mismatch_worst"]
    print(f"# worst pump mismatch at code {code}, vctrl {vctrl:.2f} V")
    lock_row = data["bands"][notes["lock_band"]]
    slope = ringfigures.kvco(lock_row["vctrl_v"], lock_row["f_hz"])
    figures = {
        "lock_vctrl_v": notes["lock_vctrl_v"],
        "lock_band": notes["lock_band"],
        "lock_trim": notes["lock_trim"],
        "kvco_lock_band_min_mhz_per_v": slope.min() / 1e6,
        "kvco_lock_band_max_mhz_per_v": slope.max() / 1e6,
        "band0_high_mhz": data["bands"][0]["f_hz"][-1] / 1e6,
        "band15_low_mhz": data["bands"][15]["f_hz"][0] / 1e6,
        "band0_high_other_temp_mhz": data["bands_other_temp"][0]["f_hz"][-1] / 1e6,
        "ring_supply_gain": data["ring_supply_gain"],
        "buffer_delay_ps_per_v": data["buffer_delay_s_per_v"] * 1e12,
        "oscillator_lag_ns": data["oscillator_lag_s"] * 1e9,
        "preset_low_v": data["preset_levels_v"][1],
        "preset_mid_v": data["preset_levels_v"][0],
        "preset_high_v": data["preset_levels_v"][2],
        "icp_code16_ua": 0.5 * (data["pump"]["icp_up_a"][16] + data["pump"]["icp_down_a"][16]) * 1e6,
        "pump_mismatch_pct": data["pump"]["mismatch_pct"],
        "pump_noise_white_a2_hz": data["pump"]["noise_white_a2_hz"],
        "pump_noise_flicker_a2": data["pump"]["noise_flicker_a2"],
        "filter_r_kohm": data["filter"]["r_ohm"] / 1e3,
        "filter_c1_pf": data["filter"]["c1_f"] * 1e12,
        "filter_c2_pf": data["filter"]["c2_f"] * 1e12,
        "vctrl_load_ff": data["filter"]["vctrl_load_f"] * 1e15,
        "reset_pulse_ps": data["pfd"]["reset_pulse_s"] * 1e12,
        "divider_pull_ppm": notes["divider_pull_ppm"],
        "seconds": time.monotonic() - began,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
