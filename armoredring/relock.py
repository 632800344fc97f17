"""Relock time of pll_ctrl closed around the model's time-domain loop."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["clock_gate", "fb_counter", "lock_detect", "bw_trim", "band_cal", "pll_seq", "pll_regs", "pll_ctrl"]
TOPLEVEL = "pll_ctrl"
PERIOD_PS = 20000
PHASE_LIMIT_S = 20e-12
PPM_LIMIT = 100.0
N_VALUES = range(10, 21)
SHORT_WINDOW = 40
# fb held off by these factors while the loop is closed forces a lock time-out
TIMEOUT_FACTORS = (1.03, 0.97)
TIMEOUT_EVERY = 3
TRIM_RTL = ROOT / "rtl" / "bw_trim.sv"
# pll_seq's preset levels for the two window-end counts
LOW_LEVEL, HIGH_LEVEL = 1, 2

# registers
CONTROL, DIVIDE, STATUS, SETTING, COUNT = range(5)
OUTPUTS = ("band", "icp", "loop_en", "preset", "psel", "n", "div_rst", "pwr_en", "gate_en",
           "locked", "cal_fail", "busy")


class RelockError(RuntimeError):
    pass


def every_pair(values=N_VALUES):
    """A walk through values that makes every ordered change between them exactly once."""
    values = list(values)
    unused = {v: [w for w in values if w != v] for v in values}
    stack, walk = [values[-1]], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def params_path():
    path = os.environ.get("ARMOREDRING_PARAMS")
    if not path:
        raise RelockError("ARMOREDRING_PARAMS is not set")
    return path


# plant between the RTL and the model

class Plant:
    """Drives ref and fb of the RTL from Loop, one reference period at a time.

    The RTL's controls are read just after each rising reference edge and hold for the
    period that follows, as the analog blocks see them.
    """

    def __init__(self, dut, params, table="corner"):
        from armoredring.model import Loop

        self.dut = dut
        self.loop = Loop(params, n=10, band=15, trim=16, vctrl=0.925, table=table)
        self.loop.preset = False
        self.loop.loop_en = False
        self.period = 0
        self.watchers = []
        self.fb_source = None
        self.unknown = 0
        self.controls = {}
        self.short_counts = 0

    def read(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown += 1
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    def short_count_started(self):
        """A band search probes with short counts, and nothing else uses them."""
        sequencer = self.dut.sequencer
        start, window = sequencer.count_start.value, sequencer.count_window.value
        if not (start.is_resolvable and window.is_resolvable):
            return 0
        return int(start) == 1 and int(window) == SHORT_WINDOW

    async def run(self):
        from cocotb.triggers import Timer

        dut = self.dut
        dut.fb.value = 0
        dut.vlow.value = 0
        dut.vhigh.value = 0
        while True:
            dut.ref_clk.value = 1
            await Timer(1, "ps")
            self.controls = self.read()
            self.short_counts += self.short_count_started()
            loop = self.loop
            loop.band = self.controls["band"]
            loop.trim = self.controls["icp"]
            loop.psel = self.controls["psel"]
            loop.preset = bool(self.controls["preset"])
            loop.loop_en = bool(self.controls["loop_en"])
            loop.div_rst = bool(self.controls["div_rst"])
            loop.n = max(self.controls["n"], 2)
            edges = loop.cycle()
            # the window comparator is powered down with the bias
            low, high = loop.window_bits() if self.controls["pwr_en"] else (0, 0)
            dut.vlow.value, dut.vhigh.value = low, high
            if self.fb_source is not None:
                edges = self.fb_source(self.period)
            for watch in list(self.watchers):
                watch(self)

            events = [(min(max(round(t * 1e12), 1), PERIOD_PS - 1), "fb", level)
                      for t, level in edges]
            events.append((PERIOD_PS // 2, "ref", 0))
            events.sort(key=lambda e: e[0])
            now = 1
            for time_ps, pin, level in events:
                if time_ps > now:
                    await Timer(time_ps - now, "ps")
                    now = time_ps
                if pin == "fb":
                    dut.fb.value = level
                else:
                    dut.ref_clk.value = 0
            await Timer(PERIOD_PS - now, "ps")
            self.period += 1


def misleading_table(params, band, pointed, slow=0.8, fast=1.3):
    """The corner's own table with band slowed and the band pointed at sped up, as the
    running table of a die calibrated on the corner's table."""
    import copy

    params = copy.deepcopy(params)
    params["bands_other_temp"] = copy.deepcopy(params["bands"])
    moves = [(band, slow)] + ([(pointed, fast)] if pointed not in (None, band) else [])
    for moved, factor in moves:
        entry = params["bands_other_temp"][moved]
        entry["f_hz"] = [factor * f for f in entry["f_hz"]]
    return params


