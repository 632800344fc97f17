"""Controller power in the locked state, from its netlist and its own simulation."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from armoredring import relock

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
TOPLEVEL = "pll_ctrl"
BENCH_TOP = "ctrl_power_tb"
TOOLS = ("yosys", "iverilog", "vvp", "sta")
CORNER = "tt_025C_1v80"

# cold start, then the locked stretch once the gate has been open a while
COLD_LIMIT_PERIODS = 40000
OPEN_LIMIT_PERIODS = 2000
SETTLE_PERIODS = 100
STRETCH_PERIODS = 500

# The kit's cell models are written at 1 ps precision. Our copy runs at 10 fs, so that
# every flop's unit delay (100 fs) ends before the plant reads the outputs 1 ps after
# the reference edge, as it does with the RTL.
PRECISION = "10fs"
UNIT_DELAY = "#0.0001"


class PowerError(RuntimeError):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise PowerError("$PDK_ROOT is not set to a folder")
    path = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)
    if not path.is_file():
        raise PowerError(f"the kit has no {path}")
    return path


def liberty(corner):
    return kit_file("lib", f"sky130_fd_sc_hd__{corner}.lib")


def check_tools(tools=TOOLS):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise PowerError("not on PATH: " + ", ".join(missing))


def rtl_sources():
    sources = [ROOT / "rtl" / f"{name}.sv" for name in relock.RTL]
    for source in sources:
        if not source.is_file():
            raise PowerError(f"no {source}")
    return sources


def call(command, log, cwd, extra_env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd,
                                env=dict(os.environ, OMP_NUM_THREADS="1", **(extra_env or {})))
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise PowerError(f"{command[0]} exited with {result.returncode}; end of {log}:\n{tail}")
    return text


# synthesis

def synthesise(folder, lib):
    """pll_ctrl onto the library, one module a level, so that each block's share can be read."""
    netlist = folder / "netlist.v"
    script = folder / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {lib}",
        "read_slang -D SYNTHESIS --keep-hierarchy --top " + TOPLEVEL + " " + " ".join(map(str, rtl_sources())),
        f"synth -top {TOPLEVEL}",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {lib}",
        f"write_verilog -noattr -noexpr {netlist}",
        "",
    ]))
    call(["yosys", "-q", "-l", str(folder / "synth.log"), str(script)], folder / "yosys.out", folder)
    log = (folder / "synth.log").read_text(errors="replace")
    if not netlist.is_file():
        raise PowerError("Yosys wrote no netlist")
    return netlist, flop_count(log)


def flop_count(log):
    """Flip-flops in the design from Yosys's stat of the top, hierarchy included."""
    section = log[log.rfind("=== design hierarchy ==="):] if "=== design hierarchy ===" in log else log
    counts = re.findall(r"^\s+(\d+)\s+\S+\s+sky130_fd_sc_hd__(?:df|edf|sdf)\w+$", section, re.M)
    if not counts:
        raise PowerError("Yosys's statistics list no flip-flops")
    return sum(map(int, counts))


# gate-level simulation

def simulation_sources(folder, netlist):
    """The netlist and the kit's functional cell models, each at the simulation's precision."""
    sources = []
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        text = kit_file("verilog", name).read_text()
        if "`timescale 1ns / 1ps" not in text:
            raise PowerError(f"the kit's {name} sets no 1 ns / 1 ps timescale")
        copy = folder / f"kit_{name}"
        copy.write_text(text.replace("`timescale 1ns / 1ps", f"`timescale 1ns / {PRECISION}"))
        sources.append(copy)
    timed = folder / "netlist_sim.v"
    timed.write_text(f"`timescale 1ns / {PRECISION}\n" + Path(netlist).read_text())
    return sources + [timed, HERE / "ctrl_power_tb.sv"]


