#!/usr/bin/env python3
"""Model and loop benches: block parameters, the phase-domain model and the lock runs."""

import json
import math
import os
import pathlib
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from armoredring import measure, model, relock, spicedata  # noqa: E402
from armoredring import params as params_module  # noqa: E402
from benches import blocks  # noqa: E402

REF_HZ = 50.0e6
REF_PERIOD = 1.0 / REF_HZ
SETTLE_DIVIDES = (20, 10)
STEP = 20e-12
MEASURE_SPAN = 1.0e-6
PHASE_LEAD = 1.0e-9
CYCLES = 10
CYCLE_OFFSET = 100e-12

# retune sequence: preset held from the operating point, released, then the divider
# and the detector let go together
PRESET_RELEASE = 40e-9
LOOP_ENABLE = 60e-9

# transistor runs: the divider leaves reset first and its first fb edge follows on
# the next clock, so the loop is enabled only after that edge. The ring needs 5 ns
# (tt) to 13 ns (ss) to start from its kick, and the TSPC divider must not leave
# reset before then.
DIVIDER_RELEASE = 50e-9
ENABLE_AFTER_FB = 1.0e-9
CYCLES_RELEASE = 30e-9

# The envelope counts as decayed once the model's phase error stays within this share
# of its first swing. Without the model the runs use the fixed span below.
DECAY_SHARE = 0.005
DECAY_FALLBACK = 1.5e-6
DECAY_MODEL_SPAN = 4e-6

RESET_TURNS = 0.25
FB_EDGE_GAIN = 100
FB_SOURCE_OHM = 500
CONTROL_OHM = 200
LIMITS = ROOT / "signoff" / "armoredring.limits.toml"
LOOP_FIGURES = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")
LAG_FARAD = 1e-12


class BenchError(RuntimeError):
    pass


# pure measurements

def edges_per_period(clk_edges, fb_edges):
    """Number of clk rising edges in each fb period, [fb_k, fb_k+1)."""
    clk_edges = measure.edges_in(clk_edges, -math.inf, math.inf)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise BenchError(f"need two fb edges to count a period, got {fb_edges.size}")
    if np.any(np.diff(fb_edges) <= 0) or not np.all(np.isfinite(fb_edges)):
        raise BenchError("fb edges must be finite and increasing")
    counts = np.searchsorted(clk_edges, fb_edges[1:]) - np.searchsorted(clk_edges, fb_edges[:-1])
    return counts


def count_error(clk_edges, fb_edges, divide):
    """Largest |clk rising edges per fb period - N|."""
    counts = edges_per_period(clk_edges, fb_edges)
    return int(np.max(np.abs(counts - divide)))


