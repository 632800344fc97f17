"""Self-checking bench of pll_ctrl, closed around the model's time-domain loop."""

import copy
import functools
import json
import math
import os
import random
from pathlib import Path

import cocotb

from armoredring.model import (
    COUNT_S, WINDOW_TRIP_FRACTIONS, TuningCurve, calibration_table, choice_at, choose, trim_code,
)
from armoredring.params import load
from armoredring.relock import (

    CONTROL, COUNT, DIVIDE, PERIOD_PS, SETTING, STATUS, Plant, RelockMeter, bus_read,
    bus_write, every_pair, params_path, relock, reset, wait_for,
)

# pll_seq waits this long after pwr_en before its first count
STARTUP_CYCLES = 5000
# and times a closed loop out at its second slip after this many cycles
SLIP_WAIT_CYCLES = 64

PERIOD_S = PERIOD_PS * 1e-12
RELOCK_LIMIT_US = 15.0
GATE_LIMIT_PPM = 100.0
OPEN_CYCLES = 64
LOCK_LIMIT_US = 40.0
COLD_LIMIT_US = 600.0
PSEL_LEVELS = (0.925, 0.6, 1.25, 0.925)
PSEL_SLACK_V = 0.02


def periods(microseconds):
    return int(round(microseconds * 1e-6 / PERIOD_S))


# case bookkeeping

class Case:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.failures = 0
        self.notes = []
        self.figures = {}

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures += 1
            self.notes.append(what)
            self.dut._log.warning("%s: %s", self.name, what)
        return ok


def record(case, error=None):
    path = Path(os.environ["LOGIC_RESULTS"])
    results = json.loads(path.read_text()) if path.exists() else {}
    entry = {"checks": case.checks, "failures": case.failures, "notes": case.notes[:20],
             "figures": case.figures}
    if error is not None:
        entry["error"] = error
    results[case.name] = entry
    path.write_text(json.dumps(results, indent=1))


def logic_case(body):
    """A cocotb test that counts its failed checks; an exception counts as one more."""

    @functools.wraps(body)
    async def wrapper(dut):
        case = Case(dut, body.__name__)
        tasks = []
        try:
            await body(dut, case, tasks)
        except Exception as error:  # noqa: BLE001 - the case is recorded as failed, not lost
            case.failures += 1
            record(case, f"{type(error).__name__}: {error}")
            raise
        finally:
            for task in tasks:
                task.cancel()
        record(case)

    return cocotb.test()(wrapper)


# watchers

class GateRule:
    """The gate must be closed in the period before and the period of a band or preset change,
    and may only be open in the period after one in which lock was declared."""

    def __init__(self, case):
        self.case = case
        self.previous = None

    def __call__(self, plant):
        now, before = plant.controls, self.previous
        self.previous = dict(now)
        if before is None:
            return
        change = (now["band"] != before["band"]
                  or (now["preset"] and not before["preset"])
                  or (now["preset"] and now["psel"] != before["psel"]))
        if change:
            self.case.check(not before["gate_en"] and not now["gate_en"],
                            f"gate open across a band or preset change at period {plant.period}")
        if now["gate_en"]:
            self.case.check(before["locked"], f"gate open without lock at period {plant.period}")


class GateOpenRule:
    """The tile clock is within GATE_LIMIT_PPM in every reference period with the gate open.
    It rests while the lock rule does, as a case then moves the oscillator under a closed loop."""

    def __init__(self, case):
        self.case = case
        self.worst_ppm = 0.0

    def __call__(self, plant):
        if plant.lock_rule.enabled and plant.controls["gate_en"]:
            error = abs(plant.loop.frequency_error_ppm)
            self.worst_ppm = max(self.worst_ppm, error)
            self.case.figures["gate_error_max_ppm"] = round(self.worst_ppm, 3)
            self.case.check(error <= GATE_LIMIT_PPM,
                            f"gate open at {plant.loop.frequency_error_ppm:.0f} ppm, period {plant.period}")


class LockRule:
    """Lock is only declared with the oscillator near N times the reference."""

    def __init__(self, case, limit_ppm=2000.0):
        self.case = case
        self.limit_ppm = limit_ppm
        self.enabled = True

    def __call__(self, plant):
        if self.enabled and plant.controls["locked"]:
            loop = plant.loop
            self.case.check(abs(loop.frequency_error_ppm) <= self.limit_ppm,
                            f"locked at {loop.frequency_error_ppm:.0f} ppm, period {plant.period}")


class History:
    """Bands visited and search probes made since the last clear.

    A probe is a short count (40 cycles) started by the sequencer, as only the band search
    makes them. A probe on the band already in use shows no band change, so counts are taken.
    """

    def __init__(self):
        self.clear()

    def clear(self):
        self.bands = []
        self.probes = 0
        self.seen = None

    def calibration(self, length):
        """The bands visited from the first visit of band 15 on."""
        start = self.bands.index(15) if 15 in self.bands else len(self.bands)
        return self.bands[start:start + length]

    def __call__(self, plant):
        c = plant.controls
        if not self.bands or self.bands[-1] != c["band"]:
            self.bands.append(c["band"])
        if self.seen is not None:
            self.probes += plant.short_counts - self.seen
        self.seen = plant.short_counts


def at_next_preset(plant, action):
    """Run action once, in the first period of the next preset."""

    def watch(p):
        if p.controls["preset"]:
            action(p)
            p.watchers.remove(watch)

    plant.watchers.append(watch)