def simulate(folder, netlist, params_path):
    from cocotb_tools.runner import get_runner

    vcd = folder / "locked.vcd"
    results = folder / "stretch.json"
    for stale in (vcd, results):
        stale.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=simulation_sources(folder, netlist),
        hdl_toplevel=BENCH_TOP,
        build_args=["-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}"],
        always=True,
        build_dir=folder / "sim_build",
        log_file=folder / "build.log",
    )
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    # The runner turns every dump off with vvp's -none when it writes no waves of its own,
    # so we ask for VCD in its place and let the bench start the dump.
    command = runner._test_command
    runner._test_command = lambda: [["-vcd" if word == "-none" else word for word in step]
                                    for step in command()]
    try:
        xml = runner.test(test_module="armoredring.ctrl_power", hdl_toplevel=BENCH_TOP,
                          build_dir=folder / "sim_build", test_dir=folder,
                          plusargs=[f"+vcd={vcd}"], log_file=folder / "sim.log",
                          extra_env={"ARMOREDRING_PARAMS": str(Path(params_path).resolve()),
                                     "CTRL_POWER_RESULTS": str(results)})
    except SystemExit as stop:
        raise PowerError(f"the simulator stopped with {stop.code}; see {folder / 'sim.log'}")
    from cocotb_tools.runner import get_results

    _, failed = get_results(xml)
    if failed or not results.is_file():
        raise PowerError(f"the locked-stretch simulation failed; see {folder / 'sim.log'}")
    stretch = json.loads(results.read_text())
    if not stretch.get("locked"):
        raise PowerError("the gate-level controller never locked from reset")
    if not stretch.get("opened"):
        raise PowerError("the gate never opened after the cold lock")
    if stretch["lost"]:
        raise PowerError(f"lock or the gate was lost in the recorded stretch ({stretch['lost']} periods)")
    if stretch["unknown"]:
        raise PowerError(f"the netlist drove {stretch['unknown']} unknown output values")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError("the simulation wrote no VCD")
    return vcd, stretch


# OpenSTA

def run_sta(folder, netlist, lib, vcd, spef=None, name="power"):
    env_names = {"CTRL_LIB": lib, "CTRL_NETLIST": netlist, "CTRL_VCD": vcd,
                 "CTRL_SCOPE": f"{BENCH_TOP}/dut", "CTRL_TOP": TOPLEVEL, "CTRL_SPEF": spef or ""}
    return call(["sta", "-no_splash", "-exit", str(HERE / "ctrl_power.tcl")], folder / f"{name}.log", folder,
                {key: str(value) for key, value in env_names.items()})


def parse_report(text):
    """Total and per-block power in mW from ctrl_power.tcl's log."""
    for marker in ("begin total", "end total", "begin instances", "end instances"):
        if text.count(f"ctrl_power {marker}") != 1:
            raise PowerError(f"the power report has no single '{marker}' section")
    annotated = re.findall(r"^Annotated (\d+) pin activities\.$", text, re.M)
    if len(annotated) != 1 or int(annotated[0]) == 0:
        raise PowerError("OpenSTA annotated no pin activity from the VCD")
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(unannotated) != 1:
        raise PowerError("the power report has no single count of unannotated pins")

    total_text = text.split("ctrl_power begin total", 1)[1].split("ctrl_power end total", 1)[0]
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", total_text, re.M)
    if len(totals) != 1:
        raise PowerError("the power report has no single Total line")
    total_mw = _watts(totals[0][3]) * 1e3

    shares = {}
    rows = 0
    body = text.split("ctrl_power begin instances", 1)[1].split("ctrl_power end instances", 1)[0]
    for line in body.splitlines():
        words = line.split()
        if not words or set(line.strip()) <= set("-") or words[0] in ("Internal", "Power"):
            continue
        if len(words) != 5:
            raise PowerError(f"power report: unexpected line {line!r}")
        block = words[4].split("/")[0] if "/" in words[4] else TOPLEVEL
        shares[block] = shares.get(block, 0.0) + _watts(words[3], signed=True) * 1e3
        rows += 1
    if not rows:
        raise PowerError("the power report lists no instance")
    # the rows round each cell to three digits
    if not math.isclose(sum(shares.values()), total_mw, rel_tol=0.01, abs_tol=1e-4):
        raise PowerError(f"the instances add up to {sum(shares.values()):.4f} mW, the total is {total_mw:.4f} mW")
    return {"total_mw": total_mw, "shares": shares, "annotated": int(annotated[0]),
            "unannotated": int(unannotated[0]), "instances": rows}


def _watts(word, signed=False):
    """A power in W. A cell's internal power can be slightly negative in the library's tables."""
    try:
        value = float(word)
    except ValueError:
        raise PowerError(f"power report: {word!r} is not a number") from None
    if not math.isfinite(value) or (value <= 0 and not signed):
        raise PowerError(f"power report: {word!r} is not a power")
    return value