def per_cycle_phase(ref_edges, fb_edges, t_start, t_stop, period_s=REF_PERIOD):
    """fb minus ref in seconds for every reference edge from t_start to t_stop.

    Each reference edge is paired with its nearest fb edge, and the difference is
    wrapped into half a period either way. Unlike measure.phase_error_ps this does
    not stop at a cycle slip during pull-in, which reads as a jump instead.
    """
    ref_edges = measure.edges_in(ref_edges, -math.inf, math.inf)
    fb_edges = measure.edges_in(fb_edges, -math.inf, math.inf)
    if fb_edges.size < 1:
        raise BenchError("no fb edges")
    ref = ref_edges[(ref_edges >= t_start) & (ref_edges <= t_stop)]
    if ref.size < 1:
        raise BenchError(f"no reference edge between {t_start:g} and {t_stop:g} s")
    after = np.clip(np.searchsorted(fb_edges, ref), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    nearest = np.where(np.abs(fb_edges[before] - ref) <= np.abs(fb_edges[after] - ref), before, after)
    error = fb_edges[nearest] - ref
    return ref, (error + period_s / 2) % period_s - period_s / 2


def trajectory_error_pct(measured_s, model_s, initial_s=None):
    """Largest |measured - model| over the common cycles, in percent of the initial error.

    Both trajectories start at the same reference edge; the initial error is the
    measured one unless given.
    """
    measured_s = np.asarray(measured_s, dtype=float)
    model_s = np.asarray(model_s, dtype=float)
    if measured_s.ndim != 1 or model_s.ndim != 1:
        raise BenchError("phase trajectories must be one-dimensional")
    cycles = min(measured_s.size, model_s.size)
    if cycles < 2:
        raise BenchError(f"need two cycles to compare, got {cycles}")
    measured_s, model_s = measured_s[:cycles], model_s[:cycles]
    if not (np.all(np.isfinite(measured_s)) and np.all(np.isfinite(model_s))):
        raise BenchError("a phase trajectory holds a non-finite value")
    initial = measured_s[0] if initial_s is None else float(initial_s)
    if not abs(initial) > 0:
        raise BenchError("the initial phase error is zero, so no step to compare")
    return float(np.max(np.abs(measured_s - model_s)) / abs(initial) * 100.0)


def correction_ratio(offset_v, lock_v, model_offset_v, model_lock_v):
    """Largest change of vctrl that the offset causes, measured over the model's.

    Each argument holds vctrl at the reference edges of one run. The change is the
    offset run's rise from its first edge less the run in lock's, so the lock run's
    own drift cancels; the signed change of largest magnitude is taken from each side.
    The change peaks a few cycles in and falls back as the phase error crosses zero,
    so its value at the last edge says little. A correction of the wrong sign gives a
    negative ratio.
    """
    arrays = [np.asarray(values, dtype=float) for values in (offset_v, lock_v, model_offset_v, model_lock_v)]
    if len({array.size for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise BenchError("vctrl samples of the four runs must be equally long, two at least")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise BenchError("a vctrl sample is not finite")
    measured = (arrays[0] - arrays[0][0]) - (arrays[1] - arrays[1][0])
    predicted = (arrays[2] - arrays[2][0]) - (arrays[3] - arrays[3][0])
    measured_peak = measured[np.argmax(np.abs(measured))]
    predicted_peak = predicted[np.argmax(np.abs(predicted))]
    if predicted_peak == 0:
        raise BenchError("the model predicts no change of vctrl for the offset")
    return float(measured_peak / predicted_peak)


def decay_time(times, errors, share):
    """Time from times[0] after which the error stays within share of its first swing.

    The settled level is the mean of the last quarter, so a static phase offset does
    not count as a swing. A decay that ends inside that last quarter is no decay.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < 4:
        raise BenchError("decay needs matching times and errors, four at least")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise BenchError("decay input holds a non-finite value")
    tail = errors.size - errors.size // 4
    level = errors[tail:].mean()
    limit = share * abs(errors[0] - level)
    if not limit > 0:
        raise BenchError("decay needs a first error away from the settled level")
    outside = np.flatnonzero(np.abs(errors - level) > limit)
    if outside[-1] + 1 >= tail:
        raise BenchError(f"the error is not within {limit:.3g} of {level:.3g} before the last quarter")
    return float(times[outside[-1] + 1] - times[0])


def turns_frequency_error_ppm(t, turns, t_start, t_stop, ref_hz=REF_HZ):
    """Frequency error of an oscillator whose phase in divider periods is turns."""
    t = np.asarray(t, dtype=float)
    turns = np.asarray(turns, dtype=float)
    if t.size != turns.size or t.size < 2:
        raise BenchError("turns and time must match, two points at least")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise BenchError(f"window {t_start:g} to {t_stop:g} s leaves the run")
    span = np.interp(t_stop, t, turns) - np.interp(t_start, t, turns)
    return (span / (t_stop - t_start) / ref_hz - 1.0) * 1e6


def worse(first, second):
    """The value of larger magnitude; the first of two equal ones."""
    for value in (first, second):
        if not math.isfinite(value):
            raise BenchError(f"value {value} is not finite")
    return second if abs(second) > abs(first) else first


def sample_before(t, v, instants, lead):
    """v at lead seconds before each instant."""
    instants = np.asarray(instants, dtype=float) - lead
    if instants.size and (instants[0] < t[0] or instants[-1] > t[-1]):
        raise BenchError("a sample instant lies outside the run")
    return np.interp(instants, t, v)


# simulation

def environment():
    try:
        return {
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "process": os.environ.get("SIGNOFF_PROCESS", ""),
        }
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing}") from None
    except ValueError as error:
        raise BenchError(f"unreadable corner setting: {error}") from None


class Run:
    """One ngspice run in the bench's folder, with its wall time and step count."""

    def __init__(self, env, name, text):
        self.name = name
        self.deck = env["dir"] / f"{name}.sp"
        self.log = env["dir"] / f"{name}.log"
        self.data_path = env["dir"] / f"{name}.dat"
        self.deck.write_text(text)
        started = time.monotonic()
        try:
            output = spicedata.run_deck(self.deck, self.log, env["dir"])
        except spicedata.SpiceDataError as error:
            raise BenchError(str(error)) from None
        self.wall_s = time.monotonic() - started
        self.steps = int(spicedata.values_from_text(output, ["steps"], str(self.log))["steps"])

    def read(self, names):
        return spicedata.read_wrdata(self.data_path, names)

    def note(self, what):
        print(f"# {what}: {self.wall_s:.0f} s wall time, {self.steps} time steps ({self.name})")


def run_together(env, decks):
    """{name: future of its Run} for {name: deck text}, the runs side by side (each
    ngspice run on one thread; the model bench never has more than two at once)."""
    pool = ThreadPoolExecutor(max_workers=max(1, len(decks)))
    runs = {name: pool.submit(Run, env, name, text) for name, text in decks.items()}
    pool.shutdown(wait=True)
    return runs


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def code_sources(prefix, value, width, vdd):
    return [f"V{prefix}{index} {prefix}{index} 0 {vdd * bit:g}"
            for index, bit in enumerate(bits(value, width))]


def step_source(name, node, vdd, at, rising):
    """A control line that switches once at `at`, through a driver's resistance."""
    before, after = (0, vdd) if rising else (vdd, 0)
    if at is None:
        wave = f"{before:g}"
    else:
        wave = f"PWL(0 {before:g} {at:.6e} {before:g} {at + 100e-12:.6e} {after:g})"
    return [f"V{name} {node}_source 0 {wave}", f"R{name} {node}_source {node} {CONTROL_OHM}"]


def reference_source(vdd, first_edge):
    """50 MHz reference through its source resistance, first rising edge at first_edge."""
    if first_edge is None:
        return ["Vref ref_source 0 0", f"Rref ref_source ref {CONTROL_OHM}"]
    delay = first_edge - 50e-12
    return [
        f"Vref ref_source 0 PULSE(0 {vdd:g} {delay:.6e} 100p 100p "
        f"{0.5 * REF_PERIOD - 100e-12:.6e} {REF_PERIOD:.6e})",
        f"Rref ref_source ref {CONTROL_OHM}",
    ]


def control_block(stop, vectors, name, step=STEP):
    return [
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"save {' '.join(vectors)}",
        f"tran {step:g} {stop:.6e} 0 {step:g}",
        f"wrdata {name}.dat {' '.join(vectors)}",
        "let steps = length(time)",
        "echo steps = $&steps",
        ".endc",
        ".end",
    ]


# settling run: oscillator and divider behavioural, the rest on transistors

SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(xlpf.zero)", "v(turns)"]
SETTLE_NAMES = ["ref", "fb", "vctrl", "zero", "turns"]


def settle_deck(env, params, divide, choice, first_reference, stop, name):
    vdd = env["vdd"]
    band, trim, psel = choice["band"], choice["trim"], choice["psel"]
    entry = params["bands"][band]
    table = [f"{vctrl:.4f}, {frequency / divide * 1e-12:.6e}"
             for vctrl, frequency in zip(entry["vctrl_v"], entry["f_hz"])]
    lines = [
        f"settling run, N = {divide}, band {band}, trim {trim}, preset level {psel}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".func hi(x) {0.5*(1+tanh(x/0.05))}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vpwr_en pwr_en 0 {vdd}",
        *code_sources("psel", psel, 2, vdd),
        *code_sources("t", trim, 5, vdd),
        *step_source("preset", "preset", vdd, PRESET_RELEASE, rising=False),
        *step_source("loop_en", "loop_en", vdd, LOOP_ENABLE, rising=True),
        *reference_source(vdd, first_reference),
        "",
        "* bias, detector, pump and filter as wired in the top",
        "xbias vdd vss pwr_en psel0 psel1 ibias_v2i ibias_buf iref vref bias",
        "xpfd vdd vss loop_en ref fb up upb dn dnb pfd",
        "xcp vdd vss loop_en iref up upb dn dnb t0 t1 t2 t3 t4 vctrl cp",
        "xlpf vdd vss vctrl preset vref lpf",
        "Cw_ibias_v2i ibias_v2i vss 8f",
        "Cw_ibias_buf ibias_buf vss 8f",
        "Cw_iref iref vss 8f",
        "Cw_vref vref vss 6f",
        "Cw_fb fb vss 6f",
        "Cw_up up vss 2f",
        "Cw_upb upb vss 2f",
        "Cw_dn dn vss 2f",
        "Cw_dnb dnb vss 2f",
        "Cw_vctrl vctrl vss 10f",
        "",
        "* bias receivers: the input diodes of the converter and the output buffer",
        "Xv2i_diode ibias_v2i ibias_v2i vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 "
        "ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "Xbuf_diode ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* oscillator and divider, behavioural",
        f"Cconverter vctrl vss {params['filter']['vctrl_load_f']:.4e}",
        "* turns is the divider's phase at 1 V a feedback period on 1 pF. Reset holds it at",
        "* a quarter turn, where fb is fully low, and fb rises at every half-integer turn.",
        f"Vdiv_rst div_rst 0 PWL(0 {vdd:g} {LOOP_ENABLE:.6e} {vdd:g} {LOOP_ENABLE + 100e-12:.6e} 0)",
        "* the oscillator follows vctrl through its measured lag",
        "Blag_drive lag_drive vss V={v(vctrl)}",
        f"Rlag lag_drive lag {params['oscillator_lag_s'] / LAG_FARAD:.6g}",
        f"Clag lag vss {LAG_FARAD:g}",
        f"Bturns vss turns I={{(1 - hi(v(div_rst) - {vdd / 2:g})) * pwl(v(lag),",
        *[f"+ {entry}," for entry in table[:-1]],
        f"+ {table[-1]}) - hi(v(div_rst) - {vdd / 2:g}) * 1m * (v(turns) - {RESET_TURNS})}}",
        "Cturns turns vss 1p",
        "Rturns turns vss 1e15",
        f"Bfb fb_source vss V={{{vdd:g} * 0.5 * (1 + tanh(-{FB_EDGE_GAIN} * sin(2 * pi * v(turns))))}}",
        f"Rfb fb_source fb {FB_SOURCE_OHM}",
        "",
        *control_block(stop, SETTLE_VECTORS, name),
    ]
    return "\n".join(lines) + "\n"


# whole loop on transistors

TOP_VECTORS = ["v(ref)", "v(fb)", "v(clk)", "v(vctrl)", "v(xpll.xlpf.zero)", "i(vdd)"]
TOP_NAMES = ["ref", "fb", "clk", "vctrl", "zero", "supply"]


def top_deck(env, title, name, choice, divide, stop, *, preset_release=None,
             loop_enable=None, first_reference=None, start=None):
    """The whole top. With preset_release the preset is held from the operating point
    and let go then; with start = (vctrl, vzero) the filter starts there instead."""
    vdd = env["vdd"]
    band, trim, psel = choice["band"], choice["trim"], choice["psel"]
    initial = [f"v(xpll.op)={vdd - 0.2:g}", f"v(xpll.on)={vdd - 0.5:g}"]
    if start is not None:
        initial += [f"v(vctrl)={start[0]:.6f}", f"v(xpll.xlpf.zero)={start[1]:.6f}"]
    if preset_release is None:
        preset = ["Vpreset preset 0 0"]
    else:
        preset = step_source("preset", "preset", vdd, preset_release, rising=False)
    release = DIVIDER_RELEASE if start is None else CYCLES_RELEASE
    lines = [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'pll.spice'}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vpwr_en pwr_en 0 {vdd}",
        *code_sources("psel", psel, 2, vdd),
        *code_sources("b", band, 4, vdd),
        *code_sources("n", divide, 5, vdd),
        *code_sources("t", trim, 5, vdd),
        *preset,
        *step_source("rst", "rst", vdd, release, rising=False),
        *step_source("loop_en", "loop_en", vdd, loop_enable, rising=True),
        *reference_source(vdd, first_reference),
        "xpll vdd vss ref pwr_en loop_en preset psel0 psel1 b0 b1 b2 b3 n0 n1 n2 n3 n4",
        "+ t0 t1 t2 t3 t4 rst clk fb vctrl gate_en clk_out vlow vhigh pll",
        "* clock gate opened at 1 ns, as the controller leaves it in lock",
        *step_source("gate_en", "gate_en", vdd, 1e-9, rising=True),
        "* tile clock pin: sky130_fd_sc_hd__clkbuf_16, fingers merged, behind 50 fF of wire",
        "* on its own supply, so the loop's power leaves it out",
        "Vtile tile_vdd 0 {vdd}",
        "Cw_pin clk_out vss 50f",
        "Xpin1n pinb clk_out vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 "
        "ad=0.487 as=0.487 pd=3.94 ps=3.94",
        "Xpin1p pinb clk_out tile_vdd tile_vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 "
        "ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xpin2n pinout pinb vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 "
        "ad=1.949 as=1.949 pd=14.02 ps=14.02",
        "Xpin2p pinout pinb tile_vdd tile_vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 "
        "ad=4.64 as=4.64 pd=32.58 ps=32.58",
        "Cpinout pinout vss 200f",
        *blocks.clk_hold(vdd, "vss"),
        f".ic {' '.join(initial)}",
        *control_block(stop, TOP_VECTORS, name),
    ]
    return "\n".join(lines) + "\n"


def free_run_edges(env, choice, divide, start=None):
    """fb edges of the top with the loop held off, from the same operating point."""
    release = DIVIDER_RELEASE if start is None else CYCLES_RELEASE
    f_guess = divide * REF_HZ
    stop = release + 1.3 * divide / f_guess + 5e-9
    preset_release = PRESET_RELEASE if start is None else None
    run = Run(env, "free_run" if start is None else "cycles_free_run",
              top_deck(env, f"free run, N = {divide}, loop held off", "free_run" if start is None
                       else "cycles_free_run", choice, divide, stop,
                       preset_release=preset_release, start=start))
    data = run.read(TOP_NAMES)
    fb = measure.crossings(data["time"], data["fb"], env["vdd"] / 2, "rising")
    fb = fb[fb > release]
    if fb.size < 2:
        raise BenchError(f"{run.name}: the divider gave {fb.size} fb edges after reset, need two")
    if not 0.75 < (fb[1] - fb[0]) * f_guess / divide < 1.3:
        raise BenchError(f"{run.name}: fb edges at {fb[0]:.4g} and {fb[1]:.4g} s are not one division apart")
    return run, fb[0], fb[1]


# block parameters and the model

def measure_parameters(env, loop_only=False, loop_check=None):
    """Block measurements at this corner into params.json, checked by the loader.

    loop_only measures what the loop's step response reads and no more, into
    params_loop.json, which the loader's check would refuse as incomplete. loop_check
    goes to blocks.measure; what it found missed is printed, and nothing after it is
    measured.
    """
    notes = {}
    started = time.monotonic()
    data = blocks.measure(os.environ, notes, loop_only=loop_only, loop_check=loop_check)
    wall = time.monotonic() - started
    for piece, seconds in notes.get("seconds", {}).items():
        print(f"# block measurement, {piece}: {seconds:.0f} s")
    print(f"# block measurement: {wall:.0f} s wall time in all")
    if notes.get("loop_misses"):
        (env["dir"] / "params_incomplete.json").write_text(json_text(data))
        print("# the model's loop misses its window before the ring's noise, the other temperature's "
              "table and the buffer are measured, so they and every run after them are left out: "
              + "; ".join(notes["loop_misses"]))
        return data, False
    if loop_only:
        (env["dir"] / "params_loop.json").write_text(json_text(data))
        print("# block measurement for the loop alone: no other temperature's table, ring supply gain, "
              "ring noise or buffer delay (params_loop.json, unchecked)")
        return data, False
    path = env["dir"] / "params.json"
    try:
        params_module.dump(data, path)
    except params_module.ParamsError as error:
        # The runs below need only the tuning table, pump, filter and detector, so they
        # go on from the unchecked measurements; whatever reads the missing part fails.
        (env["dir"] / "params_incomplete.json").write_text(json_text(data))
        print(f"# params.json not written: {error}")
        return data, False
    return params_module.load(path), True


def json_text(data):
    return json.dumps(data, indent=1, default=float) + "\n"


ROWS = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "rj_rms_ps")

# relock cases whose codes the rows read, and the table that each one counts its band on
PICK_CASES = (("corner", "corner"), ("stale", "corner"), ("locked", "other"))
PICK_ROUNDS = 3


def coarse_bands(params, picks):
    """Bands that the picks name whose tuning curve holds the window ends alone, as {table: set}.

    Every case's rows read the corner's curves, and the locked case's retunes also ran on
    the other temperature's.
    """
    named = {"corner": {band for case in picks.values() for seen in case.values() for band, _, _ in seen},
             "other": {band for seen in picks["locked"].values() for band, _, _ in seen}}
    keys = {"corner": "bands", "other": "bands_other_temp"}
    coarse = {table: {band for band in bands if len(params[keys[table]][band]["vctrl_v"]) < blocks.CURVE_POINTS}
              for table, bands in named.items()}
    return {table: bands for table, bands in coarse.items() if bands}


def read_picks(env):
    """The codes of every case of the last relock runs, as {case: {n: set}}."""
    workdir = env["dir"] / "relock"
    picks = {case: relock.case_picks(workdir, case) for case, _ in PICK_CASES if case != "locked"}
    picks["locked"] = relock.locked_picks(env["dir"] / "params.json", env["dir"] / "relock_locked")
    return picks


def logic_picks(env, params, complete):
    """Relock figures and the band, trim and psel that the RTL around the model settles on in
    each case, with fine tuning curves measured for every band that they name.

    A new curve can move a pick, so the runs go again after each measurement, PICK_ROUNDS
    times at most. Returns {"params", "relock" (figures or the reason they are missing),
    "picks" ({case: {n: set}} with the rounding's codes, or None), "missing" (text)}.
    """
    picked = {"params": params, "relock": None, "picks": None, "missing": None}
    if not complete:
        picked["missing"] = "the parameter file is incomplete"
        return picked
    started = time.monotonic()
    path = env["dir"] / "params.json"
    for measured in range(PICK_ROUNDS + 1):
        try:
            picked["relock"] = relock.relock_figures(path, env["dir"] / "relock")
        except relock.RelockError as error:
            picked["relock"] = str(error)
        try:
            picks = read_picks(env)
        except (relock.RelockError, OSError, KeyError, ValueError) as error:
            picked["missing"] = f"the logic's codes could not be read: {error}"
            return picked
        coarse = coarse_bands(params, picks)
        # a locked band's points past the window are measured once its curve is fine
        beyond = {} if "corner" in coarse else model.locked_reach(params, picks["locked"])
        if not coarse and not beyond:
            break
        named = "; ".join([f"{', '.join(map(str, sorted(bands)))} on the {table} table" for table, bands in coarse.items()]
                          + [f"band {band} at {', '.join(f'{v:g}' for v in voltages)} V"
                             for band, voltages in beyond.items()])
        if measured == PICK_ROUNDS:
            picked["missing"] = f"after {PICK_ROUNDS} rounds the logic's codes name curves not yet measured: {named}"
            return picked
        print(f"# the logic's codes name curves not yet measured, measured now: {named}")
        try:
            data, seconds = blocks.more_curves(os.environ, params, coarse, f"picked{measured + 1}", beyond)
            params_module.dump(data, path)
        except (blocks.BlocksError, params_module.ParamsError, OSError, ValueError) as error:
            picked["missing"] = f"the picked bands' curves could not be measured: {error}"
            return picked
        params = params_module.load(path)
        picked["params"] = params
        print(f"# picked bands' curves, round {measured + 1}: {seconds:.0f} s")
    print(f"# model with the controller's logic: {time.monotonic() - started:.0f} s wall time, "
          f"{measured + 1} round{'s' if measured else ''} of relock runs")

    picked["picks"] = {}
    for case, table in PICK_CASES:
        widened, apart = relock.with_rounding(params, picks[case], table)
        picked["picks"][case] = widened
        for n, band, trim, codes in apart:
            print(f"# {case}: N = {n} settled on trim {trim} in band {band}, which its end counts read "
                  f"either way do not give ({codes})")
        settled = ", ".join(f"{n}: " + " ".join(f"{band}/{trim}" for band, trim, _ in sorted(picks[case][n]))
                            for n in sorted(picks[case]))
        print(f"# the logic's band/trim, {case} case: {settled}")
    return picked


def model_figures(env, params, picked):
    """Loop figures from the band and trim that the logic settled on at this corner, with every
    trim that the end counts' rounding allows."""
    if picked["picks"] is None:
        print(f"# model figures missing: {picked['missing']}")
        return None
    try:
        rows = model.pick_rows(params, picked["picks"]["corner"])
        result = model.figures(params, rows)
    except (model.ModelError, params_module.ParamsError, ValueError) as error:
        print(f"# model figures missing: {error}")
        return None
    print("# model, from this corner's block measurements and the logic's codes (rj figures are "
          "random-jitter estimates; rj_rms_ps is the worst code at N = 20, 1000 MHz)")
    for name in ROWS:
        print(f"{name} = {result[name]:.6g}")
    for name, value in result.items():
        if name not in ROWS:
            print(f"# {name} = {value:.6g}")
    at_1ghz = max((row for row in rows if row["n"] == model.N_MAX), key=lambda row: row["jitter_s"]["total"])
    model.write_noise_csv(params, env["dir"] / "phase_noise.csv", model.N_MAX, point=at_1ghz)
    return result


def loop_window(path=LIMITS):
    """{figure: (least, most)} that the specification's binding rows ask of the model's
    bandwidth and margin."""
    try:
        rows = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"the limits in {path} cannot be read: {error}") from None
    window = {}
    for row in rows:
        bench, _, name = row.get("figure", "").partition(".")
        if bench == "model" and name in LOOP_FIGURES and not row.get("stretch"):
            least, most = window.get(name, (-math.inf, math.inf))
            window[name] = (max(least, row.get("min", -math.inf)), min(most, row.get("max", math.inf)))
    missing = [name for name in LOOP_FIGURES if name not in window]
    if missing:
        raise BenchError(f"{path} has no row on model.{', model.'.join(missing)}")
    return window