def reach_note(params, goal):
    """Why a retune on the misleading table may end in cal_fail: the bands that hold N."""
    from armoredring.model import TuningCurve

    target = goal * params["ref_hz"]
    low_v, high_v = params["window_v"]
    holding = [entry["band"] for entry in params["bands_other_temp"]
               if TuningCurve(entry).frequency(low_v) <= target <= TuningCurve(entry).frequency(high_v)]
    return f"cal_fail; bands holding {target / 1e6:.0f} MHz on the running table: {holding or 'none'}"


class SteadyTrain:
    """Synthetic fb at a fixed frequency from a given period on, 1 ns high."""

    def __init__(self, frequency_hz, start_period):
        self.step = 1.0 / frequency_hz
        self.next = start_period * PERIOD_PS * 1e-12

    def __call__(self, period):
        period_s = PERIOD_PS * 1e-12
        start, end = period * period_s, (period + 1) * period_s
        edges = []
        while self.next < end:
            if self.next >= start:
                edges += [(self.next - start, 1), (self.next - start + 1e-9, 0)]
            self.next += self.step
        return edges


# bus

async def bus_write(dut, address, data):
    from cocotb.triggers import FallingEdge, RisingEdge

    await FallingEdge(dut.ref_clk)
    dut.addr.value = address
    dut.wdata.value = data
    dut.we.value = 1
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.we.value = 0


async def bus_read(dut, address):
    from cocotb.triggers import FallingEdge, RisingEdge

    await FallingEdge(dut.ref_clk)
    dut.addr.value = address
    dut.we.value = 0
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    return int(dut.rdata.value)


async def reset(dut, cycles=4):
    from cocotb.triggers import FallingEdge

    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1


async def wait_for(dut, plant, condition, limit_periods):
    """Wait until condition(plant) holds at a period start; False after limit_periods."""
    from cocotb.triggers import RisingEdge

    for _ in range(limit_periods):
        await RisingEdge(dut.ref_clk)
        await _settled()
        if condition(plant):
            return True
    return False


async def _settled():
    from cocotb.triggers import Timer

    await Timer(2, "ps")


class RelockMeter:
    """Time from a write of N until phase and frequency stay within the relock limits."""

    def __init__(self, plant):
        self.plant = plant
        self.start = None
        self.goal = None
        self.last_bad = None
        plant.watchers.append(self.watch)

    def arm(self, goal):
        self.start = self.plant.period
        self.goal = goal
        self.last_bad = self.plant.period

    def watch(self, plant):
        if self.start is None:
            return
        loop = plant.loop
        good = (loop.n == self.goal and plant.controls["loop_en"]
                and abs(loop.phase_error_s) <= PHASE_LIMIT_S
                and abs(loop.frequency_error_ppm) <= PPM_LIMIT)
        if not good:
            self.last_bad = plant.period

    def microseconds(self):
        return (self.last_bad + 1 - self.start) * PERIOD_PS * 1e-6


class GateMeter:
    """Largest frequency error of the tile clock, each reference period averaged, while the
    gate is open, and the time from each write of N to the gate's opening."""

    def __init__(self, plant):
        self.plant = plant
        self.worst_ppm = 0.0
        self.open_us = []
        self.written = None
        self.closed = False
        plant.watchers.append(self.watch)

    def arm(self):
        self.written = self.plant.period
        self.closed = False

    def watch(self, plant):
        if not plant.controls["gate_en"]:
            self.closed = True
            return
        # the old lock keeps the gate open while the band is chosen
        if self.written is not None and self.closed:
            self.open_us.append((plant.period - self.written) * PERIOD_PS * 1e-6)
            self.written = None
        self.worst_ppm = max(self.worst_ppm, abs(plant.loop.frequency_error_ppm))