class Train:
    """Synthetic fb: rising edges at start + i / f plus jitter, 1 ns high."""

    def __init__(self, frequency_hz, start_period, jitter_s=0.0, seed=7):
        self.step = 1.0 / frequency_hz
        self.next = start_period * PERIOD_S
        self.jitter_s = jitter_s
        self.random = random.Random(seed)
        self.pending = []

    def __call__(self, period):
        end = (period + 1) * PERIOD_S
        while self.next - self.jitter_s < end + PERIOD_S:
            rise = self.next + self.random.uniform(-self.jitter_s, self.jitter_s)
            self.pending += [(rise, 1), (rise + 1e-9, 0)]
            self.next += self.step
        self.pending.sort()
        start = period * PERIOD_S
        edges = [(t - start, level) for t, level in self.pending if start <= t < end]
        self.pending = [(t, level) for t, level in self.pending if t >= end]
        return edges


# setup

def typical():
    return load(params_path())


def scaled(params, factor, table="bands"):
    params = copy.deepcopy(params)
    for entry in params[table]:
        entry["f_hz"] = [f * factor for f in entry["f_hz"]]
    return params


def gain_scaled(params, factor):
    """Every band's tuning slope times factor about its mid-window frequency."""
    params = copy.deepcopy(params)
    for table in ("bands", "bands_other_temp"):
        for entry in params[table]:
            v, f = entry["vctrl_v"], entry["f_hz"]
            middle = float(_interpolate(v, f, 0.925))
            entry["f_hz"] = [middle + factor * (x - middle) for x in f]
    return params


def _interpolate(xs, ys, x):
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError("outside the table")


async def start(dut, case, tasks, params, table="corner", lock_rule=True):
    plant = Plant(dut, params, table=table)
    plant.watchers.append(GateRule(case))
    rule = LockRule(case)
    rule.enabled = lock_rule
    plant.watchers.append(rule)
    plant.lock_rule = rule
    plant.watchers.append(GateOpenRule(case))
    tasks.append(cocotb.start_soon(plant.run()))
    await reset(dut)
    return plant


async def stale_start(dut, case, tasks, params):
    """Cold lock on the corner's table with the oscillator moved to the other table at the next
    preset, as (plant, history, meter), or None if the cold start never locked."""
    plant = await start(dut, case, tasks, params)
    history = History()
    plant.watchers.append(history)
    if not await cold_lock(dut, case, plant):
        return None
    at_next_preset(plant, lambda p: setattr(p.loop, "table", "other"))
    history.clear()
    return plant, history, RelockMeter(plant)


async def cold_lock(dut, case, plant):
    locked = await wait_for(dut, plant, lambda p: p.controls["locked"], periods(COLD_LIMIT_US))
    case.check(locked, "no lock after cold start")
    return locked


def pick_problems(params, n, table, controls):
    """Differences between the RTL's band, trim and preset and choose(), less count quantisation."""
    want = choose(params, n, table)
    if want is None:
        return [f"choose() finds no band for N = {n}"]
    band, trim, psel = controls["band"], controls["icp"], controls["psel"]
    f_target = n * params["ref_hz"]
    reach = {b: (low, high) for b, low, high in calibration_table(params, table)}
    problems = []
    if band != want[0]:
        margins = {b: min(f_target / low, high / f_target)
                   for b, (low, high) in reach.items() if low <= f_target <= high}
        if band not in margins or margins[band] < margins[want[0]] * 0.985:
            return [f"N = {n}: band {band}, choose() gives {want[0]}"]
    low, high = reach[band]
    expected_trim = trim_code(n, (high - low) / 0.65)
    if abs(trim - expected_trim) > 1:
        problems.append(f"N = {n}: trim {trim}, choose() gives {expected_trim}")
    v_target = 0.6 + 0.65 * (f_target - low) / (high - low)
    nearest = min(range(3), key=lambda k: abs(PSEL_LEVELS[k] - v_target))
    near_edge = any(abs(v_target - edge) < PSEL_SLACK_V for edge in (
        0.7625, 1.0875,
        (params["preset_levels_v"][0] + params["preset_levels_v"][1]) / 2,
        (params["preset_levels_v"][0] + params["preset_levels_v"][2]) / 2))
    if psel != nearest and not near_edge:
        problems.append(f"N = {n}: psel {psel} for {v_target:.3f} V, nearest is {nearest}")
    return problems


def fresh_trim_problems(params, n, running, controls):
    """The trim must follow the gain of the band that the loop closed on, as the oscillator
    runs now, within one code for the count phase."""
    curve = TuningCurve(params["bands" if running == "corner" else "bands_other_temp"][controls["band"]])
    low, high = curve.frequency(0.6), curve.frequency(1.25)
    codes = [trim_code(n, span / COUNT_S / 0.65) for span in (
        math.floor(high * COUNT_S) - math.ceil(low * COUNT_S), math.ceil(high * COUNT_S) - math.floor(low * COUNT_S))]
    if not min(codes) - 1 <= controls["icp"] <= max(codes) + 1:
        return [f"N = {n}: trim {controls['icp']} on band {controls['band']}, its fresh gain gives "
                f"{min(codes)} to {max(codes)}"]
    return []


async def retune(dut, case, plant, meter, goal, params, table="corner", picks=True):
    time_us = await relock(dut, plant, meter, goal, limit_us=LOCK_LIMIT_US)
    case.figures["relock_max_us"] = max(case.figures.get("relock_max_us", 0.0), round(time_us, 2))
    c = plant.controls
    case.check(math.isfinite(time_us), f"no lock after the write of N = {goal}")
    case.check(time_us <= RELOCK_LIMIT_US, f"relock to N = {goal} took {time_us:.2f} us")
    case.check(c["n"] == goal and not c["cal_fail"] and c["gate_en"] and not c["busy"],
               f"after the retune to {goal}: n {c['n']}, cal_fail {c['cal_fail']}, "
               f"gate {c['gate_en']}, busy {c['busy']}")
    if picks:
        for problem in pick_problems(params, goal, table, c):
            case.check(False, problem)
    return time_us