class EarlyLoopCheck:
    """blocks.measure's check: the model's bandwidth and margin from the entries measured so far."""

    def __init__(self, window):
        self.window = window
        self.misses = []

    def __call__(self, data):
        result = model.loop_figures(model.loop_rows(data, jitter=False))
        self.misses = loop_misses(result, self.window)
        if self.misses:
            print("# model's loop, from the tuning table, pump, filter, detector and lag alone")
            for name in LOOP_FIGURES:
                print(f"{name} = {result[name]:.6g}")
        return self.misses


def loop_misses(result, window):
    """The model's loop figures that lie outside the window, as text."""
    return [f"{name} = {result[name]:.4g} outside {window[name][0]:g} to {window[name][1]:g}"
            for name in LOOP_FIGURES if not window[name][0] <= result[name] <= window[name][1]]


def relock_figure(env, params, picked):
    """Relock, the gate's opening, the loop after a stale-table retune and the locked die that
    crossed the temperature range, from the RTL around the model."""
    figures = picked["relock"]
    if figures is None:
        print(f"# relock_max_us, gate_error_ppm, the drift and the locked rows missing: {picked['missing']}")
        return
    if isinstance(figures, str):
        print(f"# relock_max_us and gate_error_ppm missing: {figures}")
    elif not math.isfinite(figures["relock_max_us"]):
        print("# relock_max_us and gate_error_ppm missing: cold calibration never locked in the relock run")
    else:
        for note in figures.get("notes", ()):
            print(f"# relock, {note}")
        print(f"relock_max_us = {figures['relock_max_us']:.6g}")
        print("# largest error of the tile clock over a reference period with the gate open, either table")
        print(f"gate_error_ppm = {figures['gate_error_ppm']:.6g}")
        print(f"# latest gate opening after a write of N: {figures['gate_open_max_us']:.3f} us")
    if picked["picks"] is None:
        print(f"# drift and locked rows missing: {picked['missing']}")
        return

    try:
        drift = model.drift_figures(model.pick_rows(params, picked["picks"]["stale"], jitter=False))
    except (model.ModelError, params_module.ParamsError, ValueError) as error:
        print(f"# drift rows missing: {error}")
    else:
        print("# model after a retune on the table of the other end of the temperature range, the logic's codes")
        for name, value in drift.items():
            print(f"{name} = {value:.6g}")

    try:
        rows, lost = model.locked_rows(params, picked["picks"]["locked"])
        locked = model.locked_figures(rows)
    except (model.ModelError, params_module.ParamsError, ValueError) as error:
        print(f"# locked rows missing: {error}")
        return
    for n, band, trim in lost:
        print(f"# locked: N = {n} in band {band} (trim {trim}) no longer holds its target short of the window "
              f"comparator's trip here, so the comparator starts a retune; no row")
    low_v, high_v = params["window_v"]
    for row in rows:
        if not low_v <= row["v_lock"] <= high_v:
            print(f"# locked: N = {row['n']} in band {row['band']} (trim {row['trim']}) holds its target at "
                  f"{row['v_lock']:.3f} V, outside the control window but short of the comparator's trip")
    print(f"# model locked at this corner with the logic's band and trim from a retune at "
          f"{params['other_temp_c']:g} C, lock voltage only")
    for name, value in locked.items():
        print(f"{name} = {value:.6g}")


