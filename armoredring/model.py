"""Phase-domain model of the armoredring loop: gain, margin, noise and a time-domain loop."""

import argparse
import bisect
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from armoredring.params import ParamsError, load

# controller constants
N_MIN, N_MAX = 10, 20
CONTROLLER_REF_HZ = 50e6
CONTROLLER_WINDOW_V = (0.6, 1.25)
CONTROLLER_PRESET_V = (0.925, 0.6, 1.25, 0.925)
# window comparator's taps on its own string, as fractions of vdd (spice/vwindow.spice)
WINDOW_TRIP_FRACTIONS = (6 / 24, 19 / 24)
CONTROLLER_MID_V = CONTROLLER_PRESET_V[0]
CAL_STOP_HZ = 1000e6
TRIM_BANDWIDTH_HZ = 2e6
TRIM_GAIN = 0.93
TRIM_R_OHM = 14e3
TRIM_ICP0_A = 27.4e-6
TRIM_RATIO = 3.037
TRIM_CODES = 32
COUNT_S = 160e-9

# The preset switch's on resistance is not in the parameter file. 500 Ohm is a
# placeholder for the lpf's transmission gate. It is small against R, so R*C1 sets the settling.
PRESET_SWITCH_OHM = 500.0

# Below this |1 + lam tau| a filter mode and the oscillator's lag are taken as equal:
# the general form would divide a cancelling difference by it.
RESONANT_SHARE = 1e-6


class ModelError(ValueError):
    pass


# tuning tables

def band_table(params, table="corner"):
    if table == "corner":
        return params["bands"]
    if table == "other":
        return params["bands_other_temp"]
    raise ModelError(f"table must be 'corner' or 'other', not {table!r}")


def frequency_at(entry, vctrl):
    """Oscillator frequency of one band at vctrl, linear between table points."""
    return TuningCurve(entry).frequency(vctrl)


class TuningCurve:
    def __init__(self, entry):
        self.vctrl = [float(v) for v in entry["vctrl_v"]]
        self.f = [float(f) for f in entry["f_hz"]]
        self.slope = [
            (f1 - f0) / (v1 - v0)
            for v0, v1, f0, f1 in zip(self.vctrl, self.vctrl[1:], self.f, self.f[1:])
        ]
        self.floor = 0.1 * self.f[0]

    def piece(self, vctrl):
        i = bisect.bisect_right(self.vctrl, vctrl) - 1
        return min(max(i, 0), len(self.slope) - 1)

    def frequency(self, vctrl):
        i = self.piece(vctrl)
        return max(self.f[i] + self.slope[i] * (vctrl - self.vctrl[i]), self.floor)

    def local(self, vctrl):
        """Frequency and slope of the piece that holds vctrl."""
        i = self.piece(vctrl)
        f = self.f[i] + self.slope[i] * (vctrl - self.vctrl[i])
        if f <= self.floor:
            return self.floor, 0.0
        return f, self.slope[i]

    def vctrl_for(self, f):
        """Control voltage for frequency f, or None outside the table."""
        if not self.f[0] <= f <= self.f[-1]:
            return None
        i = min(bisect.bisect_right(self.f, f) - 1, len(self.slope) - 1)
        return self.vctrl[i] + (f - self.f[i]) / self.slope[i]


# controller choice

def calibration_table(params, table="corner"):
    """Window-end frequencies of the bands that cold calibration counts, slowest first."""
    low_v, high_v = params["window_v"]
    counted = []
    for entry in reversed(band_table(params, table)):
        curve = TuningCurve(entry)
        f_low, f_high = curve.frequency(low_v), curve.frequency(high_v)
        counted.append((entry["band"], f_low, f_high))
        if f_low > CAL_STOP_HZ:
            break
    return counted


def trim_current(n, kvco_hz_v):
    return 2 * math.pi * TRIM_BANDWIDTH_HZ * n / (TRIM_GAIN * TRIM_R_OHM * kvco_hz_v)


def trim_code(n, kvco_hz_v):
    icp = trim_current(n, kvco_hz_v)
    code = math.floor(31 * math.log(icp / TRIM_ICP0_A) / math.log(TRIM_RATIO) + 0.5)
    return min(max(code, 0), TRIM_CODES - 1)


def choose(params, n, table="corner"):
    """Band, trim, psel and target voltage that the controller picks for N, or None (cal_fail).

    Ties in band margin go to the slower band, which calibration counts first. The preset is
    chosen against the nominal levels, as the controller knows no others; the loop then
    relaxes to the measured level of that code.
    """
    if isinstance(n, bool) or not isinstance(n, int) or not N_MIN <= n <= N_MAX:
        return None
    f_target = n * params["ref_hz"]
    best = _best(params, f_target, table)
    if best is None:
        return None
    band, f_low, f_high = best
    psel, v_target = _preset_for(f_target, f_low, f_high)
    return band, counted_trim(n, f_low, f_high), psel, v_target


def _best(params, f_target, table):
    best = None
    for band, f_low, f_high in calibration_table(params, table):
        if not f_low <= f_target <= f_high:
            continue
        margin = min(f_target / f_low, f_high / f_target)
        if best is None or margin > best[0]:
            best = (margin, band, f_low, f_high)
    return None if best is None else best[1:]


def choice_at(params, f_target, table):
    """Band and psel that the table's choice gives for a target frequency, or None."""
    best = _best(params, f_target, table)
    if best is None:
        return None
    band, f_low, f_high = best
    return band, _preset_for(f_target, f_low, f_high)[0]


def _reach(params, band, table):
    curve = TuningCurve(band_table(params, table)[band])
    low_v, high_v = params["window_v"]
    return curve.frequency(low_v), curve.frequency(high_v)


def _inside(f_target, f_low, f_high):
    """The retune's test on a band's fresh ends: the target a sixteenth of the span inside."""
    margin = (f_high - f_low) / 16
    return f_low + margin <= f_target <= f_high - margin


def _preset_for(f_target, f_low, f_high):
    low_v, high_v = CONTROLLER_WINDOW_V
    v_target = low_v + (high_v - low_v) * (f_target - f_low) / (f_high - f_low)
    levels = CONTROLLER_PRESET_V
    return min(range(len(levels)), key=lambda k: (abs(levels[k] - v_target), k)), v_target


def _held_level(psel):
    """Preset level that the two-end count leaves vctrl at: the low end for a low release
    level, the high end for the others."""
    return 1 if psel == 1 else 2


def _level_v(params, level):
    return params["preset_levels_v"][level]


