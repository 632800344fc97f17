"""Whole loop on transistors, locked at 1000 MHz from a preset band and vctrl."""
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from armoredring import measure, spicedata  # noqa: E402

TARGET_HZ = 1.0e9
REF_HZ = 50.0e6
DIVIDE = 20
LOOP_R = 14e3
BANDWIDTH = 2.0e6
ICP_CODE0 = 27.4e-6
ICP_SPAN = 3.037
WINDOW = (0.6, 1.25)
BANDS = range(16)
STEP = 20e-12
STOP = 2.0e-6
SETTLE_BEFORE_STEP = 60e-9
FREE_RUN = 90e-9
PHASE_ERROR = 1.0e-9
MEASURE_SPAN = 1.0e-6


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        }
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing}") from None


def run_ngspice(env, name, text, strict=True):
    deck = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", "-o", str(log), str(deck)],
        cwd=env["dir"],
        stdout=subprocess.DEVNULL,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    for line in output.splitlines() if strict else ():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise BenchError(f"ngspice reported '{line.strip()}' in {log}")
    return output


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def code_sources(prefix, value, width, vdd):
    return "\n".join(
        f"V{prefix}{index} {prefix}{index} 0 {vdd * bit:g}"
        for index, bit in enumerate(bits(value, width))
    )


# ring characterisation