def retune_choice(params, divide):
    choice = model.choose(params, divide)
    if choice is None:
        raise BenchError(f"N = {divide}: no counted band holds {divide * REF_HZ / 1e6:.0f} MHz (cal_fail)")
    band, trim, psel, target = choice
    return {"band": band, "trim": trim, "psel": psel, "target_v": target,
            "preset_v": params["preset_levels_v"][psel],
            "preset_hz": model.frequency_at(params["bands"][band], params["preset_levels_v"][psel])}


def model_loop(params, divide, choice, vctrl, vzero, phase_s):
    loop = model.Loop(params, n=divide, band=choice["band"], trim=choice["trim"],
                      vctrl=vctrl, vzero=vzero, phase_s=phase_s)
    loop.psel = choice["psel"]
    return loop


def model_edges(params, divide, choice, vctrl, vzero, phase_s, cycles):
    """Reference and fb rising edges of the model's loop, and its vctrl at every
    reference edge (the first before the run, the last after it)."""
    loop = model_loop(params, divide, choice, vctrl, vzero, phase_s)
    fb = []
    levels = [loop.vctrl_v]
    for _ in range(cycles):
        start = loop.time_s
        fb += [start + t for t, level in loop.cycle() if level]
        levels.append(loop.vctrl_v)
    return np.arange(cycles) * REF_PERIOD, np.array(fb), np.array(levels)