def locked_power(params_path, folder, corner=CORNER, netlist=None, spef=None):
    """The controller's power in mW while locked, and its shares by block.

    With no netlist given, pll_ctrl is synthesised onto the corner's library first. The
    simulation is always of the netlist whose power is reported."""
    check_tools()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lib = liberty(corner)
    flops = None
    if netlist is None:
        netlist, flops = synthesise(folder, lib)
    elif not Path(netlist).is_file():
        raise PowerError(f"no netlist {netlist}")
    vcd, stretch = simulate(folder, netlist, params_path)
    report = parse_report(run_sta(folder, netlist, lib, vcd, spef=spef))
    if report["unannotated"]:
        raise PowerError(f"{report['unannotated']} pins took no activity from the VCD")
    report.update(flops=flops, stretch=stretch, corner=corner)
    return report


def print_report(report, analog_mw=None, prefix="ctrl"):
    stretch = report["stretch"]
    print(f"# controller at {report['corner']}: gate-level netlist"
          + (f" of {report['flops']} flip-flops" if report["flops"] else "")
          + f", {stretch['periods']} reference periods recorded from {stretch['start_us']:.1f} us, "
          f"{stretch['open_us']:.1f} us after reset the gate opened")
    print(f"# activity of {report['annotated']} pins from the simulation's VCD, read by OpenSTA")
    for block, value in sorted(report["shares"].items(), key=lambda item: -item[1]):
        print(f"# {block}: {value:.4f} mW ({100 * value / report['total_mw']:.1f} %)")
    print(f"{prefix}_power_mw = {report['total_mw']:.6g}")
    if analog_mw is not None:
        print(f"ip_power_mw = {analog_mw + report['total_mw']:.6g}")


# cocotb test that simulate() starts

class _Unread:
    """A signal that a flat netlist no longer has, which reads as unknown."""

    @property
    def value(self):
        from cocotb.types import LogicArray

        return LogicArray("X")


class _Netlist:
    """The bench's ports for the plant, with the sequencer looked up in the netlist, where
    a flat netlist has none."""

    def __init__(self, bench):
        self._bench = bench

    def __getattr__(self, name):
        if name != "sequencer":
            return getattr(self._bench, name)
        try:
            return self._bench.dut.sequencer
        except AttributeError:
            return type("Sequencer", (), {"count_start": _Unread(), "count_window": _Unread()})()


try:
    import cocotb

    @cocotb.test()
    async def locked_stretch(dut):
        from cocotb.utils import get_sim_time

        from armoredring.params import load

        params = load(relock.params_path())
        bench = dut
        dut = _Netlist(bench)
        plant = relock.Plant(dut, params)
        bench.record.value = 0
        result = {"locked": False, "opened": False, "lost": 0, "unknown": 0}
        path = Path(os.environ["CTRL_POWER_RESULTS"])

        result["locked"] = await relock.cold_start(dut, plant, COLD_LIMIT_PERIODS * relock.PERIOD_PS * 1e-6)
        if result["locked"]:
            result["opened"] = await relock.wait_for(dut, plant, lambda p: p.controls["gate_en"],
                                                     OPEN_LIMIT_PERIODS)
        if result["opened"]:
            result["open_us"] = plant.period * relock.PERIOD_PS * 1e-6
            await relock.wait_for(dut, plant, lambda p: False, SETTLE_PERIODS)

            def watch(p):
                if not (p.controls["locked"] and p.controls["gate_en"]):
                    result["lost"] += 1

            unknown = plant.unknown
            plant.watchers.append(watch)
            bench.record.value = 1
            result["start_us"] = get_sim_time("us")
            await relock.wait_for(dut, plant, lambda p: False, STRETCH_PERIODS)
            bench.record.value = 0
            result["periods"] = STRETCH_PERIODS
            result["unknown"] = plant.unknown - unknown
        path.write_text(json.dumps(result, indent=1))

except ImportError:
    pass


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file of the model that the simulation runs as plant")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--analog-mw", type=float, help="transistor power to add for ip_power_mw")
    parser.add_argument("--corner", default=CORNER, help="library view (default %(default)s)")
    parser.add_argument("--netlist", help="netlist to simulate and report instead of a fresh synthesis")
    parser.add_argument("--spef", help="parasitics of that netlist")
    args = parser.parse_args(argv)
    try:
        if args.analog_mw is not None and not (math.isfinite(args.analog_mw) and args.analog_mw >= 0):
            raise PowerError(f"--analog-mw {args.analog_mw} is not a power")
        report = locked_power(args.params, args.folder, args.corner, args.netlist, args.spef)
    except (PowerError, relock.RelockError, ValueError, OSError) as error:
        print(f"ctrl_power: {error}", file=sys.stderr)
        return 1
    print_report(report, args.analog_mw)
    return 0


if __name__ == "__main__":
    sys.exit(main())
