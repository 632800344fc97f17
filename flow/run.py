#!/usr/bin/env python3
"""pll_ctrl through the stock OpenROAD flow on sky130hd."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
from gmid import kit_path  # noqa: E402

sys.path.insert(0, str(ROOT))
from armoredring import ctrl_power, relock  # noqa: E402

HERE = ROOT / "flow"
SEED = 7
CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout")

# The flow repairs the two corners. The crossings of the ranges (ss cold, ff hot) are
# timed too, one view a session like the corners, and printed beside them.
VIEWS = {
    "slow": "ss_100C_1v60",
    "fast": "ff_n40C_1v95",
    "slow_cold": "ss_n40C_1v60",
    "fast_hot": "ff_100C_1v95",
}
REPAIRED = ("slow", "fast")

# the routed controller's locked-state power, with the logic bench's plant
POWER_VIEW = "tt_025C_1v80"
PLANT_PARAMS = ROOT / "tests" / "cases" / f"params_{POWER_VIEW}.json"


class FlowError(RuntimeError):
    pass


def number(pattern, text, what):
    """The one number that pattern captures in text."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{what}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {found[0]!r} is not finite")
    return value


def drc_count(report):
    """Violations in a detailed-router DRC report (an empty report is clean)."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"DRC report: unexpected line {line!r}")
    return count


def antenna_count(log):
    """Nets that break the antenna rule, from check_antennas' summary."""
    return int(number(r"\[INFO ANT-0002\] Found (\d+) net violations", log, "antenna check"))


def worst_slacks(log, view):
    """Setup and hold slack in ns from one session of timing.tcl."""
    setup = number(r"^worst setup (\S+)$", log, f"setup at {view}")
    hold = number(r"^worst hold (\S+)$", log, f"hold at {view}")
    # OpenSTA gives 1e30 s when no path is timed
    for slack in (setup, hold):
        if abs(slack) > 1e3:
            raise FlowError(f"{view}: slack {slack} ns means no path was timed")
    return setup, hold


def gray_skew(log, bits, view):
    """Skew in ns of the Gray bus at its sampling flops, over every bit of the count."""
    found = number(r"^gray bits (\d+)$", log, f"Gray bits at {view}")
    if found != bits:
        raise FlowError(f"{view}: {found:.0f} Gray sampling flops found, the RTL has {bits}")
    skew = number(r"^gray skew (\S+)$", log, f"Gray skew at {view}")
    if not 0 <= skew < 1e3:
        raise FlowError(f"{view}: Gray skew {skew} ns")
    return skew


def gate_checks(log, view):
    """Number of kit clock gates and the worst setup and hold slack in ns at their enables."""
    gates = number(r"^gate count (\d+)$", log, f"clock gates at {view}")
    if gates < 1:
        raise FlowError(f"{view}: no kit clock gate in the routed controller")
    setup = number(r"^gate setup (\S+)$", log, f"gate setup at {view}")
    hold = number(r"^gate hold (\S+)$", log, f"gate hold at {view}")
    for slack in (setup, hold):
        if abs(slack) > 1e3:
            raise FlowError(f"{view}: gate slack {slack} ns means an enable is not timed")
    return int(gates), setup, hold