def model_trajectory(params, divide, choice, vctrl, vzero, phase_s, cycles):
    """fb minus ref at each of the model's first reference edges, and vctrl at those
    edges and the next.

    The model runs one period more than asked, so that the last edge asked for has
    its nearest fb edge on either side.
    """
    ref, fb, levels = model_edges(params, divide, choice, vctrl, vzero, phase_s, cycles + 1)
    _, errors = per_cycle_phase(ref, fb, ref[0], ref[cycles - 1])
    return errors, levels[:cycles + 1]


def decay_span(params, divide, choice, phase_s):
    """Time from the first reference edge until the model's phase envelope has decayed."""
    cycles = int(DECAY_MODEL_SPAN / REF_PERIOD)
    try:
        errors, _ = model_trajectory(params, divide, choice, choice["preset_v"], choice["preset_v"],
                                     phase_s, cycles)
        span = decay_time(np.arange(cycles) * REF_PERIOD, errors, DECAY_SHARE)
        return span, f"the model's phase envelope within {DECAY_SHARE:.1%} of the first error"
    except (BenchError, ValueError, ImportError, AttributeError) as error:
        return DECAY_FALLBACK, f"a fixed span, because the model gave no decay ({error})"


# the runs

def phase_history(data, vdd, first_reference, stop):
    ref = measure.crossings(data["time"], data["ref"], vdd / 2, "rising")
    fb = measure.crossings(data["time"], data["fb"], vdd / 2, "rising")
    ref = ref[ref >= first_reference - 0.5e-9]
    if ref.size < 2:
        raise BenchError("fewer than two reference edges after the loop was enabled")
    times, errors = per_cycle_phase(ref, fb, ref[0], stop - 0.5 * REF_PERIOD)
    return ref, fb, times, errors


