"""Figures of a banked oscillator's tuning curves: overlap, steps, tuning, supply and Kvco."""

import numpy as np


class FigureError(ValueError):
    pass


def _vector(values, name, size=None, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise FigureError(f"{name} must be one-dimensional, got shape {values.shape}")
    if size is not None and values.size != size:
        raise FigureError(f"{name} has {values.size} values, expected {size}")
    if values.size < least:
        raise FigureError(f"{name} needs at least {least} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise FigureError(f"{name} holds a non-finite value")
    return values


def _frequencies(values, name, size=None, least=1):
    values = _vector(values, name, size, least)
    if np.any(values <= 0):
        raise FigureError(f"{name} holds a frequency that is not positive")
    return values


def _falling(values, name):
    """Bank code 0 is fastest, so every edge must fall from one code to the next."""
    if np.any(np.diff(values) >= 0):
        code = int(np.flatnonzero(np.diff(values) >= 0)[0])
        raise FigureError(f"{name}: code {code + 1} is not slower than code {code}")


def _bands(low, high):
    low = _frequencies(low, "lower edges", least=1)
    high = _frequencies(high, "upper edges", size=low.size)
    if np.any(high <= low):
        raise FigureError("a band's upper edge is not above its lower edge")
    return low, high


def tuning_pct(low, high):
    """Tuning of every band over the control window, in percent of its lower edge."""
    low, high = _bands(low, high)
    return 100 * (high - low) / low


def overlap_pct(low, high):
    """Overlap of every pair of adjacent codes, in percent of the narrower band.

    low and high are the band edges in code order. A pair that leaves a gap gives a
    negative overlap.
    """
    low, high = _bands(low, high)
    if low.size < 2:
        raise FigureError("overlap needs two bands")
    _falling(low, "lower edges")
    _falling(high, "upper edges")
    width = high - low
    narrower = np.minimum(width[:-1], width[1:])
    return 100 * (high[1:] - low[:-1]) / narrower


def step_pct(middle):
    """Frequency step from every code to the next, in percent of the slower one."""
    middle = _frequencies(middle, "mid-window frequencies", least=2)
    _falling(middle, "mid-window frequencies")
    return 100 * (middle[:-1] / middle[1:] - 1)


def supply_sensitivity(plus, minus, nominal, step):
    """Percent of frequency per percent of supply, from runs at (1 + step) and (1 - step) vdd.

    The sign is kept, so a frequency that falls as the supply rises reads negative.
    """
    nominal = _frequencies(np.atleast_1d(nominal), "nominal frequencies")
    plus = _frequencies(np.atleast_1d(plus), "frequencies at high supply", size=nominal.size)
    minus = _frequencies(np.atleast_1d(minus), "frequencies at low supply", size=nominal.size)
    if not (np.isfinite(step) and 0 < step < 1):
        raise FigureError(f"supply step must be a fraction between 0 and 1, got {step}")
    return (plus - minus) / nominal / (2 * step)


def worst_magnitude(values):
    """Largest magnitude of a signed set, such as supply sensitivities of every band."""
    values = _vector(values, "values")
    return float(np.abs(values).max())


def kvco(vctrl, frequency):
    """Gain of every slice between adjacent control voltages, in Hz per volt."""
    vctrl = _vector(vctrl, "control voltages", least=2)
    frequency = _frequencies(frequency, "frequencies", size=vctrl.size)
    if np.any(np.diff(vctrl) <= 0):
        raise FigureError("control voltages must rise strictly")
    return np.diff(frequency) / np.diff(vctrl)


def kvco_ratio(vctrl, frequency):
    """Largest over smallest gain across the slices of one tuning curve."""
    slope = kvco(vctrl, frequency)
    if np.any(slope <= 0):
        slice_index = int(np.flatnonzero(slope <= 0)[0])
        raise FigureError(f"tuning curve does not rise in slice {slice_index}")
    return float(slope.max() / slope.min())


def span_available(fastest_high, slowest_low):
    """Ratio from the top of the fastest band to the bottom of the slowest."""
    fastest_high, slowest_low = _frequencies([fastest_high, slowest_low], "span edges")
    if fastest_high <= slowest_low:
        raise FigureError("the fastest band's top is not above the slowest band's bottom")
    return float(fastest_high / slowest_low)


def span_needed(f_low, f_high, corner_spread, margin):
    """Span that bank and tuning must give at one corner to cover f_low to f_high at every corner."""
    f_low, f_high, corner_spread, margin = _frequencies(
        [f_low, f_high, corner_spread, margin], "span terms")
    if f_high <= f_low:
        raise FigureError("the range's top is not above its bottom")
    if corner_spread < 1 or margin < 1:
        raise FigureError("corner spread and margin are factors of 1 or more")
    return float(f_high / f_low * corner_spread * margin)


def reach_over(reach, limit):
    """Top of a band over the frequency that it must reach; above 1 leaves room for wiring."""
    reach, limit = _frequencies([reach, limit], "reach and limit")
    return float(reach / limit)