# cases

@logic_case
async def cold_start(dut, case, tasks):
    params = typical()
    plant = await start(dut, case, tasks, params)
    history = History()
    plant.watchers.append(history)
    await wait_for(dut, plant, lambda p: False, 8)
    case.check(plant.controls["busy"] and plant.controls["pwr_en"], "not busy or powered after reset")
    if not await cold_lock(dut, case, plant):
        return
    counted = [b for b, _, _ in calibration_table(params)]
    case.check(history.bands[:len(counted)] == counted,
               f"calibration visited {history.bands[:len(counted)]}, expected {counted}")
    for problem in pick_problems(params, 20, "corner", plant.controls):
        case.check(False, problem)
    await wait_for(dut, plant, lambda p: False, periods(3.0))
    loop = plant.loop
    case.check(abs(loop.phase_error_s) <= 20e-12 and abs(loop.frequency_error_ppm) <= 100,
               f"3 us after lock: {loop.phase_error_s * 1e12:.1f} ps, {loop.frequency_error_ppm:.1f} ppm")
    status = await bus_read(dut, STATUS)
    case.check(status & 0xF == 0b1001, f"status reads {status:#x}, expected locked and gate open")
    setting = await bus_read(dut, SETTING)
    c = plant.controls
    case.check(setting == c["band"] | c["psel"] << 4 | c["icp"] << 6 | c["n"] << 11,
               f"setting reads {setting:#x}")
    case.check(plant.unknown == 0, f"{plant.unknown} unknown output reads")


@logic_case
async def every_change_of_n(dut, case, tasks):
    params = typical()
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    meter = RelockMeter(plant)
    for goal in every_pair()[1:]:
        await retune(dut, case, plant, meter, goal, params)


@logic_case
async def stale_table(dut, case, tasks):
    params = typical()
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    at_next_preset(plant, lambda p: setattr(p.loop, "table", "other"))
    meter = RelockMeter(plant)
    for goal in (10, 15, 20, 13, 18, 11, 16):
        await retune(dut, case, plant, meter, goal, params, picks=False)
        loop = plant.loop
        case.check(abs(loop.frequency_error_ppm) <= 100, f"N = {goal}: {loop.frequency_error_ppm:.0f} ppm")
        for problem in fresh_trim_problems(params, goal, "other", plant.controls):
            case.check(False, problem)


@logic_case
async def calibrated_at_other_temperature(dut, case, tasks):
    """Calibration on the other end of the temperature range, every N on the corner's own
    curves: each retune must close on a band that holds N and trim from its fresh gain."""
    params = typical()
    plant = await start(dut, case, tasks, params, table="other")
    if not await cold_lock(dut, case, plant):
        return
    at_next_preset(plant, lambda p: setattr(p.loop, "table", "corner"))
    meter = RelockMeter(plant)
    for goal in range(10, 21):
        await retune(dut, case, plant, meter, goal, params, picks=False)
        for problem in fresh_trim_problems(params, goal, "corner", plant.controls):
            case.check(False, problem)


@logic_case
async def rescale_then_search(dut, case, tasks):
    """After calibration the band chosen for N = 15 runs 20 % slow and the band that the
    rescaled table then points at runs 30 % fast, so neither holds 750 MHz and the retune must
    end in a search, and still relock within 15 us."""
    params = typical()
    band = choose(params, 15)[0]
    pointed = choice_at(params, 750e6 / 0.8, "corner")[0]
    params["bands_other_temp"] = copy.deepcopy(params["bands"])
    for moved, factor in ((band, 0.8), (pointed, 1.3)):
        entry = params["bands_other_temp"][moved]
        entry["f_hz"] = [factor * f for f in entry["f_hz"]]
    started = await stale_start(dut, case, tasks, params)
    if started is None:
        return
    plant, history, meter = started
    time_us = await relock(dut, plant, meter, 15, limit_us=LOCK_LIMIT_US)
    case.figures["relock_us"] = round(time_us, 2)
    c = plant.controls
    case.check(math.isfinite(time_us) and c["gate_en"] and not c["cal_fail"], "no lock after the search")
    case.check(time_us <= RELOCK_LIMIT_US, f"relock through the search took {time_us:.2f} us")
    case.check(history.probes >= 1, "no search")
    low, high = (TuningCurve(params["bands_other_temp"][c["band"]]).frequency(v) for v in (0.6, 1.25))
    case.check(low <= 750e6 <= high, f"ended on band {c['band']}, which does not hold 750 MHz")
    for problem in fresh_trim_problems(params, 15, "other", c):
        case.check(False, problem)


@logic_case
async def stale_table_bisection(dut, case, tasks):
    # other table 15 % slow, enough to fail the check count in every band
    params = scaled(typical(), 0.85, "bands_other_temp")
    started = await stale_start(dut, case, tasks, params)
    if started is None:
        return
    plant, history, meter = started
    bisections = 0
    for goal in (10, 15, 20, 12, 17):
        history.clear()
        await retune(dut, case, plant, meter, goal, params, picks=False)
        bisections += history.probes >= 1
    case.figures["bisections"] = bisections
    case.check(bisections >= 3, f"{bisections} of 5 retunes bisected")