def settle_plan(env, params, divide):
    """The settling run's choice, timing and deck, with the lines that say so."""
    choice = retune_choice(params, divide)
    first_fb = LOOP_ENABLE + RESET_TURNS * divide / choice["preset_hz"]
    first_reference = first_fb - PHASE_LEAD
    span, reason = decay_span(params, divide, choice, PHASE_LEAD)
    stop = first_reference + span + MEASURE_SPAN + 0.5 * REF_PERIOD
    name = f"settle_n{divide}"
    print(f"# settling run, N = {divide}: band {choice['band']}, trim {choice['trim']}, "
          f"preset level {choice['psel']} ({choice['preset_v']:.4f} V, {choice['preset_hz'] / 1e6:.1f} MHz "
          f"by the table), target {choice['target_v']:.4f} V")
    print(f"# settling run, N = {divide}: stop at {stop * 1e6:.3f} us, {span * 1e6:.3f} us of decay "
          f"from {reason}")
    return {"divide": divide, "choice": choice, "first_reference": first_reference, "stop": stop,
            "name": name, "text": settle_deck(env, params, divide, choice, first_reference, stop, name)}


def settle_result(env, params, plan, run):
    divide, choice, first_reference, stop = (plan[key] for key in ("divide", "choice", "first_reference", "stop"))
    run.note(f"settling run, N = {divide}")
    data = run.read(SETTLE_NAMES)
    t = data["time"]
    ref, fb, times, errors = phase_history(data, env["vdd"], first_reference, stop)
    window = (t[-1] - MEASURE_SPAN, t[-1])
    wander = measure.phase_error_ps(ref, fb, *window)
    error_ppm = turns_frequency_error_ppm(t, data["turns"], *window)

    last = ref[ref < stop][-1]
    vctrl = sample_before(t, data["vctrl"], [ref[0], last], 20e-12)
    zero = sample_before(t, data["zero"], [ref[0], last], 20e-12)
    settled = (float(vctrl[1]), float(zero[1]))
    model_errors, _ = model_trajectory(params, divide, choice, float(vctrl[0]), float(zero[0]),
                                       float(errors[0]), errors.size)
    step_error = trajectory_error_pct(errors, model_errors)
    write_history(env["dir"] / f"{plan['name']}_phase.csv", times, errors, model_errors)
    print(f"# settling run, N = {divide}: first error {errors[0] * 1e12:.1f} ps, wander "
          f"{wander.peak_to_peak_ps:.3f} ps, static phase {wander.mean_ps:.2f} ps, "
          f"{error_ppm:.3f} ppm, step against the model {step_error:.2f} %, settled vctrl "
          f"{settled[0]:.4f} V")
    return {"choice": choice, "wander_ps": wander.peak_to_peak_ps, "error_ppm": error_ppm,
            "step_error_pct": step_error, "settled": settled}