async def relock(dut, plant, meter, goal, hold_us=3.0, limit_us=40.0, gate=None):
    """Write N = goal and return the relock time in us, or inf if it never settled."""
    await bus_write(dut, DIVIDE, goal)
    meter.arm(goal)
    if gate is not None:
        gate.arm()
    periods = int(limit_us * 1e6 / PERIOD_PS)

    # the old lock holds while the band is chosen
    started = await wait_for(dut, plant, lambda p: not p.controls["loop_en"], periods)
    settled = started and await wait_for(dut, plant, lambda p: p.controls["locked"], periods)
    if not settled:
        return math.inf
    await wait_for(dut, plant, lambda p: False, int(hold_us * 1e6 / PERIOD_PS))
    time_us = meter.microseconds()
    meter.start = None
    return time_us


async def cold_start(dut, plant, limit_us=600.0):
    """Reset, calibrate and lock at the N the register holds after reset."""
    import cocotb

    cocotb.start_soon(plant.run())
    await reset(dut)
    return await wait_for(dut, plant, lambda p: p.controls["locked"],
                          int(limit_us * 1e6 / PERIOD_PS))


# cocotb test that the runner below starts

try:
    import cocotb

    async def locked_plant(dut, params, table="corner"):
        """A plant on params, reset, calibrated and locked at the N the register holds."""
        plant = Plant(dut, params, table=table)
        task = cocotb.start_soon(plant.run())
        await reset(dut)
        locked = await wait_for(dut, plant, lambda p: p.controls["locked"], 30000)
        if not locked:
            task.cancel()
        return plant, task, locked

    async def walk_case(dut, params, calibrated, running):
        plant, task, locked = await locked_plant(dut, params, table=calibrated)
        if not locked:
            return {"cold_lock": False}

        # the oscillator moves to its running table at the first preset after calibration
        def switch(p, table=running):
            if p.controls["preset"]:
                p.loop.table = table
                p.watchers.remove(switch)

        plant.watchers.append(switch)
        meter = RelockMeter(plant)
        gate = GateMeter(plant)
        walk = every_pair()
        times, picks, closed = {}, {}, []
        for previous, goal in zip(walk, walk[1:]):
            times[f"{previous}->{goal}"] = await relock(dut, plant, meter, goal, gate=gate)
            c = plant.controls
            picks.setdefault(str(goal), []).append([c["band"], c["icp"], c["psel"]])
            if gate.written is not None:
                closed.append(f"{previous}->{goal}")
        task.cancel()
        return {"cold_lock": True, "relock_us": times, "picks": picks,
                "unknown_outputs": plant.unknown,
                "gate_error_ppm": gate.worst_ppm, "gate_open_us": gate.open_us,
                "gate_never_opened": closed}

    async def search_case(dut, params):
        """Per N, the band the table holds it in runs slow until its high end is 3 % below the
        target, and the band that the rescaled choice then points at runs fast until its low
        end is 3 % above, so the retune must end in a search."""
        from armoredring.model import choice_at, choose, frequency_at

        times, searches, refused, unknown = {}, {}, {}, 0
        worst_ppm = 0.0
        low_v, high_v = params["window_v"]
        for goal in N_VALUES:
            target = goal * params["ref_hz"]
            band = choose(params, goal)[0]
            slow = 0.97 * target / frequency_at(params["bands"][band], high_v)
            pointed = choice_at(params, target / slow, "corner")
            pointed = None if pointed is None else pointed[0]
            fast = 1.0 if pointed is None else max(
                1.0, 1.03 * target / frequency_at(params["bands"][pointed], low_v))
            misled = misleading_table(params, band, pointed, slow, fast)
            plant, task, locked = await locked_plant(dut, misled)
            if not locked:
                return {"cold_lock": False}
            meter = RelockMeter(plant)
            gate = GateMeter(plant)
            start = 20
            if goal == start:
                start = 10
                await relock(dut, plant, meter, start)
            plant.watchers.append(lambda p: setattr(p.loop, "table", "other") if p.controls["preset"] else None)
            before = plant.short_counts
            time_us = await relock(dut, plant, meter, goal, gate=gate)
            c = plant.controls
            unknown += plant.unknown
            searches[str(goal)] = plant.short_counts - before
            if c["cal_fail"] or not math.isfinite(time_us):
                refused[str(goal)] = reach_note(misled, goal)
            else:
                times[f"{start}->{goal}"] = time_us
                worst_ppm = max(worst_ppm, gate.worst_ppm)
            task.cancel()
        return {"cold_lock": True, "relock_us": times, "short_counts": searches,
                "cal_fail": refused, "unknown_outputs": unknown, "gate_error_ppm": worst_ppm,
                "gate_open_us": [], "gate_never_opened": []}

    async def timeout_case(dut, params):
        """Every TIMEOUT_EVERY-th change of the walk has fb held off by a few percent from the
        loop's closing until the sequencer gives up on it, which forces a lock time-out."""
        plant, task, locked = await locked_plant(dut, params)
        if not locked:
            return {"cold_lock": False}
        meter = RelockMeter(plant)
        walk = every_pair()
        times, searches, refused = {}, {}, {}
        changes = list(zip(walk, walk[1:]))
        for index, (previous, goal) in enumerate(changes[::TIMEOUT_EVERY]):
            factor = TIMEOUT_FACTORS[index % len(TIMEOUT_FACTORS)]
            await relock(dut, plant, meter, previous)
            await bus_write(dut, DIVIDE, goal)
            meter.arm(goal)
            periods = int(40e-6 / (PERIOD_PS * 1e-12))
            opened = await wait_for(dut, plant, lambda p: not p.controls["loop_en"], periods)
            closed = opened and await wait_for(dut, plant, lambda p: p.controls["loop_en"], periods)
            before = plant.short_counts
            plant.fb_source = SteadyTrain(factor * params["ref_hz"], plant.period + 1)
            timed_out = closed and await wait_for(dut, plant, lambda p: p.controls["preset"], periods)
            plant.fb_source = None
            locked = timed_out and await wait_for(dut, plant, lambda p: p.controls["locked"], periods)
            await wait_for(dut, plant, lambda p: False, int(3e-6 / (PERIOD_PS * 1e-12)))
            name = f"{previous}->{goal} x{factor}"
            searches[name] = plant.short_counts - before
            if plant.controls["cal_fail"]:
                refused[name] = "cal_fail after the time-out"
            times[name] = meter.microseconds() if locked else math.inf
            meter.start = None
        task.cancel()
        return {"cold_lock": True, "relock_us": times, "short_counts": searches, "cal_fail": refused,
                "unknown_outputs": plant.unknown, "gate_error_ppm": 0.0, "gate_open_us": [],
                "gate_never_opened": []}

    @cocotb.test()
    async def relock_sweep(dut):
        from armoredring.params import load

        params = load(params_path())
        runs = {
            "corner": lambda: walk_case(dut, params, "corner", "corner"),
            "stale": lambda: walk_case(dut, params, "other", "corner"),
            "search": lambda: search_case(dut, params),
            "timeout": lambda: timeout_case(dut, params),
        }
        wanted = os.environ.get("ARMOREDRING_CASES", ",".join(runs)).split(",")
        unknown = sorted(set(wanted) - set(runs))
        if unknown:
            raise RelockError(f"no relock case {', '.join(unknown)}")
        results = {"cases": {}}
        for name in wanted:
            results["cases"][name] = await runs[name]()
        Path(os.environ["ARMOREDRING_RESULTS"]).write_text(json.dumps(results, indent=1))