def ring_deck(env, points):
    """Bias, converter, ring, buffer and divider, with vctrl forced, at each (band, vctrl)."""
    vdd = env["vdd"]
    lines = [
        "oscillator reach for the loop bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vpwr_en pwr_en 0 {vdd}",
        "Vpsel0 psel0 0 0",
        "Vpsel1 psel1 0 0",
        "Vrst rst 0 0",
        "Vctrl vctrl 0 0.925",
        code_sources("b", 0, 4, vdd),
        code_sources("n", DIVIDE, 5, vdd),
        "xbias vdd vss pwr_en psel0 psel1 ibias_v2i ibias_buf iref vref bias",
        "Xiref_load iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4",
        "xv2i vdd vss vctrl ibias_v2i vtm vtx v2i",
        "xring vdd vss vtm vtx b0 b1 b2 b3 op on ring",
        "xoutbuf vdd vss op on ibias_buf clk outbuf",
        "xdivider vdd vss clk n0 n1 n2 n3 n4 rst fb divider",
        "Cclk_pin clk vss 56f",
        "Cfb_load fb vss 10f",
        f".ic v(op)={vdd - 0.2:g} v(on)={vdd - 0.5:g}",
        ".options klu",
        ".control",
        "set num_threads=1",
    ]
    for index, (band, vctrl) in enumerate(points):
        for bit_index, bit in enumerate(bits(band, 4)):
            lines.append(f"alter Vb{bit_index} dc = {vdd * bit:g}")
        lines += [
            f"alter Vctrl dc = {vctrl:g}",
            f"tran {STEP:g} 60n 0 {STEP:g}",
            f"meas tran first when v(clk)={vdd / 2:g} rise=1 td=30n",
            f"meas tran last when v(clk)={vdd / 2:g} rise=11 td=30n",
            "let period = (last - first) / 10",
            f"echo reach {index} $&period",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_reach(env, points):
    # a band that does not oscillate fails its measure, which reads as nan here
    output = run_ngspice(env, "reach", ring_deck(env, points), strict=False)
    periods = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "reach":
            try:
                periods[int(fields[1])] = float(fields[2])
            except ValueError:
                continue
    frequencies = []
    for index in range(len(points)):
        period = periods.get(index)
        frequencies.append(1.0 / period if period and period > 0 else float("nan"))
    return np.array(frequencies)


def choose_band(env):
    """Band whose mid-window frequency lies nearest 1000 MHz, and the vctrl for it.

    Frequency falls with the band code, so a bisection over the codes at
    mid-window finds the band; two secant steps then find vctrl.
    """
    middle = 0.5 * (WINDOW[0] + WINDOW[1])
    measured = {}

    def at_middle(band):
        if band not in measured:
            measured[band] = ring_reach(env, [(band, middle)])[0]
        return measured[band]

    low, high = 0, len(BANDS) - 1
    while high - low > 1:
        probe = (low + high) // 2
        frequency = at_middle(probe)
        if np.isfinite(frequency) and frequency >= TARGET_HZ:
            low = probe
        else:
            high = probe
    candidates = [band for band in (low, high) if np.isfinite(at_middle(band))]
    if not candidates:
        raise BenchError(f"bands {low} and {high} do not oscillate at {middle} V")
    band = min(candidates, key=lambda code: abs(np.log(at_middle(code) / TARGET_HZ)))

    # secant on vctrl, seeded by a point 0.1 V away
    points = [(middle, at_middle(band))]
    vctrl = middle + (0.1 if points[0][1] < TARGET_HZ else -0.1)
    for _ in range(3):
        frequency = ring_reach(env, [(band, vctrl)])[0]
        if not np.isfinite(frequency):
            raise BenchError(f"band {band} stopped oscillating at vctrl {vctrl:.4f} V")
        points.append((vctrl, frequency))
        (v_a, f_a), (v_b, f_b) = points[-2], points[-1]
        if abs(f_b / TARGET_HZ - 1) < 5e-4 or f_b == f_a:
            break
        vctrl = float(np.clip(v_b + (TARGET_HZ - f_b) * (v_b - v_a) / (f_b - f_a), *WINDOW))
    vctrl, frequency = points[-1]
    (v_a, f_a), (v_b, f_b) = points[0], points[1]
    kvco = (f_b - f_a) / (v_b - v_a)
    if not kvco > 0:
        raise BenchError(f"band {band} has no positive gain near {middle} V")
    table = sorted(measured.items())
    return band, vctrl, frequency, kvco, table, points


def trim_code(kvco):
    """Pump trim for a 2 MHz crossover, 0.93 Icp R Kvco / (2 pi N), from the measured gain.

    The pump steps geometrically from 27.4 uA at code 0 to 3.037 times that at code 31
    (charge-pump bench at tt_025C_1v80).
    """
    current = BANDWIDTH * 2 * np.pi * DIVIDE / (0.93 * LOOP_R * kvco)
    code = int(round(31 * np.log(current / ICP_CODE0) / np.log(ICP_SPAN)))
    return min(max(code, 0), 31), current


# closed loop

def loop_deck(env, band, vctrl, trim, start, stop, name):
    """The whole top; start is None for the free run, else (loop enable, first reference edge)."""
    vdd = env["vdd"]
    if start is None:
        enable = "Vloop_en loop_en_source 0 0"
        reference = "Vref_source ref_source 0 0"
    else:
        enable_time, reference_delay = start
        enable = f"Vloop_en loop_en_source 0 PWL(0 0 {enable_time:.6e} 0 {enable_time + 100e-12:.6e} {vdd:g})"
        reference = (
            f"Vref_source ref_source 0 PULSE(0 {vdd:g} {reference_delay:.6e} 100p 100p "
            f"{0.5 / REF_HZ - 100e-12:.6e} {1 / REF_HZ:.6e})"
        )
    return "\n".join([
        f"closed loop at {TARGET_HZ / 1e6:.0f} MHz, N = {DIVIDE}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'pll.spice'}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vpwr_en pwr_en 0 {vdd}",
        enable,
        "Rloop_en loop_en_source loop_en 200",
        "Vpreset preset 0 0",
        "Vpsel0 psel0 0 0",
        "Vpsel1 psel1 0 0",
        code_sources("b", band, 4, vdd),
        code_sources("n", DIVIDE, 5, vdd),
        code_sources("t", trim, 5, vdd),
        f"Vrst rst_source 0 PWL(0 {vdd:g} 2n {vdd:g} 2.1n 0)",
        "Rrst rst_source rst 200",
        reference,
        "Rref ref_source ref 200",
        "Cclk_pin clk vss 50f",
        "xpll vdd vss ref pwr_en loop_en preset psel0 psel1 b0 b1 b2 b3 n0 n1 n2 n3 n4",
        "+ t0 t1 t2 t3 t4 rst clk fb vctrl pll",
        f".ic v(vctrl)={vctrl:.5f} v(xpll.op)={vdd - 0.2:g} v(xpll.on)={vdd - 0.5:g}",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"wrdata {name}.dat v(ref) v(fb) v(clk) v(vctrl) i(vdd)",
        "let steps = length(time)",
        "echo steps $&steps",
        ".endc",
        ".end",
    ]) + "\n"


def read_loop(env, name, output):
    names = ["ref", "fb", "clk", "vctrl", "supply"]
    data = spicedata.read_wrdata(env["dir"] / f"{name}.dat", names)
    steps = None
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "steps":
            steps = int(float(fields[1]))
    if steps is None:
        raise BenchError(f"{name}: ngspice printed no step count")
    return data, steps


def main():
    env = environment()
    started = time.monotonic()
    vdd = env["vdd"]

    band, vctrl, frequency, kvco, table, points = choose_band(env)
    trim, current = trim_code(kvco)
    with open(env["dir"] / "reach.csv", "w") as handle:
        handle.write("band,vctrl_v,f_mhz\n")
        for code, value in table:
            handle.write(f"{code},{0.5 * (WINDOW[0] + WINDOW[1]):.3f},{value / 1e6:.3f}\n")
        for level, value in points[1:]:
            handle.write(f"{band},{level:.4f},{value / 1e6:.3f}\n")

    # free run with the loop off to find the feedback edges; the loop is then enabled just
    # after one feedback edge and the reference placed 1 ns ahead of the next, so the first
    # event that the detector sees is the reference edge
    output = run_ngspice(env, "freerun", loop_deck(env, band, vctrl, trim, None, FREE_RUN, "freerun"))
    data, _ = read_loop(env, "freerun", output)
    fb_edges = measure.crossings(data["time"], data["fb"], vdd / 2, "rising")
    later = np.flatnonzero(fb_edges > SETTLE_BEFORE_STEP)
    if len(later) == 0 or later[0] == 0:
        raise BenchError("the divider gave no pair of feedback edges in the free run")
    enable_time = fb_edges[later[0] - 1] + 1e-9
    reference_delay = fb_edges[later[0]] - PHASE_ERROR - 50e-12
    if reference_delay - enable_time < 5e-9:
        raise BenchError(f"feedback edges {fb_edges[later[0] - 1]:.4g} and {fb_edges[later[0]]:.4g} s are too close")

    output = run_ngspice(env, "locked", loop_deck(env, band, vctrl, trim, (enable_time, reference_delay), STOP, "locked"))
    data, steps = read_loop(env, "locked", output)
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rising")
    fb_edges = measure.crossings(t, data["fb"], vdd / 2, "rising")
    clk_edges = measure.crossings(t, data["clk"], vdd / 2, "rising")
    start, stop = STOP - MEASURE_SPAN, STOP

    wander = measure.phase_error_ps(ref_edges, fb_edges, start, stop)
    error_ppm = measure.frequency_error_ppm(clk_edges, TARGET_HZ, start, stop)
    power = measure.average_power_mw(t, data["supply"], vdd, start, stop)
    history = measure.phase_error_ps(ref_edges, fb_edges, ref_edges[0], stop)

    with open(env["dir"] / "phase.csv", "w") as handle:
        handle.write("t_us,fb_minus_ref_ps\n")
        for edge, error in zip(history.times, history.error_ps):
            handle.write(f"{edge * 1e6:.5f},{error:.3f}\n")
    vctrl_trace = env["dir"] / "vctrl.csv"
    stride = max(1, len(t) // 4000)
    np.savetxt(vctrl_trace, np.column_stack([t[::stride] * 1e6, data["vctrl"][::stride]]),
               delimiter=",", header="t_us,vctrl_v", comments="", fmt="%.6g")

    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"preset_frequency_mhz = {frequency / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"trim_code = {trim}")
    print(f"icp_target_ua = {current * 1e6:.1f}")
    print(f"initial_phase_ps = {history.error_ps[0]:.1f}")
    print(f"phase_wander_ps = {wander.peak_to_peak_ps:.3f}")
    print(f"static_phase_ps = {wander.mean_ps:.3f}")
    print(f"freq_error_ppm = {error_ppm:.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"vctrl_final_v = {float(np.mean(data['vctrl'][t > start])):.4f}")
    print(f"steps = {steps}")
    print(f"# {env['corner']}: {time.monotonic() - started:.0f} s of wall time on one thread")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