@logic_case
async def oscillator_two_percent_off(dut, case, tasks):
    params = typical()
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    plant.lock_rule.enabled = False
    for goal, factor in ((19, 0.98), (14, 1.02)):
        await bus_write(dut, DIVIDE, goal)
        await wait_for(dut, plant, lambda p: p.controls["loop_en"] == 0, periods(5))
        await wait_for(dut, plant, lambda p: p.controls["loop_en"] == 1, periods(10))
        plant.fb_source = Train(factor * params["ref_hz"], plant.period + 1)
        seen = {"locked": 0, "gate": 0}

        def watch(p):
            seen["locked"] += p.controls["locked"]
            seen["gate"] += p.controls["gate_en"]

        plant.watchers.append(watch)
        await wait_for(dut, plant, lambda p: False, periods(40.0))
        plant.watchers.remove(watch)
        case.check(seen["locked"] == 0 and seen["gate"] == 0,
                   f"{factor:.2f} x reference: locked for {seen['locked']} periods")
        case.check(plant.controls["cal_fail"], f"{factor:.2f} x reference: no cal_fail after two time-outs")
        plant.fb_source = None
        await relock(dut, plant, RelockMeter(plant), 20)


@logic_case
async def unreachable_target(dut, case, tasks):
    full = typical()
    top = max(e["f_hz"][-1] for e in full["bands"])
    for reach, reachable in ((1.01e9, True), (0.99e9, False)):
        params = scaled(full, reach / top)
        plant = await start(dut, case, tasks, params)
        await wait_for(dut, plant, lambda p: False, 10)
        calibrated = await wait_for(dut, plant, lambda p: not p.controls["busy"], periods(COLD_LIMIT_US))
        case.check(calibrated, "still busy after cold start")
        c = plant.controls
        if reachable:
            case.check(c["locked"] and not c["cal_fail"],
                       f"top reach {reach / 1e6:.0f} MHz: N = 20 not locked")
            tasks.pop().cancel()
            continue
        case.check(c["cal_fail"] and not c["loop_en"] and not c["gate_en"],
                   f"top reach {reach / 1e6:.0f} MHz: cal_fail {c['cal_fail']} loop_en {c['loop_en']}")
        meter = RelockMeter(plant)
        await retune(dut, case, plant, meter, 10, params)
        before = dict(plant.controls)
        changed = []

        def watch(p):
            for name in ("band", "icp", "n", "psel", "preset", "loop_en", "gate_en", "locked", "div_rst"):
                if p.controls[name] != before[name]:
                    changed.append(name)

        plant.watchers.append(watch)
        await bus_write(dut, DIVIDE, 20)
        await wait_for(dut, plant, lambda p: p.controls["cal_fail"], periods(5.0))
        await wait_for(dut, plant, lambda p: False, periods(5.0))
        plant.watchers.remove(watch)
        case.check(plant.controls["cal_fail"] and not plant.controls["busy"],
                   "N = 20 out of reach: no cal_fail")
        case.check(not changed, f"N = 20 out of reach moved {sorted(set(changed))}")
        await retune(dut, case, plant, meter, 12, params)


@logic_case
async def n_out_of_range(dut, case, tasks):
    params = typical()
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    meter = RelockMeter(plant)
    await retune(dut, case, plant, meter, 15, params)
    before = dict(plant.controls)
    for goal in (9, 21, 0, 31):
        await bus_write(dut, DIVIDE, goal)
        readback = await bus_read(dut, DIVIDE)
        await wait_for(dut, plant, lambda p: False, periods(1.0))
        c = plant.controls
        case.check(readback == goal, f"N register reads {readback} after a write of {goal}")
        case.check(c["cal_fail"], f"N = {goal}: no cal_fail")
        same = all(c[k] == before[k] for k in ("band", "icp", "n", "psel", "loop_en", "locked", "gate_en"))
        case.check(same, f"N = {goal} moved the loop")
    await retune(dut, case, plant, meter, 12, params)


@logic_case
async def write_during_search(dut, case, tasks):
    params = typical()
    plant = await start(dut, case, tasks, params)

    # during calibration
    await wait_for(dut, plant, lambda p: False, periods(30.0))
    case.check(plant.controls["busy"], "not busy 30 us into calibration")
    await bus_write(dut, DIVIDE, 12)
    readback = await bus_read(dut, DIVIDE)
    case.check(readback == 12, f"N register reads {readback} during calibration")
    if not await cold_lock(dut, case, plant):
        return
    case.check(plant.controls["n"] == 12, f"locked at N = {plant.controls['n']} after a write of 12")
    for problem in pick_problems(params, 12, "corner", plant.controls):
        case.check(False, problem)

    # during the preset and check, and during the band choice
    meter = RelockMeter(plant)
    for delay_us, first, second in ((1.5, 18, 11), (0.1, 16, 19), (2.6, 10, 20)):
        await bus_write(dut, DIVIDE, first)
        await wait_for(dut, plant, lambda p: False, periods(delay_us))
        case.check(plant.controls["busy"], f"not busy {delay_us} us after a write of {first}")
        await retune(dut, case, plant, meter, second, params)


@logic_case
async def top_band_beyond_divider(dut, case, tasks):
    # a fast corner: bands faster than the first one over 1000 MHz would give the divider
    # more than it is required to follow, so their fb is dropped here
    params = scaled(typical(), 1.25)
    counted = calibration_table(params)
    last = counted[-1][0]
    plant = await start(dut, case, tasks, params)
    history = History()
    plant.watchers.append(history)
    model_cycle = plant.loop.cycle

    def divider_limit():
        edges = model_cycle()
        return [] if plant.loop.band < last else edges

    plant.loop.cycle = divider_limit
    if not await cold_lock(dut, case, plant):
        return
    case.check(min(history.bands) >= last, f"calibration went to band {min(history.bands)}, beyond {last}")
    for problem in pick_problems(params, 20, "corner", plant.controls):
        case.check(False, problem)
    meter = RelockMeter(plant)
    for goal in (10, 17):
        await retune(dut, case, plant, meter, goal, params)