def _probe(params, band, level, f_target, counted, running):
    """The search's rule as (too fast, too slow): the band's reach estimated from the count at
    the held level and the stored span must hold the target an eighth of that span inside."""
    stored = {b: f_high - f_low for b, f_low, f_high in counted}
    if band < counted[-1][0]:
        return True, False
    span = stored[band]
    f_level = TuningCurve(band_table(params, running)[band]).frequency(_level_v(params, level))
    f_low = f_level - {1: 0.0, 0: span / 2, 3: span / 2, 2: span}[level]
    return f_low + span / 8 > f_target, f_low + span - span / 8 < f_target


def _probe_fast(params, band, level, f_target, counted, running):
    return _probe(params, band, level, f_target, counted, running)[0]


def _search(params, f_target, counted, running, band, level, slower):
    """Band that the search at the held level ends on, stepping from band: slower for a band
    too fast, to the first band that is not too fast, else faster, to the first band that is not
    too slow, or the one before it if that is too fast."""
    fastest = counted[-1][0]
    if slower:
        while band < 15:
            band += 1
            if not _probe_fast(params, band, level, f_target, counted, running):
                return band
        return band
    good = band
    while band > 0 and band - 1 >= fastest:
        band -= 1
        fast, slow = _probe(params, band, level, f_target, counted, running)
        if fast:
            return good
        if not slow:
            return band
        good = band
    return good