def clock_mhz(report, name):
    """A clock's frequency from report_clock_properties."""
    period = number(rf"^\s*{re.escape(name)}\s+(\S+)\s+\S+\s+\S+\s*$", report, f"clock {name}")
    if period <= 0:
        raise FlowError(f"clock {name}: period {period}")
    return 1e3 / period


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}; end of {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("give a run folder, or run under signoff ($SIGNOFF_DIR)")
    folder = Path(folder).resolve()
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if folder.is_relative_to(flow_home):
        raise FlowError(f"{folder} is inside $FLOW_HOME")
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder} is among the sources; use a folder under build/")
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"${name} is not set to a folder")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not on PATH: " + ", ".join(missing))
    libs = {corner: Path(kit_path("libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{view}.lib"))
            for corner, view in VIEWS.items()}

    # run-time copy of the design
    folder = run_folder(args.folder)
    design = folder / "design"
    work = folder / "orfs"
    for stale in (design, work):
        shutil.rmtree(stale, ignore_errors=True)
    (design / "rtl").mkdir(parents=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FlowError("no RTL in rtl/")
    top = (ROOT / "rtl/pll_ctrl.sv").read_text()
    bits = int(number(r"COUNT_WIDTH\s*=\s*(\d+)", top, "fb count width"))
    for source in sources:
        shutil.copy(source, design / "rtl")
    for name in ("config.mk", "pll_ctrl.sdc"):
        shutil.copy(HERE / name, design)

    # Yosys's abc can hang on a long TMPDIR, so it gets /tmp.
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES), OR_SEED=str(SEED),
               OMP_NUM_THREADS="1")
    flow_make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
                 f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={work}"]

    # config.mk must repair the views timed here
    for corner in REPAIRED:
        printed = run(flow_make + [f"print-{corner.upper()}_LIB_FILES"],
                      folder / f"{corner}_libs.log", env, folder)
        if str(libs[corner]) not in printed.split():
            raise FlowError(f"config.mk repairs {corner} with another view than {VIEWS[corner]}")

    # the flow
    started = time.monotonic()
    run(flow_make + ["finish"], folder / "flow.log", env, folder)
    minutes = (time.monotonic() - started) / 60
    results = work / "results/sky130hd/pll_ctrl/base"
    reports = work / "reports/sky130hd/pll_ctrl/base"
    final = results / "6_final.odb"
    spef = results / "6_final.spef"
    netlist = results / "6_final.v"
    route_drc = reports / "5_route_drc.rpt"
    for path in (final, spef, netlist, route_drc, reports / "6_finish.rpt"):  # the last report marks a finished flow
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")

    # routing and size
    env_check = dict(env, FLOW_ODB=str(final), FLOW_DRC=str(folder / "final_drc.rpt"))
    layout_log = run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "layout.tcl")],
                     folder / "layout.log", env_check, folder)
    # the router's own last count and the recheck on the final layout
    routed = drc_count(route_drc.read_text())
    rechecked = drc_count((folder / "final_drc.rpt").read_text())
    antennas = antenna_count(layout_log)
    violations = routed + rechecked + antennas
    area = number(r"^die area (\S+)$", layout_log, "die area")
    cells = number(r"^cells (\d+)$", layout_log, "cell count")

    # slack, one view a session
    slack = {}
    skew = {}
    logs = {}
    gates = {}
    for corner, view in VIEWS.items():
        env_view = dict(env, FLOW_ODB=str(final), FLOW_SPEF=str(spef),
                        FLOW_SDC=str(design / "pll_ctrl.sdc"), FLOW_LIB=str(libs[corner]))
        log = run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "timing.tcl")],
                  folder / f"timing_{view}.log", env_view, folder)
        slack[corner] = worst_slacks(log, view)
        skew[corner] = gray_skew(log, bits, view)
        gates[corner] = gate_checks(log, view)
        logs[corner] = log
    if len({count for count, _, _ in gates.values()}) != 1:
        raise FlowError("the views count different numbers of clock gates")

    # power over the locked stretch of the routed netlist's own simulation
    try:
        power = ctrl_power.locked_power(PLANT_PARAMS, folder / "routed_power", POWER_VIEW,
                                        netlist=netlist, spef=spef)
    except (ctrl_power.PowerError, relock.RelockError, ValueError) as error:
        raise FlowError(f"routed power: {error}") from None

    # the flow's own final report lists no clock periods
    fb_mhz = clock_mhz(logs["slow"], "fb")

    print(f"# flow took {minutes:.1f} minutes on {CORES} cores, seed {SEED}", file=sys.stderr)
    print(f"# violations: {routed} from the router's last pass, {rechecked} in the final recheck, "
          f"{antennas} antenna nets")
    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slack.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    for corner, (count, setup, hold) in gates.items():
        print(f"# {count} clock gates at {VIEWS[corner]}: enable setup {setup:.4f} ns, hold {hold:.4f} ns")
    for corner, value in skew.items():
        print(f"gray_skew_{corner}_ns = {value:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"cell_count = {cells:.0f}")
    print(f"fb_clock_mhz = {fb_mhz:.3f}")
    print(f"# routed controller at {POWER_VIEW} with its extracted parasitics, over "
          f"{power['stretch']['periods']} locked reference periods of its own gate-level simulation")
    print(f"routed_power_mw = {power['total_mw']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