@logic_case
async def loss_of_lock(dut, case, tasks):
    params = typical()
    params["bands_other_temp"] = scaled(params, 0.8)["bands"]
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    meter = RelockMeter(plant)
    await retune(dut, case, plant, meter, 16, params)

    # three fb edges missing
    plant.fb_source = lambda period: []
    await wait_for(dut, plant, lambda p: False, 3)
    plant.fb_source = None
    lost = await wait_for(dut, plant, lambda p: not p.controls["locked"], 4)
    case.check(lost, "three missing fb edges not seen as a loss of lock")
    await wait_for(dut, plant, lambda p: False, 1)
    case.check(not plant.controls["gate_en"], "gate open after a loss of lock")
    back = await wait_for(dut, plant, lambda p: p.controls["locked"], periods(15.0))
    opened = back and await wait_for(dut, plant, lambda p: p.controls["gate_en"], OPEN_CYCLES + 2)
    case.check(opened, "no recovery after missing fb edges")

    # a 20 % step of the oscillator slips cycles, so the loop is lost and found again
    plant.lock_rule.enabled = False
    plant.loop.table = "other"
    lost = await wait_for(dut, plant, lambda p: not p.controls["locked"], periods(5.0))
    case.check(lost, "a 20 % step not seen as a loss of lock")
    back = await wait_for(dut, plant, lambda p: p.controls["locked"], periods(30.0))
    case.check(back, "no lock 30 us after the 20 % step")
    plant.lock_rule.enabled = True
    await wait_for(dut, plant, lambda p: False, periods(3.0))
    loop = plant.loop
    case.check(abs(loop.frequency_error_ppm) <= 100 and abs(loop.phase_error_s) <= 20e-12,
               f"3 us after the relock: {loop.frequency_error_ppm:.0f} ppm, "
               f"{loop.phase_error_s * 1e12:.1f} ps")


@logic_case
async def feedback_counts(dut, case, tasks):
    """Window counts for fb 4 % and 10 % either side of the reference and at 100 MHz."""
    params = typical()
    reference = params["ref_hz"]
    counts = {}
    for factor in (1.04, 0.96, 1.10, 0.90, 2.0):
        plant = Plant(dut, params)
        plant.fb_source = Train(factor * reference, 0.37)
        tasks.append(cocotb.start_soon(plant.run()))
        await reset(dut)
        await wait_for(dut, plant, lambda p: False, STARTUP_CYCLES + 260)
        count = await bus_read(dut, COUNT)
        expected = factor * 80
        counts[factor] = count
        case.check(abs(count - expected) <= 1,
                   f"fb at {factor:.2f} x reference counts {count}, expected {expected:.1f}")
        tasks.pop().cancel()
    case.check(counts[1.04] > 80 > counts[0.96] and counts[1.10] > 80 > counts[0.90],
               f"fast and slow fb not told apart: {counts}")


@logic_case
async def feedback_lock_decisions(dut, case, tasks):
    """Lock with phase-aligned fb and 1 ns of jitter; never with fb off frequency."""
    params = typical()
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    plant.lock_rule.enabled = False
    reference = params["ref_hz"]
    for goal, factor, jitter, should_lock in ((14, 1.0, 1e-9, True), (15, 1.04, 0.0, False),
                                              (16, 0.96, 0.0, False), (17, 1.10, 0.0, False),
                                              (18, 0.90, 0.0, False), (13, 2.0, 0.0, False)):
        await bus_write(dut, DIVIDE, goal)
        await wait_for(dut, plant, lambda p: p.controls["loop_en"] == 0, periods(5))
        await wait_for(dut, plant, lambda p: p.controls["loop_en"] == 1, periods(10))
        plant.fb_source = Train(factor * reference, plant.period + 1, jitter, seed=goal)
        seen = []
        plant.watchers.append(lambda p: seen.append(p.controls["locked"]))
        await wait_for(dut, plant, lambda p: False, periods(20.0))
        plant.watchers.pop()
        plant.fb_source = None
        label = f"fb at {factor:.2f} x reference, {jitter * 1e9:.0f} ns jitter"
        if should_lock:
            first = seen.index(1) if 1 in seen else None
            case.check(first is not None and all(seen[first:]),
                       f"{label}: lock {'never declared' if first is None else 'lost'}")
        else:
            case.check(not any(seen), f"{label}: locked in {sum(seen)} periods")
        await relock(dut, plant, RelockMeter(plant), 20)


@logic_case
async def gain_spread(dut, case, tasks):
    """Bands with their gain 30 % above and below the corner's: trim follows the measured gain."""
    for factor in (1.3, 0.7):
        params = gain_scaled(typical(), factor)
        plant = await start(dut, case, tasks, params)
        if not await cold_lock(dut, case, plant):
            continue
        meter = RelockMeter(plant)
        for goal in (10, 13, 16, 20):
            await retune(dut, case, plant, meter, goal, params)
        tasks.pop().cancel()


