"""Edge, frequency, phase and power measurements on simulated waveforms."""

import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    pass


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} samples but value has {v.size}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must be strictly increasing")
    return t, v


def _edges(edges, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} holds a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")
    return edges


def _window(t_start, t_stop):
    if not t_stop > t_start:
        raise MeasureError(f"empty window {t_start} to {t_stop}")


def crossing_indices(v, level, edge="rising"):
    """Indices of the samples just before v crosses level on the given edge."""
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    above = np.asarray(v) >= level
    if edge == "rising":
        return np.flatnonzero(~above[:-1] & above[1:])
    return np.flatnonzero(above[:-1] & ~above[1:])


def crossings(t, v, level, edge="rising"):
    """Times where v crosses level on the given edge, linearly interpolated.

    A sample exactly at level counts as above it, so a waveform that only
    touches the level gives one rising and one falling crossing.
    """
    t, v = _trace(t, v)
    index = crossing_indices(v, level, edge)
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_in(edges, t_start, t_stop):
    """Edges with t_start <= edge <= t_stop."""
    _window(t_start, t_stop)
    edges = _edges(edges)
    return edges[(edges >= t_start) & (edges <= t_stop)]


def frequency(edges):
    """Mean frequency of an edge train, (count - 1) / (last - first)."""
    edges = _edges(edges)
    if edges.size < 2:
        raise MeasureError(f"frequency needs two edges, got {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


@dataclass(frozen=True)
class SettledFrequency:
    first: float
    second: float
    residual: float

    @property
    def value(self):
        return self.second


def settle_ratio(half, tau):
    """What a quantity settling as exp(-t / tau) still lacks after two windows of length
    half, as a multiple of the change between their means."""
    if not (half > 0 and tau > 0):
        raise MeasureError(f"window half {half} and time constant {tau} must be positive")
    x = math.exp(-half / tau)
    return x / (1 - x)


def settled_frequency(edges, t_start, t_stop, tau, tolerance):
    """Frequency of an edge train once its slowest node (time constant tau) has settled.

    The window from t_start to t_stop is split into halves. If the frequency settles as
    exp(-t / tau), the second half's mean lacks settle_ratio times the change between the
    halves' means, and that residual, relative to the second half, must be within
    tolerance. A trace that stops early raises, so a figure is never read short.
    """
    _window(t_start, t_stop)
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance}")
    edges = _edges(edges)
    half = (t_stop - t_start) / 2
    means = []
    for start in (t_start, t_start + half):
        inside = edges[(edges >= start) & (edges <= start + half)]
        if inside.size < 3:
            raise MeasureError(f"{inside.size} edges between {start:.4g} and {start + half:.4g} s, need three")
        means.append(frequency(inside))
    first, second = means
    residual = abs(first - second) * settle_ratio(half, tau) / second
    if residual > tolerance:
        raise NotSettled(f"frequency still moving: {first:.7g} then {second:.7g} Hz, {residual:.2e} short "
                         f"of settled with a {tau * 1e9:.3g} ns time constant (tolerance {tolerance:.1e})")
    return SettledFrequency(first, second, residual)


@dataclass(frozen=True)
class PeriodStats:
    count: int
    mean: float
    std: float
    minimum: float
    maximum: float

    @property
    def peak_to_peak(self):
        return self.maximum - self.minimum


def period_stats(edges):
    """Statistics of the periods between consecutive edges, in seconds."""
    edges = _edges(edges)
    if edges.size < 2:
        raise MeasureError(f"period_stats needs two edges, got {edges.size}")
    periods = np.diff(edges)
    return PeriodStats(
        count=periods.size,
        mean=float(periods.mean()),
        std=float(periods.std()),
        minimum=float(periods.min()),
        maximum=float(periods.max()),
    )


def frequency_error_ppm(edges, target_hz, t_start, t_stop):
    """Signed error of the mean frequency inside the window, in ppm of target."""
    if not target_hz > 0:
        raise MeasureError(f"target frequency must be positive, got {target_hz}")
    inside = edges_in(edges, t_start, t_stop)
    if inside.size < 2:
        raise MeasureError(
            f"{inside.size} edges between {t_start:g} and {t_stop:g} s, need two")
    return (frequency(inside) / target_hz - 1.0) * 1e6


@dataclass(frozen=True)
class PhaseError:
    times: np.ndarray
    error_ps: np.ndarray

    @property
    def peak_to_peak_ps(self):
        return float(self.error_ps.max() - self.error_ps.min())

    @property
    def mean_ps(self):
        return float(self.error_ps.mean())


