#!/usr/bin/env python3
"""Detector sizing: reset chain length and the output pair's matching gate, swept in ngspice."""

import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "dev" / "pfd" / "sizing"

CORNERS = [("tt", 27, 1.80), ("ss", 125, 1.71), ("ff", -40, 1.89)]
# crossings of the ranges, for the output pair only
CROSSINGS = [("ss", -40, 1.71), ("ff", 125, 1.71)]
CHAINS = [0, 2, 4, 6]
# always-on gate and keeper widths of the output pair
PAIRS = [(0.84, 0.42), (1.26, 0.42), (1.47, 0.42), (1.26, 0.84), (1.47, 0.84), (1.68, 0.84)]

# least reset pulse at ss: pump switching time plus 150 ps, with a quarter in hand
PULSE_MIN = 300e-12 * 1.25
PULSE_MAX = 700e-12


def trial_cells():
    text = []
    for stages in CHAINS:
        nodes = ["both"] + [f"d{i}" for i in range(1, stages + 1)]
        chain = [f"xc{i} {nodes[i - 1]} {nodes[i]} vdd vss pfd_inv wn=0.42 wp=0.84"
                 for i in range(1, stages + 1)]
        text += [f".subckt trial_chain{stages} vdd vss en ref fb up upb dn dnb wt=0.84 wk=0.42",
                 "xfu ref rst rstb qu vdd vss pfd_flop",
                 "xfd fb rst rstb qd vdd vss pfd_flop",
                 "xr0 qu qd both vdd vss pfd_nand2 wn=0.84 wp=0.84",
                 *chain,
                 f"xr5 {nodes[-1]} en rst vdd vss pfd_nand2 wn=0.84 wp=0.84",
                 "xr6 rst rstb vdd vss pfd_inv wn=0.84 wp=1.68",
                 "xou qu up upb vdd vss trial_drive wt={wt} wk={wk}",
                 "xod qd dn dnb vdd vss trial_drive wt={wt} wk={wk}",
                 "Cw_qu qu vss 2f", "Cw_qd qd vss 2f", "Cw_both both vss 1f",
                 *[f"Cw_{node} {node} vss 0.5f" for node in nodes[1:]],
                 "Cw_rst rst vss 3f", "Cw_rstb rstb vss 3f",
                 ".ends"]
    text += [".subckt trial_drive q out outb vdd vss wt=0.84 wk=0.42",
             "xi0 q qi vdd vss pfd_inv wn=0.84 wp=1.68",
             "xt0 q qt vdd vss vdd vss pfd_tg wn={wt} wp={wt}",
             "xi1 qi out vdd vss pfd_inv wn=1.5 wp=3",
             "xi2 qt outb vdd vss pfd_inv wn=1.5 wp=3",
             "xk0 out outb vdd vss pfd_inv wn={wk} wp={wk}",
             "xk1 outb out vdd vss pfd_inv wn={wk} wp={wk}",
             "Cw_qi qi vss 0.5f", "Cw_qt qt vss 0.5f",
             "cout out vss 10f", "coutb outb vss 10f",
             ".ends"]
    return text


def deck(corner, temp, vdd, chains=True):
    lines = [f"pfd sizing {corner}", f".lib {gmid.kit_library()} {corner}", f".temp {temp}",
             f".include {ROOT / 'spice' / 'pfd.spice'}", *trial_cells(),
             f"vsupply vdd 0 {vdd}",
             f"vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)",
             f"vfb fbsrc 0 pulse(0 {vdd} 5n 100p 100p 0.9n 20n)"]
    trials = [(f"c{stages}", stages, 1.26, 0.42) for stages in CHAINS] if chains else []
    trials += [(f"g{index}", 2, gate, keeper) for index, (gate, keeper) in enumerate(PAIRS)]
    for tag, stages, gate, keeper in trials:
        lines += [f"rr{tag} refsrc ref{tag} 200", f"rf{tag} fbsrc fb{tag} 200",
                  f"x{tag} vdd 0 vdd ref{tag} fb{tag} up{tag} upb{tag} dn{tag} dnb{tag} "
                  f"trial_chain{stages} wt={gate} wk={keeper}"]
    lines += [".control", "set num_threads=1", "tran 2p 30n 0 10p", f"let vh = {vdd / 2}"]
    for tag, *_ in trials:
        for name, node, edge in (("uprise", "up", "rise"), ("upfall", "up", "fall"),
                                 ("ubfall", "upb", "fall"), ("ubrise", "upb", "rise")):
            lines += [f"meas tran {name}_{tag} when v({node}{tag})=$&vh {edge}=1 from=22n",
                      f"echo \"{name}_{tag} = $&{name}_{tag}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, temp, vdd, chains=True):
    RUN.mkdir(parents=True, exist_ok=True)
    path = RUN / f"sizing_{corner}_{temp}.sp"
    path.write_text(deck(corner, temp, vdd, chains))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=RUN,
                            env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"})
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or len(values) < 4 * ((len(CHAINS) if chains else 0) + len(PAIRS)):
        sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {key: float(value) for key, value in values.items()}


def main():
    results = {corner: run(corner, temp, vdd) for corner, temp, vdd in CORNERS}
    crossings = {f"{corner}_{temp}": run(corner, temp, vdd, chains=False) for corner, temp, vdd in CROSSINGS}

    def width(corner, tag):
        return results[corner][f"upfall_{tag}"] - results[corner][f"uprise_{tag}"]

    def skew(corner, tag):
        values = results[corner]
        return max(abs(values[f"ubfall_{tag}"] - values[f"uprise_{tag}"]),
                   abs(values[f"ubrise_{tag}"] - values[f"upfall_{tag}"]))

    print("reset pulse at zero offset (ps)")
    for stages in CHAINS:
        print(f"  {stages} inverters: " + ", ".join(
            f"{corner} {width(corner, f'c{stages}') * 1e12:.0f}" for corner in results))
    fits = [s for s in CHAINS if width("ss", f"c{s}") >= PULSE_MIN and 0 < width("ff", f"c{s}") <= PULSE_MAX]
    print(f"  chosen: {fits[0] if fits else 'none'} inverters")

    print("output pair skew at mid-supply (ps)")
    results.update(crossings)
    worst = []
    for index, (gate, keeper) in enumerate(PAIRS):
        skews = {corner: skew(corner, f"g{index}") for corner in results}
        worst.append(max(skews.values()))
        print(f"  gate w {gate}, keeper w {keeper}: " + ", ".join(
            f"{corner} {value * 1e12:.1f}" for corner, value in skews.items()))
    best = min(range(len(PAIRS)), key=lambda i: worst[i])
    print(f"  chosen: gate w {PAIRS[best][0]}, keeper w {PAIRS[best][1]} (worst {worst[best] * 1e12:.1f} ps)")

if __name__ == "__main__":
    main()