@logic_case
async def lock_timeout(dut, case, tasks):
    """No lock after the loop closes: the time-out searches, and the relock still fits."""
    params = typical()
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    plant.lock_rule.enabled = False
    meter = RelockMeter(plant)
    await bus_write(dut, DIVIDE, 17)
    meter.arm(17)
    await wait_for(dut, plant, lambda p: p.controls["loop_en"] == 0, periods(5))
    await wait_for(dut, plant, lambda p: p.controls["loop_en"] == 1, periods(10))
    released = plant.period

    # fb 3 % off while the loop is closed, until the sequencer gives up on it
    plant.fb_source = Train(1.03 * params["ref_hz"], plant.period + 1)
    history = History()
    plant.watchers.append(history)
    timed_out = await wait_for(dut, plant, lambda p: p.controls["preset"], periods(10.0))
    plant.fb_source = None
    case.check(timed_out and SLIP_WAIT_CYCLES <= plant.period - released <= 260,
               f"time-out {plant.period - released} periods after the loop closed")
    case.figures["timeout_periods"] = plant.period - released
    locked = await wait_for(dut, plant, lambda p: p.controls["locked"], periods(20.0))
    plant.lock_rule.enabled = True
    await wait_for(dut, plant, lambda p: False, periods(3.0))
    time_us = meter.microseconds()
    case.figures["relock_max_us"] = round(time_us, 2)
    c = plant.controls
    case.check(locked and c["gate_en"] and not c["cal_fail"], "no lock after the search")
    case.check(history.probes >= 1, "no search after the time-out")
    case.check(time_us <= RELOCK_LIMIT_US, f"relock through a time-out took {time_us:.2f} us")


@logic_case
async def power_down_and_recalibrate(dut, case, tasks):
    params = typical()
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    meter = RelockMeter(plant)
    await retune(dut, case, plant, meter, 13, params)

    # enable low: everything off, then a cold start at the N in the register
    await bus_write(dut, CONTROL, 0)
    await wait_for(dut, plant, lambda p: False, 3)
    c = plant.controls
    case.check(not (c["pwr_en"] or c["loop_en"] or c["preset"] or c["gate_en"] or c["locked"] or c["busy"])
               and c["div_rst"], f"enable low leaves {c}")
    await bus_write(dut, CONTROL, 1)
    history = History()
    plant.watchers.append(history)
    await wait_for(dut, plant, lambda p: False, 3)
    case.check(plant.controls["pwr_en"] and plant.controls["busy"], "enable high does not power up")
    if await cold_lock(dut, case, plant):
        counted = [b for b, _, _ in calibration_table(params)]
        case.check(history.calibration(len(counted)) == counted, "no full calibration after power-up")
        for problem in pick_problems(params, 13, "corner", plant.controls):
            case.check(False, problem)

    # recalibrate bit
    history.clear()
    await bus_write(dut, CONTROL, 3)
    await wait_for(dut, plant, lambda p: False, 3)
    case.check(plant.controls["busy"] and not plant.controls["gate_en"], "recalibrate does not start")
    if await cold_lock(dut, case, plant):
        counted = [b for b, _, _ in calibration_table(params)]
        case.check(history.calibration(len(counted)) == counted, "recalibrate made no full calibration")
        case.check(plant.controls["n"] == 13, f"locked at N = {plant.controls['n']} after recalibrating")
    control = await bus_read(dut, CONTROL)
    case.check(control == 1, f"control reads {control:#x}")


def plan_limit_bands(params, slowest_low_hz, step=1.22, tuning=1.28):
    """Linear bands at the plan's limits of tuning range and band step, slowest given."""
    low_v, high_v = params["window_v"]
    volts = [low_v + (high_v - low_v) * k / 6 for k in range(7)]
    bands = []
    for band in range(16):
        low = slowest_low_hz * step ** (15 - band)
        bands.append({"band": band, "vctrl_v": volts,
                      "f_hz": [low * (1 + (tuning - 1) * k / 6) for k in range(7)]})
    return bands


@logic_case
async def slow_slip_gives_up(dut, case, tasks):
    """fb 400 ppm fast and 0.5 % slow after the loop closes, as a loop railed just outside its band."""
    params = typical()
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    plant.lock_rule.enabled = False
    for goal, factor in ((17, 1.0004), (13, 0.995)):
        await bus_write(dut, DIVIDE, goal)
        await wait_for(dut, plant, lambda p: p.controls["loop_en"] == 0, periods(5))
        await wait_for(dut, plant, lambda p: p.controls["loop_en"] == 1, periods(10))
        plant.fb_source = Train(factor * params["ref_hz"], plant.period + 1)
        history = History()
        plant.watchers.append(history)
        seen = {"gate": 0, "searched_after_loss": None}

        def watch(p):
            seen["gate"] += p.controls["gate_en"]

        plant.watchers.append(watch)
        label = f"{factor:.4f} x reference"

        # the first slip must start a search at once
        await wait_for(dut, plant, lambda p: p.controls["locked"], periods(10.0))
        lost = await wait_for(dut, plant, lambda p: not p.controls["locked"], periods(60.0))
        history.clear()
        await wait_for(dut, plant, lambda p: False, periods(2.5))
        case.check(lost and history.probes >= 1, f"{label}: no search within 2.5 us of the loss of lock")

        # three short locks in a row end in cal_fail with the gate closed
        failed = await wait_for(dut, plant, lambda p: p.controls["cal_fail"], periods(200.0))
        case.check(failed, f"{label}: no cal_fail 200 us after the first slip")
        gate_before = seen["gate"]
        await wait_for(dut, plant, lambda p: False, periods(60.0))
        case.check(seen["gate"] == gate_before, f"{label}: gate open after cal_fail")
        case.figures[f"gate_open_us_{goal}"] = round(seen["gate"] * PERIOD_S * 1e6, 1)
        plant.watchers.remove(watch)
        plant.watchers.remove(history)
        plant.fb_source = None
        await relock(dut, plant, RelockMeter(plant), 20)
        case.check(plant.controls["locked"] and not plant.controls["cal_fail"],
                   f"{label}: no recovery after a write")


