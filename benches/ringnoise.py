#!/usr/bin/env python3
"""Ring phase-noise parameters from charge kicks and from .noise at the cycle's bias points."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from armoredring import isf, spicedata  # noqa: E402
from armoredring import measure as waves  # noqa: E402
from benches import ring as ring_bench  # noqa: E402

# kick train
STEPS_PER_CYCLE = 100
KICKS = 32
CHECKS = 8
LINEAR_KICKS = 12
SPACING = 4
SETTLE = 2.0
CHARGE = 2e-15
PULSE = 0.01
EDGE = 0.0025
LINEARITY_MAX = 0.1

# The converter's tail lines settle with a time constant of about 5 ns once the ring
# swings (ring bench), so the kicks start later and the probe runs read the period as
# the ring bench reads a supply run.
WARMUP = 25e-9
WARMUP_CYCLES = 12
PROBE_STEP = 10e-12
PROBE_SETTLED = ring_bench.SETTLE_TAUS[ring_bench.FINE] * ring_bench.TAIL_TAU
PROBE_STOP = PROBE_SETTLED + ring_bench.WINDOW_TAUS[ring_bench.FINE] * ring_bench.TAIL_TAU

# bias points and .noise sweep
BIAS_POINTS = 16
SWEEP = (1e4, 1e8, 10)
FIT_BAND = (1e5, 1e7)
FIT_RESIDUAL_MAX = 0.5

# Nudges of the tail bias, each a short transient. Small currents into vtm and vtx give
# the ring's frequency gain on each line, which carries the converter's and the bias's
# noise, because that noise moves every tail at once. They also check Gamma and the held
# stage against the simulated frequency steps.
TUNE_CURRENT = 1e-6
NUDGE_AGREEMENT = (0.5, 2.0)

NODES = 6
BUDGET_HZ = 1e9
OFFSETS = (1e5, 1e6)

SHARED_NETS = ("vdd", "vss", "vtm", "vtx", "b0", "b1", "b2", "b3", "op", "on")
SCHEMATIC = ROOT / "spice" / "ring.spice"


class BenchError(RuntimeError):
    pass


# netlist reading

def subcircuits(text):
    """{name: (ports, body lines)} with continuation lines joined, all in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            found[current] = ([t for t in tokens[2:] if "=" not in t and not t.endswith(":")], [])
        elif tokens[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(tokens)
    return found


def _driving(cells, where):
    if "ring" not in cells:
        raise BenchError(f"{where}: no ring subcircuit")
    ring_ports, body = cells["ring"]
    for tokens in body:
        if not tokens[0].startswith("x"):
            continue
        nets = [t for t in tokens[1:] if "=" not in t]
        name, nets = nets[-1], nets[:-1]
        if name not in cells:
            continue
        ports = cells[name][0]
        if len(ports) != len(nets):
            raise BenchError(f"{tokens[0]} in ring has {len(nets)} nets for {len(ports)} ports of {name}")
        wiring = dict(zip(ports, nets))
        if wiring.get("op") == "op" and wiring.get("on") == "on":
            inside = [port for port, net in wiring.items() if net not in ring_ports]
            if not inside:
                raise BenchError(f"{tokens[0]} in ring has no input from inside the ring")
            return name, ports, wiring
    return None


def driving_stage(netlist, schematic=SCHEMATIC):
    """The ring stage that drives op and on: (subcircuit, ports, {port: ring net}, stage file).

    An extracted ring is flat, so its stage comes from the ring's schematic. The stage's
    device noise at held bias points does not depend on the wiring's capacitance, so that
    is what the held-stage runs need. stage file is None when the netlist has the stage.
    """
    found = _driving(subcircuits(Path(netlist).read_text()), netlist)
    if found is not None:
        return (*found, None)
    found = _driving(subcircuits(Path(schematic).read_text()), schematic)
    if found is None:
        raise BenchError(f"{netlist} and {schematic}: no instance in ring drives op and on from ports of those names")
    return (*found, Path(schematic))


def stage_cells(schematic):
    """Every subcircuit of the ring's schematic but the ring itself, as deck lines."""
    lines = []
    for name, (ports, body) in subcircuits(Path(schematic).read_text()).items():
        if name == "ring":
            continue
        lines += [f".subckt {name} {' '.join(ports)}", *(" ".join(tokens) for tokens in body), ".ends"]
    return lines


# decks

def bias(header, netlist, vdd, band, vctrl):
    """Supplies, bank code, bias and converter, as the ring bench has them."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        f"Vctrl vctrl 0 {vctrl}",
    ]
    lines += [f"Vb{k} b{k} 0 {vdd * ((band >> k) & 1):.6g}" for k in range(4)]
    lines += [
        f"Ven en 0 {vdd}",
        "Xbias vdd 0 en 0 0 ibias_v2i ibias_buf iref vref bias",
        "Xv2i vdd 0 vctrl ibias_v2i vtm vtx v2i",

        # the pump's iref diode and the filter on vref
        "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "Cvref vref 0 2p",
    ]
    return lines


def oscillator(header, netlist, vdd, band, vctrl, start=True):
    lines = bias(header, netlist, vdd, band, vctrl) + [
        "Xring vdd 0 vtm vtx b0 b1 b2 b3 op on ring",
        "Xbuf vdd 0 op on ibias_buf clk outbuf",
        "Cclk clk 0 50f",
    ]
    if start:
        lines += [f"Ikick_op 0 op {ring_bench.KICK}", f"Ikick_on on 0 {ring_bench.KICK}", ".options method=trap"]
    return lines


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {path.name}, see {log}")
    return text


NUDGES = {"probe": {}, "main": {"Itm": TUNE_CURRENT}, "cross": {"Itx": TUNE_CURRENT}}


def probe_runs(header, netlist, folder, vdd, band, vctrl):
    """Period and mean tail-bias voltages, free-running and under each nudge."""
    lines = ["ring noise, period probe"] + oscillator(header, netlist, vdd, band, vctrl) + [
        "Itm 0 vtm dc 0", "Itx 0 vtx dc 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, currents in NUDGES.items():
        lines += [f"alter {source} dc={currents.get(source, 0):.4e}" for source in ("Itm", "Itx")]
        lines += [f"tran {PROBE_STEP:.4e} {PROBE_STOP:.4e} 0 {PROBE_STEP:.4e}",
                  "let diff = v(op) - v(on)",
                  f"wrdata {folder}/{name}.txt diff v(vtm) v(vtx)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, "probe")

    found = {}
    for name in NUDGES:
        data = spicedata.read_wrdata(folder / f"{name}.txt", ["diff", "v(vtm)", "v(vtx)"], single_scale=True)
        rising = waves.crossings(data["time"], data["diff"], 0.0, "rising")
        try:
            reading = waves.settled_frequency(rising, PROBE_SETTLED, PROBE_STOP, ring_bench.TAIL_TAU,
                                              ring_bench.FINE)
        except waves.MeasureError as error:
            raise BenchError(f"{name} run: {error}") from None
        rising = rising[rising >= PROBE_SETTLED]
        whole = (data["time"] >= rising[0]) & (data["time"] <= rising[-1])
        span = rising[-1] - rising[0]
        means = [np.trapezoid(data[v][whole], data["time"][whole]) / span for v in ("v(vtm)", "v(vtx)")]
        found[name] = (1 / reading.value, *means)
    return found


def kick_plan(period):
    """Centre times of the kicks on op, then of the symmetry kicks on on."""
    start = max(WARMUP, WARMUP_CYCLES * period)
    count = KICKS + CHECKS

    # golden-ratio phase steps, so that any leading part of the train covers the cycle
    step = (math.sqrt(5) - 1) / 2
    phase = np.mod(np.arange(count) * step, 1.0)
    centres = start + (np.arange(count) * SPACING + phase) * period
    stop = centres[-1] + (SPACING + 1) * period
    return centres[:KICKS], centres[KICKS:], stop


def pwl(centres, period):
    rise, flat = EDGE * period, PULSE * period
    points = ["0 0"]
    for centre in centres:
        t0 = centre - rise - flat / 2
        points += [f"{t0:.6e} 0", f"{t0 + rise:.6e} 1", f"{t0 + rise + flat:.6e} 1", f"{t0 + 2 * rise + flat:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_runs(header, netlist, folder, vdd, band, vctrl, period, inputs):
    """Unkicked, kicked and double-kicked transients of one deck, sharing their breakpoints."""
    on_op, on_on, stop = kick_plan(period)
    peak = CHARGE / ((PULSE + EDGE) * period)
    step = period / STEPS_PER_CYCLE
    linear_stop = on_op[LINEAR_KICKS] + (SPACING + 1) * period
    probes = " ".join(f"v(xring.{net})" for net in inputs)
    lines = ["ring noise, charge kicks"] + oscillator(header, netlist, vdd, band, vctrl) + [
        f"Vkp kp 0 {pwl(on_op, period)}",
        f"Vkn kn 0 {pwl(on_on, period)}",
        "Gkp 0 op kp 0 0",
        "Gkn 0 on kn 0 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    ]
    for name, scale, end, vectors in (("unkicked", 0, stop, f"diff v(op) v(on) {probes}"),
                                      ("kicked", 1, stop, "diff v(op) v(on)"),
                                      ("double", 2, linear_stop, "diff v(op) v(on)")):
        lines += [
            f"alter @gkp[gain]={scale * peak:.6e}",
            f"alter @gkn[gain]={scale * peak:.6e}",
            f"tran {step:.4e} {end:.4e} 0 {step:.4e}",
            "let diff = v(op) - v(on)",
            f"wrdata {folder}/{name}.txt {vectors}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, "kicks")

    names = ["diff", "v(op)", "v(on)"]
    traces = {"unkicked": spicedata.read_wrdata(folder / "unkicked.txt", names + [f"v(xring.{n})" for n in inputs],
                                                single_scale=True)}
    for name in ("kicked", "double"):
        traces[name] = spicedata.read_wrdata(folder / f"{name}.txt", names, single_scale=True)
    return traces, on_op, on_on, CHARGE


def edges(trace):
    rising = waves.crossings(trace["time"], trace["diff"], 0.0, "rising")
    falling = waves.crossings(trace["time"], trace["diff"], 0.0, "falling")
    return rising, np.sort(np.concatenate((rising, falling)))


def node_capacitance(reference, kicked, kicks, times, delays, period, charge):
    """Charge over the step of v(op) across each kick, against the unkicked run moved by the phase already gained."""
    half = (EDGE + PULSE / 2) * period
    steps = []
    for kick in kicks:
        before = delays[times < kick - half]
        lag = before[-1] if before.size else 0.0
        around = np.array([kick - half, kick + half])
        moved = np.interp(around + lag, kicked["time"], kicked["v(op)"])
        still = np.interp(around, reference["time"], reference["v(op)"])
        steps.append((moved[1] - still[1]) - (moved[0] - still[0]))
    steps = np.array(steps)
    if np.any(steps <= 0):
        raise BenchError("a kick into op did not raise v(op); the kick's sign or size is wrong")
    return float(np.median(charge / steps))


def sensitivity(traces, on_op, on_on, charge, period):
    reference, kicked, double = traces["unkicked"], traces["kicked"], traces["double"]
    rising, both = edges(reference)

    # ngspice's last steps before the stop time are coarse, so the last period of a run is left out
    times, delays = isf.edge_delays(both[both <= kicked["time"][-1] - period], edges(kicked)[1], period)

    kicks = np.concatenate((on_op, on_on))
    shifts, spread = isf.kick_shifts(times, delays, kicks, SETTLE * period, 0.25 * period)
    phases = isf.kick_phases(rising, kicks)

    settled = reference["time"] >= on_op[0] - SPACING * period
    swing = np.ptp(reference["v(op)"][settled])
    capacitance = node_capacitance(reference, kicked, on_op, times, delays, period, charge)
    qmax = capacitance * swing
    gamma = isf.isf_from_shifts(shifts, period, charge, qmax)
    gamma_op, gamma_on = gamma[:KICKS], gamma[KICKS:]
    rms, dc = isf.isf_stats(phases[:KICKS], gamma_op)

    # second kick size on the leading kicks
    times2, delays2 = isf.edge_delays(both[both <= double["time"][-1] - period], edges(double)[1], period)
    shifts2, _ = isf.kick_shifts(times2, delays2, on_op[:LINEAR_KICKS + 1], SETTLE * period, 0.25 * period)
    gamma2 = isf.isf_from_shifts(shifts2[:LINEAR_KICKS], period, 2 * charge, qmax)
    linearity = np.abs(gamma2 - gamma_op[:LINEAR_KICKS]).max() / np.abs(gamma_op).max()
    if linearity > LINEARITY_MAX:
        raise BenchError(f"Gamma moves by {linearity:.3f} of its peak when the kick doubles; kicks are not small")

    # on against op half a cycle later
    mirrored = isf.periodic_interp(phases[:KICKS], gamma_op, phases[KICKS:] + 0.5)
    symmetry = math.sqrt(np.mean((gamma_on - mirrored) ** 2)) / rms

    return {
        "phases": phases[:KICKS], "gamma": gamma_op, "isf_rms": rms, "isf_dc": dc, "qmax_c": qmax,
        "capacitance_f": capacitance, "swing_v": swing,
        "linearity": linearity, "symmetry": symmetry, "settle_s": spread, "rising": rising,
    }


# device noise

def read_raw(path):
    """{name: array} from an ngspice binary raw file of real vectors."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names, reading = [], False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    if "complex" in fields.get("flags", ""):
        raise BenchError(f"{path}: complex data, expected real")
    count, points = int(fields["no. variables"]), int(fields["no. points"])
    if len(names) != count:
        raise BenchError(f"{path}: {len(names)} names for {count} variables")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise BenchError(f"{path}: {values.size} values, expected {count * points}")
    table = values.reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def bias_points(reference, rising, inputs, period):
    """Voltages of op, on and the stage inputs at evenly spread phases of one late cycle."""
    start = rising[-3]
    at = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    nets = {"op": "v(op)", "on": "v(on)"} | {net: f"v(xring.{net})" for net in inputs}
    return {net: np.interp(at, reference["time"], reference[vector]) for net, vector in nets.items()}


def noise_runs(header, netlist, folder, vdd, vctrl, band, stage, points):
    name, ports, wiring, schematic = stage
    held = {}
    connections = []
    for port in ports:
        net = wiring[port]
        if port in ("op", "on"):
            connections.append(f"s{port}")
        elif net == "vss":
            connections.append("0")
        elif net in SHARED_NETS:
            connections.append(net)
        else:
            connections.append(f"h_{net}")
            held[net] = f"Vh_{net}"
    lines = ["ring noise, one stage held at the cycle's bias points"] + bias(header, netlist, vdd, band, vctrl) + [
        *(stage_cells(schematic) if schematic else []),
        "Itm 0 vtm dc 0", "Itx 0 vtx dc 0",
        f"Xstage {' '.join(connections)} {name}",
        f"Vop hop 0 {points['op'][0]:.6f}",
        f"Von hon 0 {points['on'][0]:.6f}",
        "Vsop sop hop 0",
        "Vson son hon 0",
    ]
    first = next(iter(held))
    for net, source in held.items():
        ac = " ac 1" if net == first else ""
        lines.append(f"{source} h_{net} 0 dc {points[net][0]:.6f}{ac}")

    # Short-circuit currents of the held outputs, 1 V per A and noiseless. i(Vsop) is the
    # current that the stage pushes into op, the same sense as a kick.
    lines += ["Hop iop 0 Vsop 1", "Hon ion 0 Vson 1", "Hsum isum iop Vson 1",
              ".options sparse", ".control", "set num_threads=1", "set sqrnoise"]
    start, stop, per_decade = SWEEP
    for index in range(BIAS_POINTS):
        lines += [f"alter Vop dc={points['op'][index]:.6f}", f"alter Von dc={points['on'][index]:.6f}"]
        lines += [f"alter {source} dc={points[net][index]:.6f}" for net, source in held.items()]
        for nudge, currents in NUDGES.items():
            lines += [f"alter {source} dc={currents.get(source, 0):.4e}" for source in ("Itm", "Itx")]
            lines += ["op", "let held_op = i(Vsop)", "let held_on = i(Vson)",
                      f"echo held {index} {nudge} $&held_op $&held_on >> {folder}/held.txt", "destroy all"]
        lines += [f"alter {source} dc=0" for source in ("Itm", "Itx")]
        for output in ("iop", "ion", "isum"):
            lines += [f"noise v({output}) Vh_{first} dec {per_decade} {start:.3e} {stop:.3e} 1",
                      "setplot previous", f"write {folder}/noise_{index:02d}_{output}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    # ngspice's notes on stderr can land inside a line of the log, so the currents go to a file
    (folder / "held.txt").unlink(missing_ok=True)
    run("\n".join(lines) + "\n", folder, "noise")
    held = {nudge: np.full((BIAS_POINTS, 2), np.nan) for nudge in NUDGES}
    for line in (folder / "held.txt").read_text().splitlines():
        match = re.fullmatch(r"held (\d+) (\w+) (\S+) (\S+)\s*", line)
        if not match or match[2] not in held or int(match[1]) >= BIAS_POINTS:
            raise BenchError(f"held.txt: unexpected line {line!r}")
        held[match[2]][int(match[1])] = float(match[3]), float(match[4])
    if not all(np.all(np.isfinite(currents)) for currents in held.values()):
        raise BenchError("held.txt lacks a held-output current at some bias point")
    return {nudge: held[nudge] - held["probe"] for nudge in NUDGES if nudge != "probe"}


def line_noise_runs(header, netlist, folder, vdd, vctrl, band):
    """.noise of the tail-bias lines with the whole oscillator at its operating point."""
    lines = ["ring noise, tail-bias lines"] + oscillator(header, netlist, vdd, band, vctrl, start=False) + [
        "Vac ac_in 0 dc 0 ac 1", "Rac ac_in 0 1k",
        "Eline_a line_a 0 vtm 0 1", "Eline_sum line_sum line_a vtx 0 1",
        ".options sparse", ".control", "set num_threads=1", "set sqrnoise"]
    start, stop, per_decade = SWEEP
    for name, output in (("main", "v(vtm)"), ("cross", "v(vtx)"), ("sum", "v(line_sum)")):
        lines += [f"noise {output} Vac dec {per_decade} {start:.3e} {stop:.3e} 1",
                  "setplot previous", f"write {folder}/lines_{name}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, "lines")

    arrays, names, frequency = {}, None, None
    for name in ("main", "cross", "sum"):
        vectors = read_raw(folder / f"lines_{name}.raw")
        found = isf.leaf_generators(vectors)
        if not np.allclose(sum(found.values()), vectors["onoise_spectrum"], rtol=1e-3, atol=0):
            raise BenchError(f"lines_{name}.raw: generators do not add up to the total")
        if names is None:
            everything, frequency = sorted(found), vectors["frequency"]
            names = [n for n in everything if shared(n)]
        elif sorted(found) != everything:
            raise BenchError(f"lines_{name}.raw lists other generators")
        arrays[name] = np.array([found[n] for n in names])
    return frequency, names, arrays


def shared(name):
    """A generator outside the ring and the buffer, which moves every stage's tails at once."""
    return not any(f".{cell}." in name for cell in ("xring", "xbuf", "xstage"))


def device_noise(folder, gamma_at):
    """Gamma-weighted numerator of the held stage's own generators, and the cycle mean of the noise at op."""
    arrays, names, frequency = {}, None, None
    for output in ("iop", "ion", "isum"):
        stack = []
        for index in range(BIAS_POINTS):
            vectors = read_raw(folder / f"noise_{index:02d}_{output}.raw")
            found = isf.leaf_generators(vectors)
            if names is None:
                names, frequency = sorted(found), vectors["frequency"]
            elif sorted(found) != names:
                raise BenchError(f"noise_{index:02d}_{output}.raw lists other generators")
            total = sum(found.values())
            if not np.allclose(total, vectors["onoise_spectrum"], rtol=1e-3, atol=0):
                raise BenchError(f"noise_{index:02d}_{output}.raw: generators do not add up to the total")
            stack.append(np.array([found[n] for n in names]))
        arrays[output] = np.stack(stack, axis=1)

    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    gamma_op, gamma_on = gamma_at(phases), gamma_at(phases + 0.5)
    flicker = np.array([n.endswith("1overf") for n in names])
    cycle_mean = arrays["iop"].sum(axis=0).mean(axis=0)

    # .noise gives each transfer's size alone, so a generator whose transfer changes sign
    # through the cycle would be misread at baseband. The tail bias does (it steers between
    # the pairs), so it goes through the bias lines instead; the stage's own 1/f sources
    # (tails, loads) keep their sign.
    own = [index for index, name in enumerate(names) if not shared(name)]
    each = [NODES // 2 * isf.numerator(*(arrays[o][index:index + 1] for o in ("iop", "ion", "isum")),
                                       gamma_op, gamma_on, flicker[index:index + 1])
            for index in own]
    return frequency, [names[index] for index in own], np.array(each), cycle_mean


def ranked(frequency, names, each, offset, count=5):
    column = int(np.argmin(np.abs(np.log(frequency / offset))))
    order = np.argsort(each[:, column])[::-1][:count]
    return [(each[i, column], names[i]) for i in order]


# the whole measurement

def nudge_checks(changes, gamma_at, qmax, probes):
    """Frequency step of each nudge as Gamma and the held stage predict it, over the simulated one."""
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    ratios = {}
    for nudge, change in changes.items():
        pushed = change[:, 0] * gamma_at(phases) + change[:, 1] * gamma_at(phases + 0.5)

        # all three stages see the same tail change
        predicted = NODES // 2 * pushed.mean() / (2 * math.pi * qmax)
        simulated = 1 / probes[nudge][0] - 1 / probes["probe"][0]
        ratios[nudge] = predicted / simulated if simulated else math.inf
    for nudge, ratio in ratios.items():
        if not NUDGE_AGREEMENT[0] <= ratio <= NUDGE_AGREEMENT[1]:
            raise BenchError(f"Gamma and the held stage predict {ratio:.2f} times the frequency step "
                             f"that the transient gives for the {nudge} nudge")
    return ratios


def measure_noise(header, netlist, folder, vdd, band, vctrl):
    """The ring_noise figures and a dict of checks for the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clock = time.monotonic()
    stage = driving_stage(netlist)
    inputs = [net for net in stage[2].values() if net not in SHARED_NETS]

    # charge kicks
    probes = probe_runs(header, netlist, folder, vdd, band, vctrl)
    period = probes["probe"][0]
    traces, on_op, on_on, charge = kick_runs(header, netlist, folder, vdd, band, vctrl, period, inputs)
    kicked = sensitivity(traces, on_op, on_on, charge, period)
    kick_seconds = time.monotonic() - clock
    f0 = waves.frequency(kicked["rising"][kicked["rising"] >= on_op[0]])
    qmax, rms, dc = kicked["qmax_c"], kicked["isf_rms"], kicked["isf_dc"]

    def gamma_at(phase):
        return isf.periodic_interp(kicked["phases"], kicked["gamma"], phase)

    # own-stage noise at the bias points
    points = bias_points(traces["unkicked"], kicked["rising"], inputs, period)
    changes = noise_runs(header, netlist, folder, vdd, vctrl, band, stage, points)
    ratios = nudge_checks(changes, gamma_at, qmax, probes)
    frequency, names, held, cycle_mean = device_noise(folder, gamma_at)

    # shared noise through the tail-bias lines
    base = probes["probe"]
    steps = [1 / probes[name][0] - 1 / base[0] for name in ("main", "cross")]
    moves = [[probes[name][1] - base[1], probes[name][2] - base[2]] for name in ("main", "cross")]
    gain_main, gain_cross = isf.tuning_gains(steps, moves)
    line_frequency, line_names, lines = line_noise_runs(header, netlist, folder, vdd, vctrl, band)
    if not np.allclose(line_frequency, frequency):
        raise BenchError("the two .noise sweeps differ")
    through_lines = np.array([isf.fm_numerator(lines["main"][i:i + 1], lines["cross"][i:i + 1],
                                               lines["sum"][i:i + 1], gain_main, gain_cross, qmax)
                              for i in range(len(line_names))])

    # weighted sum, white plus 1/f
    each = np.concatenate((held, through_lines))
    labels = names + [f"{n} (tail bias)" for n in line_names]
    total = each.sum(axis=0)
    white, flicker, residual = isf.fit_white_flicker(frequency, total, *FIT_BAND)
    if residual > FIT_RESIDUAL_MAX:
        raise BenchError(f"white plus 1/f misses the weighted noise by {residual:.2f} of itself between "
                         f"{FIT_BAND[0]:g} and {FIT_BAND[1]:g} Hz")
    node_white, node_flicker, _ = isf.fit_white_flicker(frequency, cycle_mean, *FIT_BAND)

    # Fold the weighted sum into one node's density, so that Hajimiri's relation with
    # six equal nodes gives it back. isf_dc of a differential node is close to zero,
    # which makes flicker_a2 large; only their product is used.
    if abs(dc) < 1e-6 * rms:
        raise BenchError(f"isf_dc {dc:.3g} is too close to zero to carry the flicker term")
    result = {
        "f0_hz": float(f0),
        "band": int(band),
        "vctrl_v": float(vctrl),
        "qmax_c": float(qmax),
        "isf_rms": float(rms),
        "isf_dc": float(dc),
        "nodes": float(NODES),
        "white_a2_hz": float(white / (NODES * rms ** 2)),
        "flicker_a2": float(flicker / (NODES * dc ** 2)),
    }
    checks = {
        "node_capacitance_f": kicked["capacitance_f"],
        "swing_v": kicked["swing_v"],
        "kick_charge_c": charge,
        "linearity": kicked["linearity"],
        "symmetry": kicked["symmetry"],
        "settle_ps": kicked["settle_s"] * 1e12,
        "held_over_main": ratios["main"],
        "held_over_cross": ratios["cross"],
        "gain_main_hz_per_v": gain_main,
        "gain_cross_hz_per_v": gain_cross,
        "fit_residual": residual,
        "node_white_a2_hz": node_white,
        "node_flicker_a2": node_flicker,
    }
    for offset in OFFSETS:
        column = int(np.argmin(np.abs(np.log(frequency / offset))))
        tag = offset_tag(offset)
        checks[f"tail_bias_share_{tag}"] = through_lines[:, column].sum() / total[column]
        checks[f"pn_{tag}_direct_dbc"] = 10 * math.log10(
            total[column] / (2 * qmax ** 2 * (2 * math.pi * frequency[column]) ** 2))
        checks[f"ranking_{tag}"] = ranked(frequency, labels, each, offset)
    checks["kick_seconds"] = kick_seconds
    checks["total_seconds"] = time.monotonic() - clock
    return result, checks


def offset_tag(offset):
    return f"{offset / 1e3:.0f}khz" if offset < 1e6 else f"{offset / 1e6:.0f}mhz"


def measure(header, netlist, folder, vdd, band, vctrl):
    """ring_noise entry of the parameter file for the oscillator at band and vctrl."""
    return measure_noise(header, netlist, folder, vdd, band, vctrl)[0]


def estimate(result, offset):
    """Phase noise at offset, dBc/Hz, at the measured f0 and scaled to 1 GHz."""
    keys = ("qmax_c", "isf_rms", "isf_dc", "nodes", "white_a2_hz", "flicker_a2")
    here = float(isf.phase_noise_dbc(offset, *(result[k] for k in keys)))
    return here, here + 20 * math.log10(BUDGET_HZ / result["f0_hz"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"ring noise bench: {missing} is not set", file=sys.stderr)
        return 2
    try:
        band = int(argv[0]) if argv else 2
        vctrl = float(argv[1]) if len(argv) > 1 else 0.93
    except ValueError:
        print(f"ring noise bench: expected a band and a control voltage, got {argv}", file=sys.stderr)
        return 2

    try:
        result, checks = measure_noise(header, netlist, folder, vdd, band, vctrl)
        estimates = {offset: estimate(result, offset) for offset in OFFSETS}
    except (BenchError, isf.IsfError, waves.MeasureError, spicedata.SpiceDataError, OSError, ValueError,
            KeyError) as error:
        print(f"ring noise bench: {error}", file=sys.stderr)
        return 1

    for offset in OFFSETS:
        for value, name in checks[f"ranking_{offset_tag(offset)}"]:
            print(f"# at {offset:.0e} Hz: {name} {value:.3e} A^2/Hz weighted")
    print("# phase noise is an estimate from kicked transients and .noise at the cycle's bias points")
    figures = dict(result)
    figures.update({k: v for k, v in checks.items() if not k.startswith("ranking")})
    for offset, (here, scaled) in estimates.items():
        figures[f"pn_{offset_tag(offset)}_dbc"] = here
        figures[f"pn_{offset_tag(offset)}_1ghz_dbc"] = scaled
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"ring noise bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