def search_trim(params, n, band, level, counted_band, calibrated, running):
    """Trim, psel and target voltage after a search ending on band at the held level, from the
    span of the band last counted at both ends scaled by the two bands' counts at that level.
    Of the codes the count phases give, the one furthest from the exact gain's is kept."""
    f_target = n * params["ref_hz"]
    low, high = _reach(params, counted_band, running)
    if band == counted_band:
        return (counted_trim(n, low, high), *_preset_for(f_target, low, high))
    f_end = TuningCurve(band_table(params, running)[band]).frequency(_level_v(params, level))
    f_ref = {1: low, 2: high}.get(level, (low + high) / 2)
    reads = [{math.floor(x + 1e-9), math.ceil(x - 1e-9)} for x in (low * COUNT_S, high * COUNT_S)]
    short = {math.floor(f_end * COUNT_S / 2 + 1e-9), math.ceil(f_end * COUNT_S / 2 - 1e-9)}
    spans = set()
    for l in reads[0]:
        for h in reads[1]:
            ref2 = {1: 2 * l, 2: 2 * h}.get(level, l + h)
            for c in short:
                if h > l and ref2 > 0:
                    spans.add(min((h - l) * 2 * c * 2 // ref2, 511))
    span_v = CONTROLLER_WINDOW_V[1] - CONTROLLER_WINDOW_V[0]
    span_hz = (high - low) * f_end / f_ref
    codes = sorted({trim_code(n, span / COUNT_S / span_v) for span in spans if span > 0})
    if not codes:
        raise ModelError(f"band {counted_band} counts {reads[0]} to {reads[1]} give no span")
    ideal = trim_current(n, span_hz / span_v)
    trim = max(codes, key=lambda code: abs(math.log(TRIM_ICP0_A * TRIM_RATIO ** (code / 31) / ideal)))

    # release level from the target's place in the reach estimated as in the probe rule
    stored = {b: f_high - f_low for b, f_low, f_high in calibration_table(params, calibrated)}[band]
    f_low = f_end - {1: 0.0, 2: stored}.get(level, stored / 2)
    psel, v_target = _preset_for(f_target, f_low, f_low + stored)
    return trim, psel, v_target


def retune(params, n, calibrated="corner", running="corner"):
    """Band, trim, psel, target voltage and path of a retune to N, by the controller's rule, or None.

    The band is chosen from the table counted on `calibrated`, and counted again at both window
    ends on `running`. A target outside the fresh reach rescales the table by the ratio of the
    band's stored to fresh centres and chooses again. A second miss searches band by band from
    the band last counted, at the level its count left vctrl at, toward the target its fresh
    ends show, and trims from that band's span scaled by the counts. Otherwise the trim comes
    from the fresh ends of the band that the loop closes on.
    """
    first = choose(params, n, calibrated)
    if first is None:
        return None
    f_target = n * params["ref_hz"]
    band, _, psel, _ = first
    path = "table"
    f_low, f_high = _reach(params, band, running)
    if not _inside(f_target, f_low, f_high):
        counted = calibration_table(params, calibrated)
        stored = {b: (low, high) for b, low, high in counted}
        scale = sum(stored[band]) / (f_low + f_high)
        second = choice_at(params, f_target * scale, calibrated)
        if second is not None and second[0] != band:
            band, psel = second
            path = "rescaled"
            f_low, f_high = _reach(params, band, running)
        if path != "rescaled" or not _inside(f_target, f_low, f_high):
            level = _held_level(psel)
            slower = f_target < f_low + (f_high - f_low) / 16
            end = _search(params, f_target, counted, running, band, level, slower)
            trim, psel, v_target = search_trim(params, n, end, level, band, calibrated, running)
            return end, trim, psel, v_target, "search"
    _, v_target = _preset_for(f_target, f_low, f_high)
    return band, counted_trim(n, f_low, f_high), psel, v_target, path


def counted_trim(n, f_low, f_high):
    """The trim code the controller sets from the band's counts, at the worse count phase.

    Each end count reads floor or ceil of f x 160 ns, so the span the controller sees can
    be one count either side of the exact one. Of the codes those spans give, we keep the
    one whose current lies furthest from the exact gain's, so the loop figures hold for
    either phase.
    """
    span_v = CONTROLLER_WINDOW_V[1] - CONTROLLER_WINDOW_V[0]
    reads = [{math.floor(x + 1e-9), math.ceil(x - 1e-9)} for x in (f_low * COUNT_S, f_high * COUNT_S)]
    spans = {h - l for l in reads[0] for h in reads[1]}
    ideal = trim_current(n, (f_high - f_low) / span_v)
    codes = sorted({trim_code(n, span / COUNT_S / span_v) for span in spans if span > 0})
    if not codes:
        raise ModelError(f"band counts {reads[0]} to {reads[1]} give no span")
    return max(codes, key=lambda code: abs(math.log(TRIM_ICP0_A * TRIM_RATIO ** (code / 31) / ideal)))


# time-domain loop

class _Filter:
    """R in series with C1, C2 and the converter's load in shunt, preset switch to vref.

    The state (vctrl, vzero) is advanced exactly for a constant pump current, in the
    modal form of the 2 by 2 system, so a segment can be evaluated at any time.
    """

    def __init__(self, params):
        lpf = params["filter"]
        self.r = lpf["r_ohm"]
        self.c1 = lpf["c1_f"]
        self.c2 = lpf["c2_f"] + lpf["vctrl_load_f"]
        self.modes = {preset: self._mode(preset) for preset in (False, True)}

    def _mode(self, preset):
        g = 1.0 / PRESET_SWITCH_OHM if preset else 0.0
        a = -(1.0 / self.r + g) / self.c2
        b = 1.0 / (self.r * self.c2)
        c = 1.0 / (self.r * self.c1)
        d = -c
        trace, det = a + d, a * d - b * c
        root = math.sqrt(trace * trace - 4 * det)
        if preset:
            lam = ((trace + root) / 2, (trace - root) / 2)
        else:
            lam = (0.0, trace)
        return {"g": g, "a": a, "b": b, "lam": lam}

    def segment(self, vctrl, vzero, current, preset, vref):
        return _Segment(self.modes[preset], self.c2, vctrl, vzero, current, vref)


class _Segment:
    def __init__(self, mode, c2, vctrl, vzero, current, vref):
        a, b, (l1, l2) = mode["a"], mode["b"], mode["lam"]
        self.lam = (l1, l2)
        self.b = b
        self.row = (l1 - a, l2 - a)
        det = b * (l2 - l1)

        u = (current + mode["g"] * vref) / c2
        z = ((l2 - a) * vctrl - b * vzero) / det, (-(l1 - a) * vctrl + b * vzero) / det
        w = (l2 - a) * u / det, -(l1 - a) * u / det

        self.const, self.ramp, self.exp = [], [], []
        for lam, zi, wi in zip(self.lam, z, w):
            if lam == 0.0:
                self.const.append(zi)
                self.ramp.append(wi)
                self.exp.append(0.0)
            else:
                self.const.append(-wi / lam)
                self.ramp.append(0.0)
                self.exp.append(zi + wi / lam)

    def modal(self, t):
        return [
            c + r * t + (e * math.exp(lam * t) if e else 0.0)
            for c, r, e, lam in zip(self.const, self.ramp, self.exp, self.lam)
        ]

    def state(self, t):
        q1, q2 = self.modal(t)
        return self.b * (q1 + q2), self.row[0] * q1 + self.row[1] * q2

    def vctrl(self, t):
        q1, q2 = self.modal(t)
        return self.b * (q1 + q2)

    def vctrl_integral(self, t):
        total = 0.0
        for c, r, e, lam in zip(self.const, self.ramp, self.exp, self.lam):
            total += c * t + r * t * t / 2
            if e:
                total += e * math.expm1(lam * t) / lam
        return self.b * total

    def _terms(self, tau):
        """vctrl as C + R t + sum of E exp(lam t), each E scaled for a pole of tau behind it.

        A mode whose rate equals the pole's (lam tau = -1) has no such scaling, and is
        returned apart: through the pole it gives E (t / tau) exp(-t / tau).
        """
        level = self.b * sum(self.const)
        slope = self.b * sum(self.ramp)
        terms, resonant = [], []
        for e, lam in zip(self.exp, self.lam):
            if e:
                gain = 1 + lam * tau
                if abs(gain) < RESONANT_SHARE:
                    resonant.append(self.b * e)
                else:
                    terms.append((self.b * e / gain, lam))
        return level, slope, terms, resonant

    def lagged(self, t, start, tau):
        """vctrl through one pole of tau, from start at the segment's beginning."""
        level, slope, terms, resonant = self._terms(tau)
        decay = math.exp(-t / tau)
        value = start * decay + level * (1 - decay) + slope * (t - tau * (1 - decay))
        for amplitude, lam in terms:
            value += amplitude * (math.exp(lam * t) - decay)
        for amplitude in resonant:
            value += amplitude * (t / tau) * decay
        return value

    def lagged_integral(self, t, start, tau):
        level, slope, terms, resonant = self._terms(tau)
        decay = math.exp(-t / tau)
        rise = -math.expm1(-t / tau)
        total = start * tau * rise + level * (t - tau * rise) + slope * (t * t / 2 - tau * t + tau * tau * rise)
        for amplitude, lam in terms:
            total += amplitude * (math.expm1(lam * t) / lam - tau * rise)
        for amplitude in resonant:
            total += amplitude * tau * (rise - (t / tau) * decay)
        return total


class Loop:
    """Event-driven loop, one reference period a call.

    The first fb rising edge comes phase_s after the first reference edge (negative: before
    it, with the detector already pulling down). Inputs (n, band, trim, psel, preset, loop_en, div_rst, table) are set between calls,
    as pll_ctrl drives them. The oscillator phase is counted in its own cycles, the
    divider reloads on the oscillator's rising edge and fb stays high one oscillator period.
    frequency_hz is the oscillator's mean over the last reference period, as a counter sees it,
    because vctrl at the period's end still carries the pump's ripple.
    """

    substeps = 8

    def __init__(self, params, n=20, band=0, trim=16, vctrl=0.925, vzero=None, phase_s=0.0,
                 table="corner"):
        self.params = params
        self.n, self.band, self.trim, self.table = n, band, trim, table
        self.psel = 0
        self.preset = False
        self.loop_en = True
        self.div_rst = False

        self.period_s = 1.0 / params["ref_hz"]
        self.reset_pulse_s = params["pfd"]["reset_pulse_s"]
        self.vdd_v = params["vdd_v"]
        self._filter = _Filter(params)
        # the loop bench's parameters hold the corner's table alone
        tables = ("corner", "other") if "bands_other_temp" in params else ("corner",)
        self._curves = {name: [TuningCurve(entry) for entry in band_table(params, name)] for name in tables}

        self.lag_s = params["oscillator_lag_s"]
        self.time_s = 0.0
        self.vctrl_v = float(vctrl)
        self.vzero_v = float(vctrl if vzero is None else vzero)
        self._level = self.vctrl_v
        self._check_inputs()

        # divider and detector
        self._up = self._dn = False
        self._reset_at = None
        self._held = False
        f0 = self._curve().frequency(self.vctrl_v)
        if phase_s >= 0:
            self._phase = -phase_s * f0
            self._next_reload = 0
            self._fall_phase = None
            self._fb_level = 0
        else:
            # fb rose before the first reference edge, so the detector is already pulling down.
            self._phase = -phase_s * f0
            self._next_reload = n
            self._fall_phase = 1 if self._phase < 1 else None
            self._fb_level = 1 if self._phase < 1 else 0
            if self.loop_en:
                self._dn = True
                segment = self._segment()
                self.vctrl_v, self.vzero_v = segment.state(-phase_s)

        self._last_ref_s = 0.0
        self._last_fb_s = phase_s
        self.phase_error_s = phase_s
        self.frequency_hz = f0
        self.frequency_error_ppm = self._ppm()

    # inputs and helpers

    def _check_inputs(self):
        for name, low, high in (("n", 2, 31), ("band", 0, 15), ("trim", 0, 31), ("psel", 0, 3)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
                raise ModelError(f"{name} must be an integer in {low} to {high}, not {value!r}")
        if self.table not in ("corner", "other"):
            raise ModelError(f"table must be 'corner' or 'other', not {self.table!r}")
        if self.table not in self._curves:
            raise ModelError("the parameters hold no table for the other end of the temperature range")

    def _curve(self):
        return self._curves[self.table][self.band]

    def window_bits(self):
        """The window comparator's outputs (vlow, vhigh) for vctrl at the end of the last period."""
        low, high = (fraction * self.vdd_v for fraction in WINDOW_TRIP_FRACTIONS)
        return int(self.vctrl_v < low), int(self.vctrl_v > high)

    def _current(self):
        if not self.loop_en:
            return 0.0
        pump = self.params["pump"]
        current = 0.0
        if self._up:
            current += pump["icp_up_a"][self.trim] * pump["pulse_ratio_up"]
        if self._dn:
            current -= pump["icp_down_a"][self.trim] * pump["pulse_ratio_down"]
        return current

    def _segment(self):
        vref = self.params["preset_levels_v"][self.psel]
        return self._filter.segment(self.vctrl_v, self.vzero_v, self._current(), self.preset, vref)

    def _ppm(self):
        return (self.frequency_hz / (self.n * self.params["ref_hz"]) - 1.0) * 1e6

    def _control(self, segment, t0, start):
        """The oscillator's control in a segment, as functions of the segment's time: its
        level and its integral from t0. start is its level at the segment's beginning.

        The oscillator follows vctrl through a single pole of oscillator_lag_s.
        """
        lag = self.lag_s
        if lag <= 0:
            base = segment.vctrl_integral(t0)
            return segment.vctrl, lambda x: segment.vctrl_integral(x) - base
        base = segment.lagged_integral(t0, start, lag)
        return (lambda x: segment.lagged(x, start, lag),
                lambda x: segment.lagged_integral(x, start, lag) - base)

    def _set_both(self, t):
        if self._up and self._dn and self._reset_at is None:
            self._reset_at = t + self.reset_pulse_s

    # one period

    def cycle(self):
        """Advance one reference period. Returns the fb edges in it as (seconds after this
        period's rising reference edge, level after the edge), in time order."""
        self._check_inputs()
        period = self.period_s
        curve = self._curve()
        edges = []

        # divider reset
        if self.div_rst:
            if self._fb_level:
                edges.append((0.0, 0))
            self._fb_level = 0
            self._fall_phase = None
            self._next_reload = None
            self._held = True
        elif self._held:
            self._held = False
            self._next_reload = math.floor(self._phase) + 1

        # reference edge
        if self.loop_en:
            self._up = True
            self._set_both(0.0)
        else:
            self._up = self._dn = False
            self._reset_at = None

        phase_start = self._phase
        t = 0.0
        step = period / self.substeps
        while t < period:
            segment = self._segment()
            start = t
            end = period if self._reset_at is None else min(period, self._reset_at)
            start_level = self._level
            event = None

            while t < end and event is None:
                t1 = min(end, t + step)
                t0r, t1r = t - start, t1 - start
                level, area = self._control(segment, t0r, start_level)
                v_ref = level(0.5 * (t0r + t1r))
                f_ref, slope = curve.local(v_ref)

                def gained(x):
                    return f_ref * (x - t0r) + slope * (area(x) - v_ref * (x - t0r))

                advance = gained(t1r)
                targets = [p for p in (self._next_reload, self._fall_phase) if p is not None]
                target = min(targets) if targets else None
                if target is not None and self._phase + advance >= target:
                    need = target - self._phase
                    tau = t0r + need / f_ref
                    for _ in range(4):
                        tau = min(max(tau, t0r), t1r)
                        rate = max(f_ref + slope * (level(tau) - v_ref), curve.floor)
                        tau -= (gained(tau) - need) / rate
                    tau = min(max(tau, t0r), t1r)
                    t = start + tau
                    self._level = level(tau)
                    self._phase = target
                    event = "rise" if target == self._next_reload else "fall"
                else:
                    self._level = level(t1r)
                    self._phase += advance
                    t = t1

            vctrl, vzero = segment.state(t - start)
            self.vctrl_v = min(max(vctrl, 0.0), self.vdd_v)
            self.vzero_v = min(max(vzero, 0.0), self.vdd_v)

            if event == "rise":
                edges.append((t, 1))
                self._fb_level = 1
                self._fall_phase = self._next_reload + 1
                self._next_reload += self.n
                self._last_fb_s = self.time_s + t
                if self.loop_en:
                    self._dn = True
                    self._set_both(t)
            elif event == "fall":
                edges.append((t, 0))
                self._fb_level = 0
                self._fall_phase = None
            elif self._reset_at is not None and t >= self._reset_at:
                self._up = self._dn = False
                self._reset_at = None

        # carry into the next period
        if self._reset_at is not None:
            self._reset_at -= period
        self._last_ref_s = self.time_s
        self.time_s += period
        error = self._last_fb_s - self._last_ref_s
        self.phase_error_s = (error + period / 2) % period - period / 2
        self.frequency_hz = (self._phase - phase_start) / period
        self.frequency_error_ppm = self._ppm()
        return edges


def loop_step(params, n, phase_s, cycles, table="corner"):
    """Error of each fb rising edge against its nearest reference edge, for a loop released
    at its lock voltage with fb late by phase_s (time-domain model)."""
    point = operating_point(params, n, table)
    loop = Loop(params, n=n, band=point["band"], trim=point["trim"], vctrl=point["v_lock"],
                phase_s=phase_s)
    period = loop.period_s
    errors = []
    for _ in range(cycles):
        for t, level in loop.cycle():
            if level:
                errors.append(t if t < period / 2 else t - period)
    return np.array(errors)


# noise floors not simulated
# Each is a white floor in dBc/Hz at the named block's output. They are stated, not measured,
# and stand until a bench measures them.

# A 50 MHz crystal reference reaches the tile through a CMOS clock tree. The crystal alone is
# near -155 dBc/Hz, and the tree's last buffers set the floor, which we take at -145.
REFERENCE_FLOOR_DBC_HZ = -145.0

# fb comes from a flop retimed by the output clock. We take -150 dBc/Hz at 50 MHz, the
# noisy end of what CMOS dividers of this size show, so the figure errs high.
DIVIDER_FLOOR_DBC_HZ = -150.0

# The output buffer and clock gate at 1 GHz with edges near 100 ps. A CMOS buffer's floor lies
# near -150 to -160 dBc/Hz, and we take -150. It is added at the output without the loop's shaping,
# which holds for the gate and overstates the buffer, whose noise the divider also sees.
BUFFER_FLOOR_DBC_HZ = -150.0

BOLTZMANN = 1.380649e-23
JITTER_BAND_HZ = (10e3, 25e6)
SOURCES = ("ring", "pump", "resistor", "reference", "divider", "buffer")


# operating point

def kvco_at(entry, vctrl):
    """Local tuning gain (Hz/V) at vctrl, from the table's second-order differences."""
    v = np.asarray(entry["vctrl_v"], dtype=float)
    f = np.asarray(entry["f_hz"], dtype=float)
    return float(np.interp(vctrl, v, np.gradient(f, v)))


def kvco_window(params, entry):
    """Least and largest local gain at the table points inside the control window."""
    low_v, high_v = params["window_v"]
    v = np.asarray(entry["vctrl_v"], dtype=float)
    gain = np.gradient(np.asarray(entry["f_hz"], dtype=float), v)
    inside = gain[(v >= low_v - 1e-9) & (v <= high_v + 1e-9)]
    return float(inside.min()), float(inside.max())


def pump_current(params, trim):
    """Mean of the up and down currents as detector pulses deliver them."""
    pump = params["pump"]
    return 0.5 * (pump["icp_up_a"][trim] * pump["pulse_ratio_up"]
                  + pump["icp_down_a"][trim] * pump["pulse_ratio_down"])


def operating_point(params, n, table="corner"):
    """Band, trim and preset by the controller's retune on a table counted on `table`, with
    lock voltage and gain from the corner's own curves."""
    choice = retune(params, n, calibrated=table)
    if choice is None:
        raise ModelError(f"{params['corner']}: N = {n} has no band (cal_fail)")
    band, trim, psel, v_target, path = choice
    return point_for(params, n, band, trim, psel, v_target, path)


def point_for(params, n, band, trim, psel, v_target=math.nan, path="given", limits=None):
    """The loop's operating point at N in a given band and trim, on the corner's curves, with
    the lock voltage inside limits (the control window unless given)."""

    entry = params["bands"][band]
    f0 = n * params["ref_hz"]
    v_lock = TuningCurve(entry).vctrl_for(f0)
    low_v, high_v = params["window_v"]
    least, most = params["window_v"] if limits is None else limits
    if v_lock is None or not least <= v_lock <= most:
        raise ModelError(f"{params['corner']}: N = {n} can't lock inside the window in band {band}")

    used = sum(low_v - 1e-9 <= v <= high_v + 1e-9 for v in entry["vctrl_v"])
    if used < 7:
        raise ParamsError(f"bands[{band}] is used at N = {n} but has {used} points in the window")

    return {
        "n": n, "band": band, "trim": trim, "psel": psel, "v_target": v_target, "path": path,
        "v_preset": params["preset_levels_v"][psel], "v_lock": v_lock, "f0_hz": f0,
        "kvco_hz_v": kvco_at(entry, v_lock), "kvco_window_hz_v": kvco_window(params, entry),
        "icp_a": pump_current(params, trim),
    }


# loop transfer

def _filter_values(params):
    lpf = params["filter"]
    c2 = lpf["c2_f"] + lpf["vctrl_load_f"]
    total = lpf["c1_f"] + c2
    return lpf["r_ohm"], lpf["c1_f"], c2, total


def filter_impedance(params, f_hz):
    """vctrl over pump current: R and C1 in series, shunted by C2 and the converter's load."""
    r, c1, c2, _ = _filter_values(params)
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return 1.0 / (s * c2 + 1.0 / (r + 1.0 / (s * c1)))


def oscillator_lag(params, f_hz):
    """The oscillator's frequency over the table's at vctrl: one pole of oscillator_lag_s."""
    return 1.0 / (1.0 + 2j * np.pi * np.asarray(f_hz, dtype=float) * params["oscillator_lag_s"])


def open_loop(params, n, icp_a, kvco_hz_v, f_hz):
    """G = Icp/(2 pi) * Z * 2 pi Kvco lag / s / N, in fb radians per reference radian."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    detector = icp_a / (2 * np.pi)
    oscillator = 2 * np.pi * kvco_hz_v * oscillator_lag(params, f_hz) / s
    return detector * filter_impedance(params, f_hz) * oscillator / n


def _charge_response(params):
    """The oscillator phase after a unit charge on the filter, as t + offset + sum of
    amplitude * exp(-t / tau) over the filter's pole and the oscillator's lag, times
    Kvco / (C1 + C2): the inverse transform of Z lag / s.
    """
    r, c1, c2, total = _filter_values(params)
    tau_z = r * c1
    tau_p = r * c1 * c2 / total
    tau_l = params["oscillator_lag_s"]
    if tau_l > 0 and abs(tau_l - tau_p) < 1e-6 * tau_p:
        tau_l = tau_p * (1 + 1e-6)
    terms = []
    if tau_p > 0:
        terms.append((tau_p * (tau_p - tau_z) / (tau_p - tau_l), tau_p))
    if tau_l > 0:
        terms.append((tau_l * (tau_l - tau_z) / (tau_l - tau_p), tau_l))
    return tau_z - tau_p - tau_l, terms, total


def sampled_open_loop(params, n, icp_a, kvco_hz_v, f_hz):
    """Open loop with the detector's sampling, taken exactly in z.

    Each reference edge gives a charge Icp * error / (2 pi f_ref), taken as an impulse,
    and its effect on the oscillator phase (_charge_response) is sampled at the reference edges.
    """
    period = 1.0 / params["ref_hz"]
    offset, terms, total = _charge_response(params)
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) * period)
    sampled = period * z / (z - 1) ** 2 + offset * z / (z - 1)
    for amplitude, tau in terms:
        sampled = sampled + amplitude * z / (z - math.exp(-period / tau))
    return icp_a * kvco_hz_v * period / (n * total) * sampled


def _crossing(gain, f_low, f_high):
    def excess(log_f):
        return math.log(abs(gain(10.0 ** log_f)))

    if excess(math.log10(f_high)) > 0:
        raise ModelError(f"the loop gain stays above 1 up to {f_high:.4g} Hz")
    log_f = optimize.brentq(excess, math.log10(f_low), math.log10(f_high), xtol=1e-10)
    f_c = 10.0 ** log_f
    margin = 180.0 + math.degrees(np.angle(gain(f_c)))
    return f_c, margin


def crossover(params, n, icp_a, kvco_hz_v):
    """Unity-gain frequency (Hz) and phase margin (deg) of the continuous-time loop."""
    return _crossing(lambda f: open_loop(params, n, icp_a, kvco_hz_v, f), 1.0, 1e12)


def sampled_crossover(params, n, icp_a, kvco_hz_v):
    """Unity-gain frequency and phase margin with the detector's sampling, below f_ref / 2."""
    nyquist = 0.5 * params["ref_hz"]
    return _crossing(lambda f: sampled_open_loop(params, n, icp_a, kvco_hz_v, f),
                     1.0, nyquist * (1 - 1e-9))


def transfers(params, n, icp_a, kvco_hz_v, f_hz):
    """Error transfer 1/(1+G) and closed loop G/(1+G)."""
    gain = open_loop(params, n, icp_a, kvco_hz_v, f_hz)
    return 1.0 / (1.0 + gain), gain / (1.0 + gain)


def step_response(params, n, icp_a, kvco_hz_v, t_s):
    """Phase error after a reference phase step, in units of the step, continuous-time."""
    r, c1, c2, total = _filter_values(params)
    tau_z = r * c1
    tau_p = r * c1 * c2 / total
    k = icp_a * kvco_hz_v / (n * total)

    # E(s)/s = s (1 + s tau_p) / (s^2 (1 + s tau_p) + K (1 + s tau_z)), taken in time units of
    # 1/sqrt(K) because the coefficients in seconds are too far apart for scipy
    unit = 1.0 / math.sqrt(k)
    a, b = tau_p / unit, tau_z / unit
    numerator = np.trim_zeros([a, 1.0, 0.0], "f")
    denominator = np.trim_zeros([a, 1.0, b, 1.0], "f")
    _, response = signal.impulse((numerator, denominator), T=np.asarray(t_s, dtype=float) / unit)
    return response


def sampled_step_response(params, n, icp_a, kvco_hz_v, cycles):
    """Phase error at successive reference edges after a phase step, in units of the step.

    Small-signal and exact for narrow pump pulses: the loop of sampled_open_loop run in time.
    """
    period = 1.0 / params["ref_hz"]
    offset, terms, total = _charge_response(params)
    t = np.arange(cycles) * period
    response = t + offset
    for amplitude, tau in terms:
        response = response + amplitude * np.exp(-t / tau)
    response[0] = 0.0
    kick = icp_a * kvco_hz_v * period / (n * total) * response

    error = np.zeros(cycles)
    for k in range(cycles):
        error[k] = 1.0 - np.dot(error[:k], kick[k:0:-1])
    return error


# phase noise

def _free_ring(params, f0_hz, f_hz):
    """Free-running ring phase noise, single-sided S_phi in rad^2/Hz (Hajimiri and Lee).

    One node gives S_phi = (isf_rms^2 S_white + isf_dc^2 S_flicker(f)) / (qmax^2 (2 pi f)^2),
    with S single-sided as .noise gives it, so L(f) = S_phi / 2. isf_dc is the cycle mean of the
    impulse sensitivity and isf_rms its rms, both per unit of qmax. nodes adds uncorrelated
    equivalent nodes. Measured at the N = 20 lock point, it is carried to f0 as (f0 / f_meas)^2:
    bands differ in load capacitance, so qmax goes as 1/f0 at the same swing and device noise.
    """
    ring = params["ring_noise"]
    f = np.asarray(f_hz, dtype=float)
    current = ring["isf_rms"] ** 2 * ring["white_a2_hz"] + ring["isf_dc"] ** 2 * ring["flicker_a2"] / f
    s_phi = ring["nodes"] * current / (ring["qmax_c"] ** 2 * (2 * np.pi * f) ** 2)
    return s_phi * (f0_hz / ring["f0_hz"]) ** 2


def pump_on_share(params):
    """Share d of the reference period that the pump's sources spend on at lock.

    Both are on for the detector's reset pulse, and mismatch keeps one on longer by the same
    fraction of it, which we count as if both were on. Gating passes d of the white density
    but d^2 of the flicker, which is the same through the whole pulse.
    """
    on_time = params["pfd"]["reset_pulse_s"] * (1 + params["pump"]["mismatch_pct"] / 100)
    return on_time * params["ref_hz"]


def phase_noise(params, point, f_hz):
    """Output phase noise by source, single-sided S_phi in rad^2/Hz (an estimate)."""
    f = np.asarray(f_hz, dtype=float)
    n, icp, kvco, f0 = point["n"], point["icp_a"], point["kvco_hz_v"], point["f0_hz"]
    r, c1, c2, _ = _filter_values(params)
    error, closed = transfers(params, n, icp, kvco, f)
    error2, closed2 = np.abs(error) ** 2, np.abs(closed) ** 2
    s = 2j * np.pi * f

    pump = params["pump"]
    share = pump_on_share(params)
    pump_current_noise = share * pump["noise_white_a2_hz"] + share ** 2 * pump["noise_flicker_a2"] / f
    resistor_voltage = 4 * BOLTZMANN * (params["temp_c"] + 273.15) * r
    to_vctrl = np.abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2

    def floor(dbc_hz):
        return 2 * 10.0 ** (dbc_hz / 10)

    return {
        "ring": _free_ring(params, f0, f) * error2,
        "pump": pump_current_noise * (2 * np.pi * n / icp) ** 2 * closed2,
        "resistor": resistor_voltage * to_vctrl * np.abs(oscillator_lag(params, f)) ** 2 * (kvco / f) ** 2 * error2,
        "reference": floor(REFERENCE_FLOOR_DBC_HZ) * n ** 2 * closed2,
        "divider": floor(DIVIDER_FLOOR_DBC_HZ) * n ** 2 * closed2,
        "buffer": floor(BUFFER_FLOOR_DBC_HZ) * np.ones_like(f),
    }


def dbc_hz(s_phi):
    """Single-sideband L(f) in dBc/Hz from single-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def jitter_estimate(params, point, band_hz=JITTER_BAND_HZ, points=2001):
    """Integrated random jitter estimate (s rms) by source and in total over band_hz."""
    f = np.logspace(math.log10(band_hz[0]), math.log10(band_hz[1]), points)
    noise = phase_noise(params, point, f)
    jitter = {}
    for name, s_phi in noise.items():
        variance = np.trapezoid(s_phi * f, np.log(f))
        jitter[name] = math.sqrt(variance) / (2 * np.pi * point["f0_hz"])
    jitter["total"] = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return jitter


# supply ripple

def edge_transfer(part, fm_hz):
    """Edge shift per volt of supply at fm (s/V, complex), H(s) = d + r / s + k s + sum b_i / (1 + s tau_i)."""
    s = 2j * math.pi * fm_hz
    response = part["delay_s_per_v"] + part["ramp_per_v"] / s + part["rate_s2_per_v"] * s
    for size, tau in part["poles"]:
        response += size / (1 + s * tau)
    return complex(response)


def ring_gain(params, fm_hz):
    """The ring's supply gain G at fm: fractional frequency change per fractional supply change.

    With a measured supply transfer, G = -vdd s H(s), because the ring's edges move by
    minus the integral of its fractional frequency change. Without one it is the
    parameter file's gain from fresh operating points, which carries no phase.
    """
    transfer = params.get("supply_transfer")
    if transfer is None:
        return complex(params["ring_supply_gain"])
    return -params["vdd_v"] * 2j * math.pi * fm_hz * edge_transfer(transfer["ring"], fm_hz)


def buffer_gain(params, fm_hz):
    """The buffer's delay change per volt of supply at fm (s/V, complex)."""
    transfer = params.get("supply_transfer")
    if transfer is None:
        return complex(params["buffer_delay_s_per_v"])
    return edge_transfer(transfer["buffer"], fm_hz)


def ripple_cycle_jitter(params, f0_hz, ripple_v, fm_hz):
    """Cycle-to-cycle jitter (s rms) of the open-loop ring under supply ripple of peak ripple_v.

    Herzel and Razavi, section III, equation 7, with K_j = |G(fm)| f0 / vdd. The
    frequency is averaged over each cycle, which scales the period swing by sinc(pi fm / f0).
    """
    k_j = abs(ring_gain(params, fm_hz)) * f0_hz / params["vdd_v"]
    averaging = np.sinc(fm_hz / f0_hz)
    return (ripple_v * k_j * abs(averaging) / f0_hz ** 2
            * math.sqrt(1 - math.cos(2 * math.pi * fm_hz / f0_hz)))


def edge_error(params, ripple_v, fm_hz):
    """Peak edge error of clk under the ripple V_m cos(w_m t), as a phasor (s).

    The ring's frequency swings by V_m K_j (equation 2) and its edges move by minus the
    integral of that over f0, a quarter period behind the swing. The buffer's delay
    swing adds with its own phase. With the parameter file's gains, which have no phase,
    the two parts are in quadrature.
    """
    w_m = 2 * math.pi * fm_hz
    ring = -ripple_v * ring_gain(params, fm_hz) / (params["vdd_v"] * 1j * w_m)
    return ring + ripple_v * buffer_gain(params, fm_hz)


def ripple_tie_amplitude(params, ripple_v, fm_hz):
    """Peak time interval error (s) of clk under supply ripple of peak ripple_v at fm_hz."""
    return abs(edge_error(params, ripple_v, fm_hz))


def ripple_clock_jitter(params, f0_hz, ripple_v, fm_hz):
    """Cycle-to-cycle jitter (s rms) of clk: the ring's frequency modulation and the buffer's delay.

    A time interval error of peak A at fm gives second differences of peak
    4 A sin^2(pi fm / f0). With no buffer term this equals ripple_cycle_jitter, sinc
    factor included.
    """
    share = math.sin(math.pi * fm_hz / f0_hz) ** 2
    return 2 * math.sqrt(2) * share * ripple_tie_amplitude(params, ripple_v, fm_hz)


# figures

def loop_rows(params, jitter=True, table="corner"):
    """One row a value of N from 10 to 20 at this corner, after a retune on the table counted
    on `table` ("other" for a die that crossed the temperature range since power-up).

    Without jitter the rows leave out the noise estimate, which needs the ring's noise.
    """
    return [loop_row(params, operating_point(params, n, table), jitter) for n in range(N_MIN, N_MAX + 1)]


def loop_row(params, point, jitter=True):
    """Crossover and margin at the lock voltage and at the band's least and largest gain."""
    n = point["n"]
    icp = point["icp_a"]
    f_c, margin = crossover(params, n, icp, point["kvco_hz_v"])
    try:
        f_s, margin_s = sampled_crossover(params, n, icp, point["kvco_hz_v"])
    except ModelError:
        f_s, margin_s = math.nan, math.nan
    window = [crossover(params, n, icp, k) for k in point["kvco_window_hz_v"]]
    row = {
        **point, "crossover_hz": f_c, "margin_deg": margin,
        "sampled_crossover_hz": f_s, "sampled_margin_deg": margin_s,
        "window_crossover_hz": [w[0] for w in window], "window_margin_deg": [w[1] for w in window],
    }
    if jitter:
        row["jitter_s"] = jitter_estimate(params, point)
    return row


def loop_figures(rows):
    """Bandwidth and phase margin over every N (model)."""
    lock_bw = [row["crossover_hz"] for row in rows]
    lock_pm = [row["margin_deg"] for row in rows]
    result = drift_figures(rows, "")
    result.update({
        "bw_lock_min_mhz": min(lock_bw) / 1e6,
        "bw_lock_max_mhz": max(lock_bw) / 1e6,
        "pm_lock_min_deg": min(lock_pm),
        "pm_sampled_min_deg": float(np.min([row["sampled_margin_deg"] for row in rows])),
    })
    return result


def drift_figures(rows, tag="_drift"):
    """Least and greatest bandwidth and least margin over the rows, lock voltage and window."""
    bandwidth = [f for row in rows for f in (row["crossover_hz"], *row["window_crossover_hz"])]
    margin = [m for row in rows for m in (row["margin_deg"], *row["window_margin_deg"])]
    return {f"bw{tag}_min_mhz": min(bandwidth) / 1e6, f"bw{tag}_max_mhz": max(bandwidth) / 1e6,
            f"pm{tag}_min_deg": min(margin)}


def figures(params, rows=None):
    """Loop figures over every N (model). rj_* are random-jitter estimates.

    bw and pm hold the lock voltage and both ends of the band's local gain across the window,
    because a loop keeps its trim while temperature moves its lock voltage after a retune.
    The *_lock figures hold the lock voltage alone, and the sampled margin is printed beside.
    """
    rows = loop_rows(params) if rows is None else rows
    worst = max(rows, key=lambda row: row["jitter_s"]["total"])
    at_1ghz = max((row for row in rows if row["n"] == N_MAX), key=lambda row: row["jitter_s"]["total"])

    result = loop_figures(rows)
    result["rj_rms_ps"] = at_1ghz["jitter_s"]["total"] * 1e12
    for name in SOURCES:
        result[f"rj_{name}_ps"] = at_1ghz["jitter_s"][name] * 1e12
    result["rj_worst_ps"] = worst["jitter_s"]["total"] * 1e12
    result["rj_worst_n"] = worst["n"]
    return result


def pick_rows(params, picks, jitter=True):
    """One row for each (band, trim, psel) that the controller's logic settled on for an N,
    picks as {n: set}, on the corner's curves."""
    return [loop_row(params, point_for(params, n, band, trim, psel, path="logic"), jitter)
            for n in sorted(picks) for band, trim, psel in sorted(picks[n])]


def window_trips(params):
    """vctrl at which the window comparator trips, low and high."""
    return tuple(fraction * params["vdd_v"] for fraction in WINDOW_TRIP_FRACTIONS)


def locked_reach(params, picks):
    """Points that the locked rows still need beyond the control window, as {band: [vctrl]}:
    a band whose target lies past its curve's end, where the curve stops short of the window
    comparator's trip."""
    low_v, high_v = params["window_v"]
    trip_low, trip_high = window_trips(params)
    wanted = {}
    for n in sorted(picks):
        f0 = n * params["ref_hz"]
        for band, _, _ in picks[n]:
            curve = TuningCurve(params["bands"][band])
            if f0 > curve.f[-1] and curve.vctrl[-1] < trip_high - 1e-6:
                wanted.setdefault(band, set()).update({round((high_v + trip_high) / 2, 6), round(trip_high, 6)})
            elif f0 < curve.f[0] and curve.vctrl[0] > trip_low + 1e-6:
                wanted.setdefault(band, set()).update({round(trip_low, 6), round((trip_low + low_v) / 2, 6)})
    return {band: sorted(voltages) for band, voltages in wanted.items()}


def locked_rows(params, picks):
    """Crossover and margin at this corner's lock voltage for a loop that keeps the band and
    trim chosen at the other end of the temperature range, picks as {n: set}.

    A lock voltage outside the control window still holds until the window comparator trips,
    so those rows count too, on curve points measured out to the trip. Returns the rows and
    the (n, band, trim) whose band no longer holds N short of the trip, which the comparator
    answers with a retune. A band whose curve ends short of both is an error.
    """
    trips = window_trips(params)
    rows, lost = [], []
    for n in sorted(picks):
        for band, trim, psel in sorted(picks[n]):
            curve = TuningCurve(params["bands"][band])
            f0 = n * params["ref_hz"]
            if not curve.f[0] <= f0 <= curve.f[-1]:
                if locked_reach(params, {n: {(band, trim, psel)}}):
                    raise ModelError(f"N = {n}: band {band}'s curve ends before the lock or the window comparator's trip")
                lost.append((n, band, trim))
                continue
            v_lock = curve.vctrl_for(f0)
            if not trips[0] < v_lock < trips[1]:
                lost.append((n, band, trim))
                continue
            point = point_for(params, n, band, trim, psel, path="locked", limits=trips)
            f_c, margin = crossover(params, n, point["icp_a"], point["kvco_hz_v"])
            rows.append({**point, "crossover_hz": f_c, "margin_deg": margin})
    return rows, lost


def locked_figures(rows):
    """Least and greatest bandwidth and least margin at the lock voltage over the locked rows."""
    if not rows:
        raise ModelError("no band still holds its N, so there is no locked row")
    return {"bw_locked_min_mhz": min(row["crossover_hz"] for row in rows) / 1e6,
            "bw_locked_max_mhz": max(row["crossover_hz"] for row in rows) / 1e6,
            "pm_locked_min_deg": min(row["margin_deg"] for row in rows)}


def write_noise_csv(params, path, n, points=301, point=None):
    """Output phase noise estimate by source and in total, L(f) in dBc/Hz, for one N from
    1 kHz to 25 MHz, at the rule's operating point unless one is given. Columns: offset_hz,
    one per source, total."""
    point = operating_point(params, n) if point is None else point
    f = np.logspace(3, math.log10(JITTER_BAND_HZ[1]), points)
    noise = phase_noise(params, point, f)
    total = sum(noise.values())
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", *SOURCES, "total"])
        columns = [dbc_hz(noise[name]) for name in SOURCES] + [dbc_hz(total)]
        for i, offset in enumerate(f):
            writer.writerow([f"{offset:.6g}"] + [f"{column[i]:.3f}" for column in columns])
    return Path(path)


# command line

def _table(params, rows):
    lines = [
        f"model, {params['corner']}, {params['source']} ring, rj is an estimate",
        f"{'N':>3} {'band':>4} {'trim':>4} {'preset V':>8} {'lock V':>7} {'Kvco MHz/V':>10} "
        f"{'Icp uA':>7} {'fc MHz':>7} {'PM deg':>7} {'PM sampled':>10} {'rj estimate ps':>14}",
    ]
    for row in rows:
        lines.append(
            f"{row['n']:>3} {row['band']:>4} {row['trim']:>4} {row['v_preset']:>8.4f} "
            f"{row['v_lock']:>7.4f} {row['kvco_hz_v'] / 1e6:>10.1f} {row['icp_a'] * 1e6:>7.2f} "
            f"{row['crossover_hz'] / 1e6:>7.3f} {row['margin_deg']:>7.2f} "
            f"{row['sampled_margin_deg']:>10.2f} {row['jitter_s']['total'] * 1e12:>14.3f}"
        )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m armoredring.model",
                                     description="Loop figures of one corner (model).")
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--noise-csv", metavar="PATH",
                        help="write phase noise by source for N = 20 here, and for the worst N beside it")
    args = parser.parse_args(argv)

    if args.noise_csv:
        folder = Path(args.noise_csv).resolve().parent
        if not folder.is_dir() or not os.access(folder, os.W_OK):
            print(f"error: --noise-csv {args.noise_csv}: {folder} is not a writable folder", file=sys.stderr)
            return 1
    try:
        params = load(args.params)
        if abs(params["ref_hz"] / CONTROLLER_REF_HZ - 1) > 1e-6:
            raise ModelError(f"ref_hz is {params['ref_hz'] / 1e6:g} MHz, but the controller counts and "
                             f"trims for a {CONTROLLER_REF_HZ / 1e6:g} MHz reference")
        rows = loop_rows(params)
        result = figures(params, rows)
    except (ParamsError, ModelError) as error:
        print(f"error: {args.params}: {error}", file=sys.stderr)
        return 1

    for line in _table(params, rows):
        print(line)
    print("# rj_* are random-jitter estimates from simulated sensitivities and device noise; "
          "rj_rms_ps is the specification's, at N = 20 (1000 MHz)")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "bands_other_temp" in params:
        try:
            drift = drift_figures(loop_rows(params, jitter=False, table="other"))
        except (ParamsError, ModelError) as error:
            print(f"# bw_drift_* and pm_drift_min_deg not computed: {error}")
        else:
            print("# after a retune on the table of the other end of the temperature range")
            for name, value in drift.items():
                print(f"{name} = {value:.6g}")

    if args.noise_csv:
        path = Path(args.noise_csv)
        worst = path.with_name(f"{path.stem}_n{result['rj_worst_n']}{path.suffix}")
        try:
            written = [write_noise_csv(params, path, N_MAX)]
            if result["rj_worst_n"] != N_MAX:
                written.append(write_noise_csv(params, worst, result["rj_worst_n"]))
        except OSError as error:
            print(f"error: --noise-csv {args.noise_csv}: {error}", file=sys.stderr)
            return 1
        for item in written:
            print(f"# phase noise estimate by source written to {item}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