def write_history(path, times, errors, model_errors=None):
    with open(path, "w") as handle:
        handle.write("t_us,fb_minus_ref_ps" + (",model_ps" if model_errors is not None else "") + "\n")
        for k, (edge, error) in enumerate(zip(times, errors)):
            line = f"{edge * 1e6:.5f},{error * 1e12:.3f}"
            if model_errors is not None:
                line += f",{model_errors[k] * 1e12:.3f}"
            handle.write(line + "\n")


def ten_cycles(env, params, choice, settled):
    vdd = env["vdd"]
    divide = SETTLE_DIVIDES[0]
    free, fb_first, fb_second = free_run_edges(env, choice, divide, start=settled)
    free.note("ten transistor cycles, free run to find the feedback edges")
    enable = fb_first + ENABLE_AFTER_FB
    decks = {}
    for name, offset in (("cycles_lock", 0.0), ("cycles_offset", CYCLE_OFFSET)):
        first_reference = fb_second - offset
        stop = fb_second + (CYCLES + 0.5) * REF_PERIOD
        text = top_deck(env, f"ten reference cycles from lock, reference {offset * 1e12:.0f} ps early",
                        name, choice, divide, stop, loop_enable=enable,
                        first_reference=first_reference, start=settled)
        decks[name] = (offset, first_reference, stop, text)
    runs = run_together(env, {name: text for name, (_, _, _, text) in decks.items()})
    results = {}
    for name, (offset, first_reference, stop, _) in decks.items():
        run = runs[name].result()
        run.note(f"ten transistor cycles, reference {offset * 1e12:.0f} ps early")
        data = run.read(TOP_NAMES)
        t = data["time"]
        ref, fb, _, errors = phase_history(data, vdd, first_reference, stop)
        if ref.size < CYCLES + 1:
            raise BenchError(f"{name}: {ref.size} reference edges, need {CYCLES + 1}")
        clk = measure.crossings(t, data["clk"], vdd / 2, "rising")
        counted = fb[fb >= fb_second - 0.5 * REF_PERIOD]
        if counted.size < CYCLES + 1:
            raise BenchError(f"{name}: {counted.size} fb edges from lock, need {CYCLES + 1}")
        vctrl = sample_before(t, data["vctrl"], ref[:CYCLES + 1], 20e-12)
        zero = sample_before(t, data["zero"], ref[:1], 20e-12)
        _, model_vctrl = model_trajectory(params, divide, choice, float(vctrl[0]), float(zero[0]),
                                          float(errors[0]), CYCLES)
        results[name] = {
            "count_error": count_error(clk, counted[:CYCLES + 1], divide),
            "counts": edges_per_period(clk, counted[:CYCLES + 1]),
            "first_error_s": float(errors[0]),
            "vctrl": vctrl,
            "model_vctrl": model_vctrl,
        }
    lock, offset = results["cycles_lock"], results["cycles_offset"]
    ratio = correction_ratio(offset["vctrl"], lock["vctrl"], offset["model_vctrl"], lock["model_vctrl"])
    for name, result in results.items():
        print(f"# {name}: first error {result['first_error_s'] * 1e12:.1f} ps, clk edges a period "
              f"{list(map(int, result['counts']))}")
    change = (offset["vctrl"] - offset["vctrl"][0]) - (lock["vctrl"] - lock["vctrl"][0])
    model_change = ((offset["model_vctrl"] - offset["model_vctrl"][0])
                    - (lock["model_vctrl"] - lock["model_vctrl"][0]))
    print("# vctrl change from the offset at each reference edge, mV: "
          + " ".join(f"{value * 1e3:.3f}" for value in change))
    print("# the model's, mV: " + " ".join(f"{value * 1e3:.3f}" for value in model_change))
    return max(lock["count_error"], offset["count_error"]), ratio


