"""Edge times, time interval error and cycle-to-cycle jitter of simulated clocks."""

import math
from dataclasses import dataclass

import numpy as np

from armoredring import measure


class JitterError(ValueError):
    pass


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise JitterError("time and value must be one-dimensional and of equal length")
    if t.size < 4:
        raise JitterError(f"a waveform needs at least four samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise JitterError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise JitterError("time must be strictly increasing")
    return t, v


def _edges(edges, least=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise JitterError("edges must be one-dimensional")
    if edges.size < least:
        raise JitterError(f"need at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise JitterError("edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise JitterError("edges must be strictly increasing")
    return edges


def edge_times(t, v, level=0.0, edge="rising"):
    """Times where v crosses level on the given edge.

    Each crossing is solved on the cubic through the two samples either side of it.
    A straight line between two samples moved clk edges by up to 0.5 fs at a 2 ps
    step, depending on where the samples fell, and so tripled the zero-ripple floor
    of the cycle-to-cycle figure. Crossings too close to either end of the trace for
    four samples fall back to the straight line.
    """
    if edge not in ("rising", "falling"):
        raise JitterError(f"edge must be 'rising' or 'falling', not {edge!r}")
    t, v = _trace(t, v)
    index = measure.crossing_indices(v, level, edge)

    times = []
    for i in index:
        t0, t1, v0, v1 = t[i], t[i + 1], v[i] - level, v[i + 1] - level
        straight = t0 - v0 * (t1 - t0) / (v1 - v0)
        if i < 1 or i + 2 >= t.size:
            times.append(straight)
            continue

        # cubic through four samples, solved by bisection inside the bracket
        span = t[i - 1:i + 3] - t0
        coefficients = np.polyfit(span / (t1 - t0), v[i - 1:i + 3] - level, 3)
        low, high, value_low = 0.0, 1.0, v0
        for _ in range(60):
            middle = 0.5 * (low + high)
            value = np.polyval(coefficients, middle)
            if (value >= 0) == (value_low >= 0):
                low, value_low = middle, value
            else:
                high = middle
        times.append(t0 + 0.5 * (low + high) * (t1 - t0))
    return np.array(times)


def edges_frequency(edges):
    """Mean frequency of an edge train, (count - 1) / (last - first)."""
    edges = _edges(edges)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def time_interval_error(edges, fm_hz=None):
    """Each edge against an ideal clock of the train's mean period, with the mean removed.

    The ideal clock is a least-squares line through the edges. A sine in the error
    still tilts that line by a few percent of its amplitude, even over whole periods
    of it, so with fm_hz given the line is fitted together with a sine at fm, which
    then stays in the error.
    """
    edges = _edges(edges, 3)
    count = np.arange(edges.size, dtype=float)
    rows = [np.ones_like(count), count - count.mean()]
    if fm_hz is not None:
        if not fm_hz > 0 or not math.isfinite(fm_hz):
            raise JitterError(f"modulation frequency must be positive, got {fm_hz}")
        w = 2 * math.pi * fm_hz
        rows += [np.cos(w * edges), np.sin(w * edges)]
    rows = np.column_stack(rows)
    if rows.shape[0] < 2 * rows.shape[1]:
        raise JitterError(f"{edges.size} edges are too few for the ideal clock")
    solution, *_ = np.linalg.lstsq(rows, edges, rcond=None)
    error = edges - rows[:, :2] @ solution[:2]
    return error - error.mean()


def tie_peak_to_peak(edges, fm_hz=None):
    return float(np.ptp(time_interval_error(edges, fm_hz)))


def cycle_to_cycle_rms(edges):
    """Root mean square of the change from one period to the next."""
    edges = _edges(edges, 3)
    return float(math.sqrt(np.mean(np.square(np.diff(edges, 2)))))


@dataclass(frozen=True)
class Modulation:
    """A sinusoid at fm fitted to a sequence, beside a mean and a straight drift."""
    fm_hz: float
    mean: float
    amplitude: float
    phase_rad: float
    residual_rms: float
    count: int


def _fit(times, values, fm_hz):
    if not fm_hz > 0 or not math.isfinite(fm_hz):
        raise JitterError(f"modulation frequency must be positive, got {fm_hz}")
    # edges inside one whole period span a little less than it
    span = times[-1] - times[0]
    if span * fm_hz < 0.9:
        raise JitterError(f"{span:.4g} s holds less than 0.9 periods of {fm_hz:.4g} Hz")
    w = 2 * math.pi * fm_hz
    centred = times - times.mean()
    rows = np.column_stack([np.ones_like(times), centred / span, np.cos(w * times), np.sin(w * times)])
    if rows.shape[0] < 2 * rows.shape[1]:
        raise JitterError(f"{rows.shape[0]} points are too few for a fit at {fm_hz:.4g} Hz")
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    mean, _, cosine, sine = solution
    residual = values - rows @ solution
    return Modulation(fm_hz=float(fm_hz), mean=float(mean), amplitude=float(math.hypot(cosine, sine)),
                      phase_rad=float(math.atan2(-sine, cosine)), residual_rms=float(residual.std()),
                      count=int(values.size))


def period_modulation(edges, fm_hz):
    """Fit of the periods at fm, each period placed at its middle.

    The amplitude is that of the period's swing (s), and phase_rad the phase of its
    peak against cos(2 pi fm t).
    """
    edges = _edges(edges, 9)
    return _fit(0.5 * (edges[1:] + edges[:-1]), np.diff(edges), fm_hz)


def tie_modulation(edges, fm_hz):
    """Fit of the time interval error at fm (amplitude in s)."""
    edges = _edges(edges, 9)
    return _fit(edges, time_interval_error(edges, fm_hz), fm_hz)


def cycle_to_cycle_of(modulation, f0_hz):
    """Cycle-to-cycle jitter (s rms) that a fitted period swing gives at mean frequency f0."""
    if not f0_hz > modulation.fm_hz:
        raise JitterError(f"mean frequency {f0_hz:.4g} Hz must exceed the modulation's {modulation.fm_hz:.4g} Hz")
    return math.sqrt(2) * modulation.amplitude * math.sin(math.pi * modulation.fm_hz / f0_hz)


def delays(reference, edges, period):
    """(reference edge, delay to the next edge) for every reference edge that has one within a period."""
    reference, edges = _edges(reference), _edges(edges)
    if not period > 0:
        raise JitterError(f"period must be positive, got {period}")
    following = np.searchsorted(edges, reference, side="right")
    keep = following < edges.size
    starts, delay = reference[keep], edges[following[keep]] - reference[keep]
    if starts.size < 2:
        raise JitterError("fewer than two reference edges have a following edge")
    if np.any(delay > period):
        first = starts[np.argmax(delay > period)]
        raise JitterError(f"no edge within a period after the reference edge at {first:.6g} s")
    return starts, delay


def delay_modulation(reference, edges, fm_hz, period):
    """Fit of the delay from each reference edge to the next edge at fm."""
    starts, delay = delays(reference, edges, period)
    return _fit(starts, delay, fm_hz)


def error_pct(measured, predicted):
    """Signed error of a prediction in percent of the measured value."""
    if not (math.isfinite(measured) and math.isfinite(predicted)):
        raise JitterError(f"values must be finite, got {measured} and {predicted}")
    if not measured > 0:
        raise JitterError(f"measured value must be positive, got {measured}")
    return 100 * (predicted - measured) / measured


def worst_error(pairs):
    """(key, error in percent) of the pair whose prediction is furthest off.

    pairs maps a key to (measured, predicted). The first of equal errors wins.
    """
    if not pairs:
        raise JitterError("no pairs to compare")
    errors = {key: error_pct(*pair) for key, pair in pairs.items()}
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]
