"""Relock time of pll_ctrl closed around the model's time-domain loop."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["clock_gate", "fb_counter", "lock_detect", "bw_trim", "band_cal", "pll_seq", "pll_regs", "pll_ctrl"]
TOPLEVEL = "pll_ctrl"
PERIOD_PS = 20000
PHASE_LIMIT_S = 20e-12
PPM_LIMIT = 100.0
N_VALUES = range(10, 21)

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

    @cocotb.test()
    async def relock_sweep(dut):
        from armoredring.params import load

        params = load(params_path())
        results = {"cases": {}}
        for name, calibrated, running in (("corner", "corner", "corner"),
                                          ("stale", "other", "corner")):
            plant = Plant(dut, params, table=calibrated)
            task = cocotb.start_soon(plant.run())
            await reset(dut)
            if not await wait_for(dut, plant, lambda p: p.controls["locked"], 30000):
                results["cases"][name] = {"cold_lock": False}
                task.cancel()
                continue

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
            results["cases"][name] = {"cold_lock": True, "relock_us": times, "picks": picks,
                                      "unknown_outputs": plant.unknown,
                                      "gate_error_ppm": gate.worst_ppm, "gate_open_us": gate.open_us,
                                      "gate_never_opened": closed}
            task.cancel()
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


def relock_max_us(params_path, workdir):
    """Worst relock time over both cases, inf if a cold start never locked."""
    return relock_figures(params_path, workdir)["relock_max_us"]


def relock_figures(params_path, workdir):
    """Worst relock time, largest frequency error with the gate open and latest gate opening
    over both cases, from one run of the RTL around the model."""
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
    results = json.loads(results_path.read_text())
    figures = {"relock_max_us": 0.0, "gate_error_ppm": 0.0, "gate_open_max_us": 0.0}
    for case in results["cases"].values():
        if not case["cold_lock"]:
            return dict.fromkeys(figures, math.inf)
        if case["unknown_outputs"]:
            raise RelockError("pll_ctrl drove unknown outputs during the relock run")
        if case["gate_never_opened"]:
            raise RelockError(f"the gate never opened after {', '.join(case['gate_never_opened'])}")
        figures["relock_max_us"] = max([figures["relock_max_us"], *case["relock_us"].values()])
        figures["gate_error_ppm"] = max(figures["gate_error_ppm"], case["gate_error_ppm"])
        figures["gate_open_max_us"] = max([figures["gate_open_max_us"], *case["gate_open_us"]])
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
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