@logic_case
async def bisection_near_band_edge(dut, case, tasks):
    """Bands at the plan's limits, target just below the faster band's low end after a bisection."""
    base = typical()
    for slowest in (410e6, 412e6, 414e6):
        params = copy.deepcopy(base)
        params["bands_other_temp"] = plan_limit_bands(params, slowest)
        # calibrated 10 % slow, so the choice lands on band 14 and its check fails
        params["bands"] = scaled({"bands": params["bands_other_temp"]}, 0.9)["bands"]
        plant = await start(dut, case, tasks, params)
        history = History()
        plant.watchers.append(history)
        if not await cold_lock(dut, case, plant):
            tasks.pop().cancel()
            continue
        at_next_preset(plant, lambda p: setattr(p.loop, "table", "other"))
        meter = RelockMeter(plant)
        history.clear()
        await retune(dut, case, plant, meter, 10, params, "other", picks=False)
        case.check(history.probes >= 1, f"slowest band at {slowest / 1e6:.0f} MHz: no search")
        case.check(plant.controls["band"] == 15,
                   f"slowest band at {slowest / 1e6:.0f} MHz: ended on band {plant.controls['band']}, "
                   "whose low end lies above 500 MHz")
        tasks.pop().cancel()


@logic_case
async def write_during_bisection(dut, case, tasks):
    """A second write 0.2, 2 and 6 us into a retune that bisects; relock counted from it."""
    params = scaled(typical(), 0.85, "bands_other_temp")
    plant = await start(dut, case, tasks, params)
    if not await cold_lock(dut, case, plant):
        return
    at_next_preset(plant, lambda p: setattr(p.loop, "table", "other"))
    meter = RelockMeter(plant)
    for delay_us, first, second in ((0.2, 12, 18), (2.0, 15, 11), (6.0, 20, 14)):
        await bus_write(dut, DIVIDE, first)
        await wait_for(dut, plant, lambda p: False, periods(delay_us))
        await retune(dut, case, plant, meter, second, params, picks=False)


@logic_case
async def refused_n_then_loss(dut, case, tasks):
    """A refused N must not be the one that a later recovery tunes to."""
    full = typical()
    top = max(e["f_hz"][-1] for e in full["bands"])
    params = scaled(full, 0.99e9 / top)
    params["bands_other_temp"] = scaled(params, 0.8)["bands"]
    plant = await start(dut, case, tasks, params)
    await wait_for(dut, plant, lambda p: p.controls["cal_fail"], periods(COLD_LIMIT_US))
    meter = RelockMeter(plant)
    await retune(dut, case, plant, meter, 10, params)
    await bus_write(dut, DIVIDE, 20)
    await wait_for(dut, plant, lambda p: p.controls["cal_fail"], periods(5.0))
    case.check(plant.controls["cal_fail"], "N = 20 out of reach: no cal_fail")

    # the oscillator steps 20 % slow and leaves its band
    plant.lock_rule.enabled = False
    plant.loop.table = "other"
    lost = await wait_for(dut, plant, lambda p: not p.controls["locked"], periods(5.0))
    case.check(lost, "a 20 % step not seen as a loss of lock")
    back = await wait_for(dut, plant, lambda p: p.controls["locked"], periods(20.0))
    plant.lock_rule.enabled = True
    await wait_for(dut, plant, lambda p: False, periods(3.0))
    c = plant.controls
    case.check(back and c["gate_en"] and c["n"] == 10,
               f"after the loss: locked {c['locked']}, gate {c['gate_en']}, n {c['n']}, band {c['band']}")
    reach = {b: (low, high) for b, low, high in calibration_table(params, "other")}
    low, high = reach.get(c["band"], (math.inf, 0.0))
    case.check(low <= 500e6 <= high, f"recovered on band {c['band']}, which does not hold 500 MHz")
    case.check(abs(plant.loop.frequency_error_ppm) <= 100,
               f"3 us after the recovery: {plant.loop.frequency_error_ppm:.0f} ppm")


@logic_case
async def refused_n_while_open(dut, case, tasks):
    """A refused N written while a retune has the loop open sends it back to the last good N."""
    full = typical()
    top = max(e["f_hz"][-1] for e in full["bands"])
    params = scaled(full, 0.99e9 / top)
    plant = await start(dut, case, tasks, params)
    await wait_for(dut, plant, lambda p: p.controls["cal_fail"], periods(COLD_LIMIT_US))
    meter = RelockMeter(plant)
    await retune(dut, case, plant, meter, 10, params)

    # 15 is taken, then 20 arrives while its band's ends are counted
    await bus_write(dut, DIVIDE, 15)
    await wait_for(dut, plant, lambda p: False, periods(1.5))
    case.check(not plant.controls["loop_en"], "the loop is not open 1.5 us after a write of 15")
    await bus_write(dut, DIVIDE, 20)
    back = await wait_for(dut, plant, lambda p: p.controls["locked"], periods(LOCK_LIMIT_US))
    await wait_for(dut, plant, lambda p: False, periods(3.0))
    c = plant.controls
    case.check(back and c["n"] == 15 and c["gate_en"] and c["cal_fail"],
               f"after a refused 20: locked {c['locked']}, n {c['n']}, gate {c['gate_en']}, cal_fail {c['cal_fail']}")
    for problem in pick_problems(params, 15, "corner", c):
        case.check(False, problem)


