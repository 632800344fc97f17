"""Impulse sensitivity, device noise and Hajimiri's phase-noise relation for the ring."""

import math

import numpy as np
from scipy.optimize import nnls


class IsfError(ValueError):
    pass


def _series(values, name, increasing=False):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise IsfError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise IsfError(f"{name} holds a non-finite value")
    if increasing and np.any(np.diff(values) <= 0):
        raise IsfError(f"{name} must be strictly increasing")
    return values


def _positive(value, name):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise IsfError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# edge trains

def edge_delays(reference, perturbed, period):
    """Perturbed minus reference edge times, paired by nearest edge.

    Reference edges outside the span of the perturbed train are dropped, so
    the two runs may end on different edges. Returns (reference times, delays).
    A pair further apart than a quarter period, or a perturbed edge claimed
    twice, means a missing or extra edge and raises.
    """
    reference = _series(reference, "reference edges", increasing=True)
    perturbed = _series(perturbed, "perturbed edges", increasing=True)
    period = _positive(period, "period")
    if reference.size < 2 or perturbed.size < 2:
        raise IsfError("each edge train needs at least two edges")

    quarter = period / 4
    inside = (reference >= perturbed[0] - quarter) & (reference <= perturbed[-1] + quarter)
    times = reference[inside]
    if times.size < 2:
        raise IsfError("the edge trains do not overlap")

    after = np.clip(np.searchsorted(perturbed, times), 1, perturbed.size - 1)
    before = after - 1
    nearest = np.where(np.abs(perturbed[before] - times) <= np.abs(perturbed[after] - times), before, after)
    delays = perturbed[nearest] - times
    far = np.flatnonzero(np.abs(delays) >= quarter)
    if far.size:
        raise IsfError(f"reference edge at {times[far[0]]:.6g} s has no perturbed edge within a quarter period")
    if np.unique(nearest).size != nearest.size:
        raise IsfError("a perturbed edge pairs with two reference edges")
    return times, delays


def kick_phases(rising, kicks):
    """Phase of each kick in cycles, 0 to 1, after the last rising reference edge."""
    rising = _series(rising, "rising edges", increasing=True)
    kicks = _series(kicks, "kick times", increasing=True)
    index = np.searchsorted(rising, kicks, side="right") - 1
    if kicks.size == 0:
        raise IsfError("no kicks")
    if index.min() < 0 or index.max() >= rising.size - 1:
        raise IsfError("a kick lies outside the reference edges")
    start, stop = rising[index], rising[index + 1]
    return (kicks - start) / (stop - start)


def kick_shifts(times, delays, kicks, settle, guard):
    """Edge-time step that each kick leaves once the oscillator has settled.

    The level after kick k is the mean delay of the edges from kicks[k] + settle
    to kicks[k+1] - guard (to the last edge after the final kick). The level
    before the first kick comes from the edges in a span of length settle that
    ends a guard before it. Returns (shifts, spread): spread is the widest
    peak-to-peak of the delays inside any window, a measure of settling.
    """
    times = _series(times, "edge times", increasing=True)
    delays = _series(delays, "delays")
    kicks = _series(kicks, "kick times", increasing=True)
    settle = _positive(settle, "settle")
    guard = _positive(guard, "guard")
    if times.size != delays.size:
        raise IsfError(f"{times.size} edge times but {delays.size} delays")
    if kicks.size == 0:
        raise IsfError("no kicks")

    starts = np.concatenate(([kicks[0] - settle - guard], kicks + settle))
    stops = np.concatenate(([kicks[0] - guard], kicks[1:] - guard, [times[-1]]))
    levels, spread = [], 0.0
    for number, (start, stop) in enumerate(zip(starts, stops)):
        chosen = delays[(times >= start) & (times <= stop)]
        if chosen.size < 2:
            where = "before the first kick" if number == 0 else f"after kick {number - 1}"
            raise IsfError(f"{chosen.size} settled edges {where}; need two")
        levels.append(chosen.mean())
        spread = max(spread, float(np.ptp(chosen)))
    return np.diff(levels), spread


def isf_from_shifts(shifts, period, charge, qmax):
    """Gamma of each kick. An edge that comes earlier is a phase advance, so Gamma > 0."""
    shifts = _series(shifts, "shifts")
    period = _positive(period, "period")
    qmax = _positive(qmax, "qmax")
    if not (math.isfinite(charge) and charge != 0):
        raise IsfError(f"kick charge must be finite and non-zero, got {charge!r}")
    return -2 * math.pi * shifts / period * qmax / charge


# sampled Gamma

