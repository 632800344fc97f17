#!/usr/bin/env python3
"""Aggressor bench: open-loop ring and buffer at 1 GHz beside ten switching pad drivers, on transistors."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from armoredring import jitter, model, spicedata  # noqa: E402
from benches import blocks, ring, ripple  # noqa: E402

sys.path.insert(0, str(ROOT / "sizing"))
from gmid import kit_path  # noqa: E402

# Each aggressor steps up by 4, the ratio that the kit's own sizes offer from inv_1 to
# inv_16, its largest inverter. 2 pF is some 140 times inv_16's input, so the last stage
# is slow whatever the taper before it, and a finer taper would add only delay.
TAPER = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_16")
AGGRESSORS = 10
PIN_HENRY = 1e-9
PIN_LOAD = 2e-12

# One package pin each for vdd and vss, shared by the IP and the aggressors. Between the
# on-chip rails sit the IP's own decoupling cell, its devices and its wires. The substrate
# carries nothing: every body is tied to the on-chip vss, so the ground bounce reaches the
# bodies directly, and no substrate resistance or coupling from the pads is modelled.
PACKAGE_HENRY = 1e-9
PACKAGE_OHM = 0.1

# The aggressors run 41 cycles to the ring's 40, a beat of 25 MHz, and the window holds
# one whole beat. The beat lies far above the loop's 2 MHz bandwidth, so the locked loop
# passes this open-loop error on unchanged.
BEAT_HZ = ripple.TARGET_HZ / 40
AGGRESSOR_HZ = ripple.TARGET_HZ + BEAT_HZ
WINDOW = 1 / BEAT_HZ
FLOOR_WINDOW = 20e-9

# Each run starts from the ripple bench's initial guesses, with the buffer balanced and the
# ring's kick moved to its balanced level, and settles at the measuring step for 30 ns
# before its window. A restart from the node voltages of a coarse settling run, as the
# ripple bench does it, left this deck running 3 % fast, so it is not used here. The ring
# and clk are then within 0.05 % of their settled frequency. The window has 200 steps a
# cycle, enough for an error of a few picoseconds.
LEAD = 30e-9
MAX_STEP = 5e-12
RELTOL = 1e-4
TRACES = ("op", "on", "clk", "vdd", "vss")

# the IP's own decoupling, which spice/pll.spice also places
DECAP = ROOT / "spice" / "decap.spice"


class AggressorError(RuntimeError):
    pass


# decks

def cell_library():
    return Path(kit_path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"))


def on_chip(lines, vdd):
    """The ripple bench's deck with its ground moved on chip, behind the package.

    Every block, load and wire that the deck ties to node 0 goes to the on-chip vss,
    and every control level becomes a tie to the on-chip rail it stands for, so that the
    codes ride with the bounce as the controller's outputs would.
    """
    supply = f"Vdd vdd 0 {vdd:.6g}"
    if supply not in lines:
        raise AggressorError(f"the ripple deck has no line '{supply}'")
    moved = lines[:1]
    for line in lines[1:]:
        words = line.split()
        if line == supply:
            moved += [
                f"Vsupply supply 0 {vdd:.6g}",
                f"Rpackage_vdd supply vdd_package {PACKAGE_OHM:g}",
                f"Lpackage_vdd vdd_package vdd {PACKAGE_HENRY:g}",
                f"Lpackage_vss vss vss_package {PACKAGE_HENRY:g}",
                f"Rpackage_vss vss_package 0 {PACKAGE_OHM:g}",
            ]
        elif line.startswith(".") or "0" not in words:
            moved.append(line)
        elif words[0][0].upper() == "V" and len(words) == 4 and words[2] == "0":
            level = vdd if words[3] == "{vdd}" else float(words[3])
            if level not in (0.0, vdd):
                raise AggressorError(f"'{line}' is neither rail")
            moved.append(f"{words[0]} {words[1]} {'vdd' if level else 'vss'} 0")
        elif words[0][0].upper() in "XCR":
            moved.append(" ".join("vss" if word == "0" else word for word in words))
        else:
            raise AggressorError(f"no rule moves '{line}' on chip")
    return moved


def aggressor_lines(vdd, running):
    """Ten tapered inverters, each into its pad.

    All ten switch together from one source, the worst case for the bounce. The source
    is the blocks' clock source (60 ps edges through 200 ohm), referred to board ground.
    """
    period = 1 / AGGRESSOR_HZ
    edge = blocks.EDGE
    source = (f"pulse(0 {vdd:.6g} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})"
              if running else "0")
    lines = [f"Vaggressor aggressor 0 {source}"]
    for k in range(AGGRESSORS):
        nodes = [f"a{k}_{stage}" for stage in range(len(TAPER) + 1)]
        lines.append(f"Rdrive{k} aggressor {nodes[0]} {blocks.SOURCE_OHM:g}")
        for stage, cell in enumerate(TAPER):
            lines.append(f"Xa{k}_{stage} {nodes[stage]} vss vss vdd vdd {nodes[stage + 1]} {cell}")
        lines += [f"Lpad{k} {nodes[-1]} pad{k} {PIN_HENRY:g}", f"Cpad{k} pad{k} 0 {PIN_LOAD:g}"]
    return lines


def balanced_kick(lines, centre=None):
    """The ring's starting kick with op and on set level, at the kick's own level for n2.

    The buffer then starts balanced, so its coupling capacitor holds the charge that it
    holds while the ring runs. Each side of a symmetric pair carries half its tail current
    on average, so o3n's mean is its balanced level, and ga's is vm. Given a centre, the
    whole kick moves so that n2, op and on start there.
    """
    kicks = [k for k, line in enumerate(lines)
             if line.startswith(".ic ") and " v(op)=" in line and " v(on)=" in line]
    if len(kicks) != 1:
        raise AggressorError(f"the deck has {len(kicks)} lines that set both v(op) and v(on)")
    words = lines[kicks[0]].split()
    try:
        levels = dict(word.split("=", 1) for word in words[1:])
    except ValueError:
        raise AggressorError(f"'{lines[kicks[0]]}' is not a list of node levels") from None
    level = levels.get("v(xring.n2p)")
    if level is None or level != levels.get("v(xring.n2n)"):
        raise AggressorError(f"'{lines[kicks[0]]}' leaves no ring stage level")

    if centre is not None:
        shift = f"-({level.strip('{}')})+{centre:.6g}"
        levels = {node: f"{{{value.strip('{}')}{shift}}}" if node.startswith("v(xring.") else value
                  for node, value in levels.items()}
        level = f"{centre:.6g}"
        levels["v(xring.n2p)"] = levels["v(xring.n2n)"] = level
    levels["v(op)"] = levels["v(on)"] = level
    return [*lines[:kicks[0]], " ".join([".ic", *(f"{node}={value}" for node, value in levels.items())]),
            *lines[kicks[0] + 1:]]


def balanced_centre(corner, band, vctrl):
    """The ring outputs' level at the balanced operating point, which is their mean while it runs.

    The bank's MIMs then start at their running charge. From the ripple bench's fixed
    kick they started some 65 mV off at ff_n40C_1v89, and the switched-off bits, whose
    plates go to vss through 75 kOhm, took tens of nanoseconds to follow, so the ring's
    period crept by 0.2 ps over the floor's window.
    """
    # An operating point alone ignores .ic, so this deck holds vctrl with a source. With the
    # decoupling cell, a transient from the unkicked ring stopped at its first step.
    lines = [line for line in deck(corner, "aggressor bench balanced point", band, vctrl, False, None)
             if not line.startswith(".ic ")]
    lines.append(f"Vhold vctrl 0 {vctrl:.6g}")
    lines += analysis(f"reltol={RELTOL:g}", ["op", "let centre = v(op)", "let other = v(on)",
                                             'echo "centre = $&centre"', 'echo "other = $&other"'])
    path = corner.folder / "centre.sp"
    path.write_text("\n".join(lines) + "\n")
    try:
        text = spicedata.run_deck(path, corner.folder / "centre.log", corner.folder)
        values = spicedata.values_from_text(text, ["centre", "other"], str(path))
    except spicedata.SpiceDataError as error:
        raise AggressorError(str(error)) from None
    if not abs(values["centre"] - values["other"]) < 1e-3:
        raise AggressorError(f"the ring's balanced point is not level: op {values['centre']:.4f} V, "
                             f"on {values['other']:.4f} V")
    return values["centre"]


def deck(corner, title, band, vctrl, running, start, centre=None):
    lines = on_chip(ripple.deck(corner, title, band, vctrl, ripple.TIE_HZ, 0.0, start, whole_divider=True),
                    corner.vdd)
    # The ripple bench's kick leaves o3n at one end of its swing, so ga's coupling
    # capacitor would start some 0.4 V from its running charge. The self-bias takes tens
    # of nanoseconds to remove that, and clk's edges moved by some 50 ps over the floor's window.
    return [*balanced_kick(lines, centre), f".include {cell_library()}", f".include {DECAP}", "Xdecap vdd vss decap",
            *aggressor_lines(corner.vdd, running), *vctrl_hold(vctrl, corner.vdd),
            *blocks.clk_hold(corner.vdd, "vss")]


def vctrl_hold(vctrl, vdd):
    """vctrl held by a source for the first picosecond, so that it starts where the lock
    point put it even if the operating point falls back to a transient one, which drops
    the .ic (blocks.clk_hold)."""
    return [f"Vvctrl_source vctrl_source 0 {vctrl:.6g}",
            *blocks.held_at_start("vctrl_hold", "vctrl", "vctrl_source", 1, vdd)]


def analysis(options, commands):
    return [f".options method=trap {options}", ".control", "set num_threads=1", *commands,
            "quit", ".endc", ".end"]


def window_run(corner, name, band, vctrl, running, window, centre):
    stop = LEAD + window + ripple.TAIL
    lines = deck(corner, f"aggressor bench {name}", band, vctrl, running, None, centre)
    lines += analysis(f"reltol={RELTOL:g}", [
        f"tran {MAX_STEP:.4e} {stop:.4e} 0 {MAX_STEP:.4e}",
        f"wrdata {name}.txt {' '.join(f'v({node})' for node in TRACES)}"])
    ripple.run(corner, name, lines)
    columns = spicedata.read_wrdata(corner.folder / f"{name}.txt", [f"v({node})" for node in TRACES])
    return {"time": columns["time"], **{node: columns[f"v({node})"] for node in TRACES}}


# figures

def traces_figures(traces, start, window, f0_hz):
    """Edges, time interval error and rail bounce over [start, start + window].

    The ring's edges are its differential crossings. The clock's are its crossings of the
    middle of the on-chip rails, where the tile's own gates switch.
    """
    missing = [name for name in ("time", *TRACES) if name not in traces]
    if missing:
        raise AggressorError(f"traces lack {', '.join(missing)}")
    t = np.asarray(traces["time"], dtype=float)
    inside = (t >= start) & (t <= start + window)
    if not window > 0 or inside.sum() < 4:
        raise AggressorError(f"no samples in the window from {start:.4g} s for {window:.4g} s")
    middle = (np.asarray(traces["vdd"]) + np.asarray(traces["vss"])) / 2
    signals = {"ring": np.asarray(traces["op"]) - np.asarray(traces["on"]),
               "clk": np.asarray(traces["clk"]) - middle}

    out = {}
    for label, signal in signals.items():
        edges = jitter.edge_times(t, signal)
        edges = edges[(edges >= start) & (edges <= start + window)]
        if edges.size < 0.9 * window * f0_hz:
            raise AggressorError(f"{edges.size} {label} edges in {window * 1e9:.1f} ns")
        out[f"{label}_hz"] = jitter.edges_frequency(edges)
        out[f"{label}_tie_pp_s"] = jitter.tie_peak_to_peak(edges)
    for rail in ("vdd", "vss"):
        values = np.asarray(traces[rail], dtype=float)[inside]
        if not np.all(np.isfinite(values)):
            raise AggressorError(f"{rail} is not finite in the window")
        out[f"{rail}_pp_v"] = float(np.ptp(values))
    return out


def main():
    began = time.monotonic()
    try:
        corner = blocks.Corner(os.environ)
        cell_library()
        oscillator = blocks.Oscillator(corner)

        # One ngspice at a time, which is all this bench's share of the cores.
        ripple.WORKERS = 1
        band, vctrl, f_lock = corner.timed("lock point", ripple.lock_point, corner, oscillator)
        print(f"# band {band}, vctrl {vctrl:.5f} V for {f_lock / 1e6:.2f} MHz with the divider at "
              f"{corner.name}; aggressors at {AGGRESSOR_HZ / 1e6:.1f} MHz", flush=True)

        centre = corner.timed("balanced point", balanced_centre, corner, band, vctrl)
        print(f"# ring outputs start at {centre:.4f} V, their balanced level", flush=True)
        traces = corner.timed("floor", window_run, corner, "floor", band, vctrl, False, FLOOR_WINDOW, centre)
        stopped = traces_figures(traces, LEAD, FLOOR_WINDOW, ripple.TARGET_HZ)
        traces = corner.timed("aggressors", window_run, corner, "aggressors", band, vctrl, True, WINDOW, centre)
        running = traces_figures(traces, LEAD, WINDOW, ripple.TARGET_HZ)
    except (AggressorError, ripple.RippleError, blocks.BlocksError, ring.BenchError, jitter.JitterError,
            spicedata.SpiceDataError, model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"aggressor bench: {error}", file=sys.stderr)
        return 1

    beats = (AGGRESSOR_HZ - running["clk_hz"]) * WINDOW
    print(f"# clk at {running['clk_hz'] / 1e6:.2f} MHz with the aggressors running, {stopped['clk_hz'] / 1e6:.2f} MHz "
          f"with them stopped; {beats:.2f} beats in the {WINDOW * 1e9:.0f} ns window")
    print(f"# with the aggressors stopped: {stopped['clk_tie_pp_s'] * 1e15:.1f} fs peak to peak at clk, "
          f"{stopped['ring_tie_pp_s'] * 1e15:.1f} fs at the ring outputs, over {FLOOR_WINDOW * 1e9:.0f} ns")
    print(f"# with the aggressors running: {running['clk_tie_pp_s'] * 1e12:.2f} ps peak to peak at clk, "
          f"{running['ring_tie_pp_s'] * 1e12:.2f} ps at the ring outputs; bounce {running['vdd_pp_v'] * 1e3:.0f} mV "
          f"on vdd and {running['vss_pp_v'] * 1e3:.0f} mV on vss, peak to peak")
    for name, value in corner.seconds.items():
        print(f"# {name}: {value:.0f} s")
    # a floor near the figure would leave the figure not the aggressors' own
    if not stopped["clk_tie_pp_s"] < running["clk_tie_pp_s"] / 10:
        print(f"aggressor bench: the floor of {stopped['clk_tie_pp_s'] * 1e12:.3f} ps is not under a tenth "
              f"of {running['clk_tie_pp_s'] * 1e12:.3f} ps", file=sys.stderr)
        return 1

    figures = {
        "tie_pp_ps": running["clk_tie_pp_s"] * 1e12,
        "tie_ring_pp_ps": running["ring_tie_pp_s"] * 1e12,
        "vdd_bounce_pp_mv": running["vdd_pp_v"] * 1e3,
        "vss_bounce_pp_mv": running["vss_pp_v"] * 1e3,
        "floor_pp_ps": stopped["clk_tie_pp_s"] * 1e12,
        "beats": beats,
        "seconds": time.monotonic() - began,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"aggressor bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