def whole_loop(env, params):
    vdd = env["vdd"]
    divide = SETTLE_DIVIDES[0]
    choice = retune_choice(params, divide)
    print(f"# whole transistor loop, N = {divide}: band {choice['band']}, trim {choice['trim']}, "
          f"preset level {choice['psel']} ({choice['preset_v']:.4f} V), target {choice['target_v']:.4f} V")
    free, fb_first, fb_second = free_run_edges(env, choice, divide)
    free.note("whole transistor loop, free run to find the feedback edges")
    enable = fb_first + ENABLE_AFTER_FB
    first_reference = fb_second - PHASE_LEAD
    span, reason = decay_span(params, divide, choice, PHASE_LEAD)
    stop = first_reference + span + MEASURE_SPAN + 0.5 * REF_PERIOD
    print(f"# whole transistor loop: stop at {stop * 1e6:.3f} us, {span * 1e6:.3f} us of decay from {reason}")

    name = "locked"
    text = top_deck(env, f"whole loop at {divide * REF_HZ / 1e6:.0f} MHz from the preset, N = {divide}",
                    name, choice, divide, stop, preset_release=PRESET_RELEASE, loop_enable=enable,
                    first_reference=first_reference)
    run = Run(env, name, text)
    run.note("whole transistor loop")
    data = run.read(TOP_NAMES)
    t = data["time"]
    ref, fb, times, errors = phase_history(data, vdd, first_reference, stop)
    clk = measure.crossings(t, data["clk"], vdd / 2, "rising")
    window = (t[-1] - MEASURE_SPAN, t[-1])
    wander = measure.phase_error_ps(ref, fb, *window)
    error_ppm = measure.frequency_error_ppm(clk, divide * REF_HZ, *window)
    power = measure.average_power_mw(t, data["supply"], vdd, *window)

    vctrl = sample_before(t, data["vctrl"], ref[:1], 20e-12)
    zero = sample_before(t, data["zero"], ref[:1], 20e-12)
    model_errors, _ = model_trajectory(params, divide, choice, float(vctrl[0]), float(zero[0]),
                                       float(errors[0]), errors.size)
    step_error = trajectory_error_pct(errors, model_errors)

    write_history(env["dir"] / "phase.csv", times, errors, model_errors)
    stride = max(1, t.size // 4000)
    np.savetxt(env["dir"] / "vctrl.csv", np.column_stack([t[::stride] * 1e6, data["vctrl"][::stride]]),
               delimiter=",", header="t_us,vctrl_v", comments="", fmt="%.6g")

    print(f"# whole transistor loop: first error {errors[0] * 1e12:.1f} ps, static phase "
          f"{wander.mean_ps:.2f} ps, final vctrl {float(np.mean(data['vctrl'][t > window[0]])):.4f} V")
    print("# whole transistor loop, last microsecond")
    print(f"phase_wander_ps = {wander.peak_to_peak_ps:.6g}")
    print("# whole transistor loop, last microsecond, clk edges against 1000 MHz")
    print(f"freq_error_ppm = {error_ppm:.6g}")
    print("# whole transistor loop, supply power over the last microsecond")
    print(f"power_mw = {power:.6g}")
    controller_power(env, power)
    print("# model against the whole transistor loop, phase per reference cycle from loop enable")
    print(f"step_error_pct = {step_error:.6g}")
    print("# whole transistor loop, time steps")
    print(f"steps = {run.steps}")


def controller_power(env, power):
    """The controller's locked-state power beside the transistors' own, for the IP's whole figure."""
    from armoredring import ctrl_power

    # The logic bench's plant: the model on the corner's committed parameter file.
    plant = ROOT / "tests" / "cases" / f"params_{env['corner']}.json"
    started = time.monotonic()
    try:
        if not plant.is_file():
            raise ctrl_power.PowerError(f"no parameter file {plant.relative_to(ROOT)} for the plant")
        report = ctrl_power.locked_power(plant, env["dir"] / "ctrl_power", env["corner"])
    except (ctrl_power.PowerError, relock.RelockError, ValueError, OSError) as error:
        print(f"# ctrl_power_mw and ip_power_mw missing: {error}")
        return
    print(f"# controller: {time.monotonic() - started:.0f} s wall time")
    print("# controller, synthesised netlist on the corner's standard-cell library, over a locked "
          "stretch of its own gate-level simulation from reset, activity read by OpenSTA")
    ctrl_power.print_report(report)
    print("# whole IP, the transistors' power_mw and the controller's ctrl_power_mw")
    print(f"ip_power_mw = {power + report['total_mw']:.6g}")


def model_bench(env, params):
    failures = []
    plans = {}
    for divide in SETTLE_DIVIDES:
        try:
            plans[divide] = settle_plan(env, params, divide)
        except (BenchError, ValueError) as error:
            failures.append(f"settling run, N = {divide}: {error}")
    runs = run_together(env, {plan["name"]: plan["text"] for plan in plans.values()})
    settled = {}
    for divide, plan in plans.items():
        try:
            settled[divide] = settle_result(env, params, plan, runs[plan["name"]].result())
        except (BenchError, ValueError) as error:
            failures.append(f"settling run, N = {divide}: {error}")
    if len(settled) == len(SETTLE_DIVIDES):
        first, second = (settled[divide] for divide in SETTLE_DIVIDES)
        print(f"# settling run, worse of N = {SETTLE_DIVIDES[0]} and N = {SETTLE_DIVIDES[1]}")
        print(f"settle_wander_ps = {worse(first['wander_ps'], second['wander_ps']):.6g}")
        print(f"# settling run, worse of N = {SETTLE_DIVIDES[0]} and N = {SETTLE_DIVIDES[1]}")
        print(f"settle_error_ppm = {worse(first['error_ppm'], second['error_ppm']):.6g}")
        print("# model against the settling run, phase per reference cycle, worse of both N")
        print(f"step_error_pct = {worse(first['step_error_pct'], second['step_error_pct']):.6g}")

    if SETTLE_DIVIDES[0] in settled:
        lock = settled[SETTLE_DIVIDES[0]]
        try:
            counts, ratio = ten_cycles(env, params, lock["choice"], lock["settled"])
            print("# ten transistor cycles from the settled state, both runs")
            print(f"cycle_count_error = {counts}")
            print("# ten transistor cycles, 100 ps offset against lock, over the model's change")
            print(f"correction_ratio = {ratio:.6g}")
        except (BenchError, ValueError) as error:
            failures.append(f"ten transistor cycles: {error}")
    return failures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        raise BenchError("usage: model.py model|loop")
    started = time.monotonic()
    env = environment()
    failures = []
    if argv[1] == "loop":
        params, _ = measure_parameters(env, loop_only=True)
        whole_loop(env, params)
    else:
        # A loop that the model already shows out of its window is not worth the noise,
        # relock and transistor runs, so the measurement stops there and their rows fail.
        early = EarlyLoopCheck(loop_window())
        params, complete = measure_parameters(env, loop_check=early)
        if not early.misses:
            picked = logic_picks(env, params, complete)
            params = picked["params"]
            model_figures(env, params, picked)
            relock_figure(env, params, picked)
            failures = model_bench(env, params)
    print(f"# {env['corner']}: {time.monotonic() - started:.0f} s wall time")
    for failure in failures:
        print(f"model bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, ValueError, OSError) as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'model'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
