"""Phase-domain model of the armoredring loop: gain, margin, noise and a time-domain loop."""

import bisect
import math

from armoredring.params import ParamsError, load

# controller constants
N_MIN, N_MAX = 10, 20
CONTROLLER_WINDOW_V = (0.6, 1.25)
CAL_STOP_HZ = 1000e6
TRIM_BANDWIDTH_HZ = 2e6
TRIM_GAIN = 0.93
TRIM_R_OHM = 14e3
TRIM_ICP0_A = 27.4e-6
TRIM_RATIO = 3.037
TRIM_CODES = 32

# The preset switch's on resistance is not in the parameter file. 500 Ohm is a
# placeholder for the lpf's transmission gate; it is small against R, so R*C1 sets the settling.
PRESET_SWITCH_OHM = 500.0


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


def trim_code(n, kvco_hz_v):
    icp = 2 * math.pi * TRIM_BANDWIDTH_HZ * n / (TRIM_GAIN * TRIM_R_OHM * kvco_hz_v)
    code = math.floor(31 * math.log(icp / TRIM_ICP0_A) / math.log(TRIM_RATIO) + 0.5)
    return min(max(code, 0), TRIM_CODES - 1)


def choose(params, n, table="corner"):
    """Band, trim, psel and target voltage that the controller picks for N, or None (cal_fail).

    Ties in band margin go to the slower band, which calibration counts first.
    """
    if isinstance(n, bool) or not isinstance(n, int) or not N_MIN <= n <= N_MAX:
        return None
    f_target = n * params["ref_hz"]
    low_v, high_v = CONTROLLER_WINDOW_V
    span_v = high_v - low_v

    best = None
    for band, f_low, f_high in calibration_table(params, table):
        if not f_low <= f_target <= f_high:
            continue
        margin = min(f_target / f_low, f_high / f_target)
        if best is None or margin > best[0]:
            best = (margin, band, f_low, f_high)
    if best is None:
        return None
    _, band, f_low, f_high = best

    v_target = low_v + span_v * (f_target - f_low) / (f_high - f_low)
    levels = params["preset_levels_v"]
    psel = min(range(len(levels)), key=lambda k: (abs(levels[k] - v_target), k))
    trim = trim_code(n, (f_high - f_low) / span_v)
    return band, trim, psel, v_target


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


class Loop:
    """Event-driven loop, one reference period a call.

    Inputs (n, band, trim, psel, preset, loop_en, div_rst, table) are set between calls,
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
        self._curves = {
            name: [TuningCurve(entry) for entry in band_table(params, name)]
            for name in ("corner", "other")
        }

        self.time_s = 0.0
        self.vctrl_v = float(vctrl)
        self.vzero_v = float(vctrl if vzero is None else vzero)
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
        if self.table not in self._curves:
            raise ModelError(f"table must be 'corner' or 'other', not {self.table!r}")

    def _curve(self):
        return self._curves[self.table][self.band]

    def _current(self):
        if not self.loop_en:
            return 0.0
        pump = self.params["pump"]
        current = 0.0
        if self._up:
            current += pump["icp_up_a"][self.trim]
        if self._dn:
            current -= pump["icp_down_a"][self.trim]
        return current

    def _segment(self):
        vref = self.params["preset_levels_v"][self.psel]
        return self._filter.segment(self.vctrl_v, self.vzero_v, self._current(), self.preset, vref)

    def _ppm(self):
        return (self.frequency_hz / (self.n * self.params["ref_hz"]) - 1.0) * 1e6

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
            base = segment.vctrl_integral(0.0)
            event = None

            while t < end and event is None:
                t1 = min(end, t + step)
                t0r, t1r = t - start, t1 - start
                v_mid = segment.vctrl(0.5 * (t0r + t1r))
                f_mid, slope = curve.local(v_mid)
                area0 = segment.vctrl_integral(t0r) - base
                area1 = segment.vctrl_integral(t1r) - base
                advance = f_mid * (t1r - t0r) + slope * (area1 - area0 - v_mid * (t1r - t0r))

                targets = [p for p in (self._next_reload, self._fall_phase) if p is not None]
                target = min(targets) if targets else None
                if target is not None and self._phase + advance >= target:
                    need = target - self._phase
                    tau = t0r + need / f_mid
                    for _ in range(4):
                        tau = min(max(tau, t0r), t1r)
                        area = segment.vctrl_integral(tau) - base
                        got = f_mid * (tau - t0r) + slope * (area - area0 - v_mid * (tau - t0r))
                        rate = max(f_mid + slope * (segment.vctrl(tau) - v_mid), curve.floor)
                        tau -= (got - need) / rate
                    t = start + min(max(tau, t0r), t1r)
                    self._phase = target
                    event = "rise" if target == self._next_reload else "fall"
                else:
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