def phase_error_ps(ref_edges, fb_edges, t_start, t_stop):
    """fb minus ref in ps for every reference edge inside the window.

    Each reference edge is paired with the nearest feedback edge, which may
    lie just outside the window. A pair further apart than half the median
    reference period means a missing or slipped edge and raises.
    """
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "feedback edges")
    if ref_edges.size < 2:
        raise MeasureError("need two reference edges to know the reference period")
    if fb_edges.size < 1:
        raise MeasureError("no feedback edges")
    half_period = 0.5 * float(np.median(np.diff(ref_edges)))

    ref = edges_in(ref_edges, t_start, t_stop)
    if ref.size < 1:
        raise MeasureError(f"no reference edge between {t_start:g} and {t_stop:g} s")

    if fb_edges.size == 1:
        nearest = np.zeros(ref.size, dtype=int)
    else:
        after = np.clip(np.searchsorted(fb_edges, ref), 1, fb_edges.size - 1)
        before = after - 1
        closer_before = np.abs(fb_edges[before] - ref) <= np.abs(fb_edges[after] - ref)
        nearest = np.where(closer_before, before, after)
    error = fb_edges[nearest] - ref

    stray = np.flatnonzero(np.abs(error) >= half_period)
    if stray.size:
        first = stray[0]
        raise MeasureError(
            f"reference edge at {ref[first]:.6g} s has no feedback edge within "
            f"half a period ({half_period:.4g} s), nearest is {error[first]:.4g} s away")
    return PhaseError(times=ref, error_ps=error * 1e12)


def phase_wander_ps(ref_edges, fb_edges, t_start, t_stop):
    """Peak-to-peak of fb minus ref over the window, in ps."""
    return phase_error_ps(ref_edges, fb_edges, t_start, t_stop).peak_to_peak_ps


def _interpolate_window(t, y, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return times, values


def average_power_mw(t, current, vdd, t_start, t_stop, convention="source"):
    """Time average of vdd times the supply current over the window, in mW.

    With convention "source" the current is the one ngspice reports for the
    supply's voltage source, which flows into its positive terminal and so
    is negative while the source delivers power. With "load" the current is
    the one drawn by the circuit, positive while it draws. vdd may be a
    number or a waveform on the same time points.
    """
    if convention == "source":
        sign = -1.0
    elif convention == "load":
        sign = 1.0
    else:
        raise MeasureError(f"convention must be 'source' or 'load', not {convention!r}")
    _window(t_start, t_stop)
    t, current = _trace(t, current)
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s leaves the run {t[0]:g} to {t[-1]:g} s")
    supply = np.asarray(vdd, dtype=float)
    if supply.ndim and supply.shape != t.shape:
        raise MeasureError(f"supply has {supply.size} samples but time has {t.size}")
    supply = np.broadcast_to(supply, t.shape)
    if not np.all(np.isfinite(supply)):
        raise MeasureError("supply voltage holds a non-finite sample")

    power = sign * supply * current
    times, values = _interpolate_window(t, power, t_start, t_stop)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return energy / (t_stop - t_start) * 1e3


def worst(values, key=abs):
    """Return (label, value) of the entry with the largest key(value).

    values is a mapping of labels to numbers or a sequence, whose labels are
    then the indices. The first of equal entries wins.
    """
    if isinstance(values, Mapping):
        items = list(values.items())
    else:
        items = list(enumerate(values))
    if not items:
        raise MeasureError("worst of nothing")
    for label, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"{label}: value {value} is not finite")
    return max(items, key=lambda item: key(item[1]))


def step_lag(edges, step_s, before, after, least_change=1e-3):
    """How long an oscillator's phase lags a step of its control at step_s.

    Straight lines are fitted to the edge times against edge count in the two windows,
    one before the step and one after the frequency has settled. A control that moved the
    frequency at once would have them meet at step_s, so their meeting point less step_s
    is the lag, whatever the shape of the settling between.
    """
    edges = _edges(edges)
    lines = []
    for name, (start, stop) in (("before", before), ("after", after)):
        _window(start, stop)
        index = np.flatnonzero((edges >= start) & (edges <= stop))
        if index.size < 3:
            raise MeasureError(f"{index.size} edges in the window {name} the step, need three")
        period, offset = np.polyfit(index.astype(float), edges[index], 1)
        lines.append((period, offset))
    (first, start_at), (second, settled_at) = lines
    if abs(first - second) < least_change * first:
        raise MeasureError(f"the period moved by {abs(first / second - 1):.2e}, too little to time")
    count = (settled_at - start_at) / (first - second)
    return float(start_at + first * count - step_s)