def _cycle(phases, values, least=8):
    phases = _series(phases, "phases")
    values = _series(values, "values")
    if phases.size != values.size:
        raise IsfError(f"{phases.size} phases but {values.size} values")
    if phases.size < least:
        raise IsfError(f"{phases.size} samples of the cycle, need {least}")
    if phases.min() < 0 or phases.max() >= 1:
        raise IsfError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    gaps = np.diff(np.concatenate((phases, [phases[0] + 1])))
    if gaps.min() <= 1e-9:
        raise IsfError("two samples share a phase")
    if gaps.max() > 0.25:
        raise IsfError(f"a gap of {gaps.max():.3f} cycle between samples")
    return phases, values


def isf_stats(phases, gamma):
    """(rms, dc) of a periodic Gamma sampled at phases in cycles, by the trapezoid rule on Gamma and Gamma^2."""
    phases, gamma = _cycle(phases, gamma)
    x = np.concatenate((phases, [phases[0] + 1]))
    y = np.concatenate((gamma, [gamma[0]]))
    width = np.diff(x)
    dc = np.sum(width * (y[:-1] + y[1:]) / 2)
    square = np.sum(width * (y[:-1] ** 2 + y[1:] ** 2) / 2)
    return math.sqrt(square), float(dc)


def periodic_interp(phases, values, at):
    """Values of a periodic function sampled at phases, read at other phases (cycles)."""
    phases, values = _cycle(phases, values)
    at = np.mod(_series(at, "phases asked"), 1.0)
    x = np.concatenate(([phases[-1] - 1], phases, [phases[0] + 1]))
    y = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(at, x, y)


# device noise

def fit_white_flicker(frequency, density, low, high):
    """S(f) = white + flicker / f, least squares in relative error over [low, high].

    Returns (white, flicker, worst relative residual). Both terms are held at
    zero or above.
    """
    frequency = _series(frequency, "frequencies", increasing=True)
    density = _series(density, "densities")
    if frequency.size != density.size:
        raise IsfError(f"{frequency.size} frequencies but {density.size} densities")
    if not 0 < low < high:
        raise IsfError(f"fit band {low} to {high} is empty")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 4:
        raise IsfError(f"{band.sum()} points between {low:g} and {high:g} Hz, need four")
    f, s = frequency[band], density[band]
    if np.any(s <= 0):
        raise IsfError("a noise density is zero or negative")

    rows = np.column_stack((1 / s, 1 / (f * s)))
    (white, flicker), _ = nnls(rows, np.ones_like(s))
    residual = np.abs((white + flicker / f) / s - 1).max()
    return float(white), float(flicker), float(residual)