async def loss_after_stale_retune(dut, case, params, tasks, premise):
    """Cold lock, a retune to N = 15 on the stale table (which must bisect), then a loss of lock."""
    started = await stale_start(dut, case, tasks, params)
    if started is None:
        return
    plant, history, meter = started
    await retune(dut, case, plant, meter, 15, params, picks=False)
    case.check(history.probes >= 1, premise)

    # the oscillator steps back to the corner's table, which slips cycles
    plant.lock_rule.enabled = False
    history.clear()
    plant.loop.table = "corner"
    lost = await wait_for(dut, plant, lambda p: not p.controls["locked"], periods(5.0))
    case.check(lost, "the step back to the corner's table not seen as a loss of lock")
    back = await wait_for(dut, plant, lambda p: p.controls["locked"], periods(15.0))
    plant.lock_rule.enabled = True
    await wait_for(dut, plant, lambda p: False, periods(3.0))
    c = plant.controls
    case.check(history.probes >= 1, "no search after the loss")
    case.check(back and c["gate_en"] and not c["cal_fail"],
               f"after the loss: locked {c['locked']}, gate {c['gate_en']}, cal_fail {c['cal_fail']}")
    case.check(abs(plant.loop.frequency_error_ppm) <= 100,
               f"3 us after the relock: {plant.loop.frequency_error_ppm:.0f} ppm")


@logic_case
async def loss_after_bisection(dut, case, tasks):
    """A loss of lock after a retune that bisected searches again instead of giving up."""
    params = scaled(typical(), 0.85, "bands_other_temp")
    await loss_after_stale_retune(dut, case, params, tasks, "the retune to 15 made no bisection")


@logic_case
async def loss_after_forced_bisection(dut, case, tasks):
    """As loss_after_bisection, with the other table slowed until N = 15's band can't reach it."""
    base = typical()
    band = choose(base, 15)[0]
    factor = min(0.97 * 15 * base["ref_hz"] / base["bands"][band]["f_hz"][-1], 0.85)
    params = scaled(base, factor, "bands_other_temp")
    await loss_after_stale_retune(dut, case, params, tasks,
                                  f"the retune to 15 made no bisection with the table {factor:.3f} times slow")


def drifted(params, target_hz, factor):
    """Every band of the corner's table limited to factor x target_hz, so that no vctrl reaches
    the target: a ceiling for factor < 1 (vctrl rails high), a floor for factor > 1 (rails low)."""
    limit = factor * target_hz
    bands = []
    for entry in params["bands"]:
        v, f = list(entry["vctrl_v"]), list(entry["f_hz"])
        points = sorted(set(v) | {0.0, params["vdd_v"]})
        limited = [min(float(_extrapolate(v, f, x)), limit) if factor < 1
                   else max(float(_extrapolate(v, f, x)), limit) for x in points]
        bands.append({**entry, "vctrl_v": points, "f_hz": limited})
    params = copy.deepcopy(params)
    params["bands_other_temp"] = bands
    return params


def _extrapolate(xs, ys, x):
    """Linear in the table's first or last piece outside it, as the model's tuning curve."""
    i = min(max(sum(x >= x0 for x0 in xs) - 1, 0), len(xs) - 2)
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])


@logic_case
async def drift_outside_band(dut, case, tasks):
    """After lock the bands drift 400 ppm and 0.5 % short of the target, and 400 ppm past it,
    so vctrl rails: the gate must close before the first slip could be seen and never reopen."""
    base = typical()
    for goal, factor in ((17, 1 - 400e-6), (13, 0.995), (15, 1 + 400e-6)):
        params = drifted(base, goal * base["ref_hz"], factor)
        plant = await start(dut, case, tasks, params)
        if not await cold_lock(dut, case, plant):
            tasks.pop().cancel()
            continue
        meter = RelockMeter(plant)
        await retune(dut, case, plant, meter, goal, params)
        label = f"bands at {factor:.4f} x N = {goal}"

        # the oscillator drifts and vctrl rails
        plant.lock_rule.enabled = False
        history = History()
        plant.watchers.append(history)
        seen = {"gate": 0, "reopened": 0, "closed": False}

        def watch(p):
            gate = p.controls["gate_en"]
            seen["gate"] += gate
            seen["reopened"] += gate and seen["closed"]
            seen["closed"] = seen["closed"] or not gate

        plant.watchers.append(watch)
        drift = plant.period
        plant.loop.table = "other"
        closed = await wait_for(dut, plant, lambda p: not p.controls["gate_en"], periods(20.0))
        case.figures[f"gate_closed_after_drift_us_{goal}"] = round((plant.period - drift) * PERIOD_S * 1e6, 2)
        case.check(closed, f"{label}: gate still open 20 us after the drift")
        railed = plant.loop.vctrl_v
        low, high = (fraction * params["vdd_v"] for fraction in WINDOW_TRIP_FRACTIONS)
        case.check(not low <= railed <= high, f"{label}: vctrl at {railed:.3f} V when the gate closed")

        # the search bisects and then gives up with the gate held closed
        failed = await wait_for(dut, plant, lambda p: p.controls["cal_fail"], periods(100.0))
        case.check(failed, f"{label}: no cal_fail 100 us after the drift")
        case.figures[f"cal_fail_after_drift_us_{goal}"] = round((plant.period - drift) * PERIOD_S * 1e6, 1)
        case.check(history.probes >= 1, f"{label}: no search before cal_fail")
        await wait_for(dut, plant, lambda p: False, periods(60.0))
        case.check(not seen["reopened"], f"{label}: gate reopened for {seen['reopened']} periods after the drift")
        case.check(not plant.controls["locked"], f"{label}: locked with vctrl at {plant.loop.vctrl_v:.3f} V")

        # a write of N after the oscillator has come back relocks
        plant.watchers.remove(watch)
        plant.watchers.remove(history)
        plant.loop.table = "corner"
        plant.lock_rule.enabled = True
        await retune(dut, case, plant, RelockMeter(plant), 20, params, picks=False)
        tasks.pop().cancel()