except ImportError:
    pass


# runner

def build(workdir):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / f"{name}.sv" for name in RTL],
        hdl_toplevel=TOPLEVEL,
        build_args=["-g2012"],
        timescale=("1ns", "1ps"),
        always=True,
        build_dir=Path(workdir) / "sim_build",
        log_file=Path(workdir) / "build.log",
    )
    return runner


def run(runner, workdir, module, env, paths=()):
    from cocotb_tools.runner import get_results

    # the runner passes its own sys.path to the simulator's Python
    workdir = Path(workdir)
    for path in (str(ROOT), *map(str, paths)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        xml = runner.test(test_module=module, hdl_toplevel=TOPLEVEL,
                          build_dir=workdir / "sim_build", test_dir=workdir,
                          extra_env=env, log_file=workdir / "sim.log")
    except SystemExit as stop:
        raise RelockError(f"the simulator stopped with {stop.code}; see {workdir / 'sim.log'}")
    tests, failed = get_results(xml)
    return tests, failed


CASES = {
    "corner": "every change of N on the corner's table",
    "stale": "every change of N on the other temperature's table",
    "search": "misleading rescale, the retune ends in a search",
    "timeout": "fb held off while the loop is closed, a lock time-out",
}


def relock_max_us(params_path, workdir):
    """Worst relock time over every case, inf if a cold start never locked."""
    return relock_figures(params_path, workdir)["relock_max_us"]


def relock_figures(params_path, workdir):
    """Worst relock time, largest frequency error with the gate open and latest gate opening
    over every case, from one run of the RTL around the model, with each case's worst relock
    and notes on it in "cases" and "notes"."""
    from armoredring.params import load

    load(params_path)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results_path = workdir / "relock.json"
    results_path.unlink(missing_ok=True)
    runner = build(workdir)
    tests, failed = run(runner, workdir, "armoredring.relock", {
        "ARMOREDRING_PARAMS": str(Path(params_path).resolve()),
        "ARMOREDRING_RESULTS": str(results_path),
    })
    if failed or not results_path.exists():
        raise RelockError(f"the relock run failed; see {workdir / 'sim.log'}")
    return summary(json.loads(results_path.read_text()))


def summary(results):
    figures = {"relock_max_us": 0.0, "gate_error_ppm": 0.0, "gate_open_max_us": 0.0}
    worst, notes = {}, []
    missing = sorted(set(CASES) - set(results["cases"]))
    if missing:
        raise RelockError(f"the relock run has no case {', '.join(missing)}")
    for name, case in results["cases"].items():
        if not case["cold_lock"]:
            return {**dict.fromkeys(figures, math.inf), "cases": {}, "notes": [f"{name}: no cold lock"]}
        if case["unknown_outputs"]:
            raise RelockError("pll_ctrl drove unknown outputs during the relock run")
        if case["gate_never_opened"]:
            raise RelockError(f"the gate never opened after {', '.join(case['gate_never_opened'])}")
        times = case["relock_us"]
        if not times:
            raise RelockError(f"the {name} case relocked on no change of N")
        worst[name] = max(times.values())
        figures["relock_max_us"] = max(figures["relock_max_us"], worst[name])
        figures["gate_error_ppm"] = max(figures["gate_error_ppm"], case["gate_error_ppm"])
        figures["gate_open_max_us"] = max([figures["gate_open_max_us"], *case["gate_open_us"]])
        slowest = max(times, key=times.get)
        notes.append(f"{name} ({CASES[name]}): worst relock {worst[name]:.3f} us at {slowest}, "
                     f"{len(times)} changes")
        for change, time_us in times.items():
            if not math.isfinite(time_us):
                notes.append(f"{name}: {change} never relocked")
        if "short_counts" in case:
            blind = [change for change, count in case["short_counts"].items() if not count]
            if blind:
                notes.append(f"{name}: no search at {', '.join(blind)}")
        for change, reason in case.get("cal_fail", {}).items():
            notes.append(f"{name}: {change} left out, {reason}")
    figures["cases"] = worst
    figures["notes"] = notes
    return figures


def stale_picks(workdir):
    """Every (band, trim, psel) that the RTL settled on for each N in the last relock run in
    workdir, on the table taken at the other end of the temperature range, as {n: set}."""
    results = json.loads((Path(workdir) / "relock.json").read_text())
    return {int(goal): {tuple(pick) for pick in seen}
            for goal, seen in results["cases"]["stale"]["picks"].items()}


def rtl_picks(workdir):
    """Band, trim and psel that the RTL settled on for each N in the last relock run in workdir,
    on the calibrated table, as {n: (band, trim, psel)}. Every retune to one N must agree."""
    results = json.loads((Path(workdir) / "relock.json").read_text())
    picks = {}
    for goal, seen in results["cases"]["corner"]["picks"].items():
        if any(pick != seen[0] for pick in seen):
            raise RelockError(f"retunes to N = {goal} settled on different codes: {seen}")
        picks[int(goal)] = tuple(seen[0])
    return picks


# codes that the RTL settles on, case by case

def case_picks(workdir, case):
    """Every (band, trim, psel) that the RTL settled on for each N in one case of the last
    relock run in workdir, as {n: set}."""
    results = json.loads((Path(workdir) / "relock.json").read_text())
    found = results["cases"].get(case)
    if found is None:
        raise RelockError(f"the relock run in {workdir} has no case {case}")
    if not found["cold_lock"]:
        raise RelockError(f"case {case} of the relock run in {workdir}: cold calibration never locked")
    return {int(goal): {tuple(pick) for pick in seen} for goal, seen in found["picks"].items()}


def locked_picks(params_path, workdir):
    """Every (band, trim, psel) that the RTL settles on for each N when it calibrates and
    retunes with the oscillator of the other end of the temperature range, as {n: set}.

    This is the sweep's corner case on the parameter file with its two tables exchanged
    ("locked"). The pump, filter, detector and preset levels stay this corner's, which the
    choice of band and trim never reads.
    """
    from armoredring.params import dump, load

    params = load(params_path)
    params["bands"], params["bands_other_temp"] = params["bands_other_temp"], params["bands"]
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    swapped = workdir / "params_locked.json"
    dump(params, swapped)
    results_path = workdir / "relock.json"
    results_path.unlink(missing_ok=True)
    runner = build(workdir)
    # only the corner case's codes are read, so the other cases are not run
    _, failed = run(runner, workdir, "armoredring.relock", {
        "ARMOREDRING_PARAMS": str(swapped),
        "ARMOREDRING_RESULTS": str(results_path),
        "ARMOREDRING_CASES": "corner",
    })
    if failed or not results_path.exists():
        raise RelockError(f"the relock run with the other temperature's oscillator failed; see {workdir / 'sim.log'}")
    return case_picks(workdir, "corner")


def trim_thresholds(path=TRIM_RTL):
    """bw_trim's THRESHOLD[c] for c = 0 to 30, read from its case table."""
    text = Path(path).read_text()
    table = {int(c): int(value) for c, value in re.findall(r"5'd(\d+):\s*threshold\s*=\s*10'd(\d+);", text)}
    last = re.findall(r"default:\s*threshold\s*=\s*10'd(\d+);", text)
    if sorted(table) != list(range(30)) or len(last) != 1:
        raise RelockError(f"{path}: the threshold table is not codes 0 to 29 and a default")
    thresholds = [table[c] for c in range(30)] + [int(last[0])]
    if any(a <= b for a, b in zip(thresholds, thresholds[1:])):
        raise RelockError(f"{path}: the thresholds do not fall with the code")
    return thresholds


def trim_for_span(n, span, thresholds):
    """The code that bw_trim settles on for a count span: the number of c with
    256 span <= N THRESHOLD[c]."""
    return sum(1 for threshold in thresholds if 256 * max(span, 0) <= n * threshold)


def count_trims(params, n, band, table, thresholds=None):
    """Every code that bw_trim can give N in a band whose two end counts, taken at the
    preset's low and high levels on the running table, each read floor or ceil."""
    from armoredring.model import COUNT_S, TuningCurve, band_table

    thresholds = trim_thresholds() if thresholds is None else thresholds
    curve = TuningCurve(band_table(params, table)[band])
    ends = [curve.frequency(params["preset_levels_v"][level]) * COUNT_S for level in (LOW_LEVEL, HIGH_LEVEL)]
    reads = [{math.floor(x + 1e-9), math.ceil(x - 1e-9)} for x in ends]
    return {trim_for_span(n, high - low, thresholds) for low in reads[0] for high in reads[1]}


def with_rounding(params, picks, table):
    """picks, {n: set of (band, trim, psel)}, with every trim beside each that the rounding
    of the band's end counts on the running table allows, and the picks whose own trim is
    not among those codes, as a list."""
    thresholds = trim_thresholds()
    widened, apart = {}, []
    for n, seen in picks.items():
        widened[n] = set(seen)
        for band, trim, psel in seen:
            codes = count_trims(params, n, band, table, thresholds)
            widened[n] |= {(band, code, psel) for code in codes}
            if trim not in codes:
                apart.append((n, band, trim, sorted(codes)))
    return widened, sorted(apart)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("workdir")
    args = parser.parse_args(argv)
    try:
        figures = relock_figures(args.params, args.workdir)
    except (RelockError, ValueError, OSError) as error:
        print(f"relock: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(figures["relock_max_us"]):
        print("relock: a cold start never locked", file=sys.stderr)
        return 1
    for note in figures["notes"]:
        print(f"# {note}")
    for name in ("relock_max_us", "gate_error_ppm", "gate_open_max_us"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