def leaf_generators(vectors):
    """{name: density} of the single noise generators in an ngspice noise plot.

    ngspice lists a device's total beside its mechanisms (onoise.m.x1.m1 with
    onoise.m.x1.m1.id, onoise_r.x2.rbody with onoise_r.x2.rbody_thermal), so a
    name that another extends by '.' or '_' is a total and is left out.
    """
    names = [n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    if not names:
        raise IsfError("the noise plot holds no generator")
    present = set(names)
    totals = set()
    for name in names:
        for separator in "._":
            parent = name.rsplit(separator, 1)[0]
            if parent != name and parent in present:
                totals.add(parent)
    return {n: vectors[n] for n in names if n not in totals}


def numerator(op, on, both, gamma_op, gamma_on, baseband):
    """Phase-noise numerator, sum over generators, in A^2/Hz at each frequency.

    op, on and both are the squared short-circuit transfers of each generator
    into op, into on and into the two outputs together (generator, bias point,
    frequency), with the bias points evenly spread over one cycle. Their
    cross term gives the sign of on against op. gamma_op and gamma_on are
    Gamma at the bias points. A white generator counts mean(G^2) over the
    cycle, folding in its noise near the harmonics of f0. A baseband one
    (flicker, or noise that is filtered well below f0) counts (mean G)^2,
    because only the cycle average turns baseband noise into phase.
    """
    op, on, both = (np.asarray(a, dtype=float) for a in (op, on, both))
    if op.ndim != 3 or op.shape != on.shape or op.shape != both.shape:
        raise IsfError(f"transfer arrays must share one 3-D shape, got {op.shape}, {on.shape}, {both.shape}")
    if not (np.all(np.isfinite(op)) and np.all(np.isfinite(on)) and np.all(np.isfinite(both))):
        raise IsfError("a transfer is not finite")
    if np.any(op < 0) or np.any(on < 0) or np.any(both < 0):
        raise IsfError("a squared transfer is negative")
    points = op.shape[1]
    gamma_op = _series(gamma_op, "gamma at op")
    gamma_on = _series(gamma_on, "gamma at on")
    if gamma_op.size != points or gamma_on.size != points:
        raise IsfError(f"{points} bias points but {gamma_op.size} and {gamma_on.size} Gamma values")
    baseband = np.asarray(baseband, dtype=bool)
    if baseband.shape != (op.shape[0],):
        raise IsfError(f"{op.shape[0]} generators but {baseband.size} baseband flags")

    sign = np.where(both - op - on < 0, -1.0, 1.0)
    g = np.sqrt(op) * gamma_op[None, :, None] + sign * np.sqrt(on) * gamma_on[None, :, None]
    mean = g.mean(axis=1)
    square = (g ** 2).mean(axis=1)
    return np.where(baseband[:, None], mean ** 2, square).sum(axis=0)


def tuning_gains(steps, moves):
    """Frequency per volt on each of two bias lines, from two nudges that move both.

    steps holds the two frequency steps (Hz) and moves the two lines' voltage
    steps in each nudge ([[a1, b1], [a2, b2]], V). Returns (Hz/V on a, Hz/V on b).
    """
    steps = _series(steps, "frequency steps")
    moves = np.asarray(moves, dtype=float)
    if steps.size != 2 or moves.shape != (2, 2):
        raise IsfError(f"two steps and a 2 x 2 table of moves are needed, got {steps.size} and {moves.shape}")
    if not np.all(np.isfinite(moves)):
        raise IsfError("a voltage move is not finite")
    if np.linalg.cond(moves) > 1e3:
        raise IsfError("the two nudges move the lines too much alike to tell their gains apart")
    gain_a, gain_b = np.linalg.solve(moves, steps)
    return float(gain_a), float(gain_b)


def fm_numerator(line_a, line_b, both, gain_a, gain_b, qmax):
    """Phase-noise numerator, A^2/Hz, of generators that tune the ring through two bias lines.

    line_a, line_b and both are each generator's squared voltage noise on
    line a, on line b and on their sum (generator, frequency), with the cross
    term giving the sign of b against a. gain_a and gain_b are the frequency
    gains (Hz/V). The frequency noise S_f gives L = S_f / (2 f^2), which is
    the numerator (2 pi qmax)^2 S_f in Hajimiri's relation.
    """
    line_a, line_b, both = (np.asarray(a, dtype=float) for a in (line_a, line_b, both))
    if line_a.ndim != 2 or line_a.shape != line_b.shape or line_a.shape != both.shape:
        raise IsfError(f"noise arrays must share one 2-D shape, got {line_a.shape}, {line_b.shape}, {both.shape}")
    if not (np.all(np.isfinite(line_a)) and np.all(np.isfinite(line_b)) and np.all(np.isfinite(both))):
        raise IsfError("a noise density is not finite")
    if np.any(line_a < 0) or np.any(line_b < 0) or np.any(both < 0):
        raise IsfError("a squared noise density is negative")
    qmax = _positive(qmax, "qmax")
    for name, value in (("gain_a", gain_a), ("gain_b", gain_b)):
        if not math.isfinite(value):
            raise IsfError(f"{name} is not finite")
    sign = np.where(both - line_a - line_b < 0, -1.0, 1.0)
    frequency_noise = (gain_a * np.sqrt(line_a) + sign * gain_b * np.sqrt(line_b)) ** 2
    return (2 * math.pi * qmax) ** 2 * frequency_noise.sum(axis=0)


# Hajimiri's relation

def phase_noise_dbc(offset, qmax, isf_rms, isf_dc, nodes, white, flicker):
    """Single-sideband phase noise in dBc/Hz at offset (Hz) from equal noisy nodes.

    L = nodes (rms^2 white + dc^2 flicker / f) / (2 qmax^2 (2 pi f)^2), with
    white in A^2/Hz and flicker in A^2 (S(f) = white + flicker / f).
    """
    offset = np.asarray(offset, dtype=float)
    if np.any(~np.isfinite(offset)) or np.any(offset <= 0):
        raise IsfError("offsets must be positive")
    qmax = _positive(qmax, "qmax")
    nodes = _positive(nodes, "nodes")
    for name, value in (("isf_rms", isf_rms), ("isf_dc", isf_dc), ("white", white), ("flicker", flicker)):
        if not math.isfinite(value):
            raise IsfError(f"{name} is not finite")
    if white < 0 or flicker < 0 or isf_rms <= 0:
        raise IsfError("white and flicker must not be negative and isf_rms must be positive")
    density = nodes * (isf_rms ** 2 * white + isf_dc ** 2 * flicker / offset)
    return 10 * np.log10(density / (2 * qmax ** 2 * (2 * np.pi * offset) ** 2))
