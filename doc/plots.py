"""Datasheet plots from the ring, loop and model bench runs at the typical corner."""
import argparse
import csv
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
BUILD = ROOT / "build"
COMMIT = ""
SOURCE = "schematic, ring extracted"
DPI = 100

DIVIDE = 20
OUTPUT_MHZ = 1000
JITTER_BAND_HZ = (10e3, 25e6)
MEASURE_SPAN_US = 1.0


def run_folder(bench):
    """The newest run of a bench at the corner, from signoff sim or signoff run."""
    candidates = [
        BUILD / "signoff" / f"armoredring.sim.{bench}" / "spec" / bench / CORNER,
        BUILD / "signoff" / "armoredring" / "spec" / bench / CORNER,
    ]
    found = [folder for folder in candidates if folder.is_dir()]
    if not found:
        sys.exit(f"no {bench} run at {CORNER}: run 'make bench BENCH={bench}' first")
    return max(found, key=lambda folder: folder.stat().st_mtime)


def read_rows(path):
    if not path.is_file():
        sys.exit(f"{path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} holds no rows")
    return rows


def bench_figures(folder, names):
    """Figures that the bench printed, plain or after a '#', from its command.log."""
    path = folder / "command.log"
    if not path.is_file():
        sys.exit(f"{path} is missing")
    printed = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^#?\s*(\w+) = (\S+)$", line)
        if match:
            printed[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in printed]
    if missing:
        sys.exit(f"{path} prints no {', '.join(missing)}")
    return {name: float(printed[name]) for name in names}


def run_title(first, second):
    return f"{first}\n{second}, {CORNER}, run of commit {COMMIT}"


def save(figure, output, name):
    figure.canvas.draw()
    bounds = figure.bbox
    for axes in figure.axes:
        box = axes.title.get_window_extent()
        if axes.title.get_text() and (box.x0 < bounds.x0 or box.x1 > bounds.x1 or box.y1 > bounds.y1):
            sys.exit(f"the title of {name} runs past the figure's edge")
    figure.savefig(output / name, dpi=DPI)
    plt.close(figure)


def tuning_curves(output):
    folder = run_folder("ring")
    rows = read_rows(folder / "ring_tuning.csv")
    bands = sorted({int(row["band"]) for row in rows})

    # sixteen colours
    # tab10 repeats after ten bands, so bands 10 to 15 take tab20b's dark shades, dashed.
    colours = list(plt.get_cmap("tab10").colors)
    colours += [plt.get_cmap("tab20b").colors[index] for index in (0, 4, 8, 12, 16)] + ["black"]
    if len(bands) > len(colours):
        sys.exit(f"{len(bands)} bands but only {len(colours)} colours")

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=DPI, layout="constrained")
    ends = []
    for index, band in enumerate(bands):
        points = sorted(
            (float(row["vctrl_v"]), float(row["f_hz"]) / 1e6) for row in rows if int(row["band"]) == band
        )
        style = "-" if index < 10 else "--"
        axes.plot([p[0] for p in points], [p[1] for p in points], color=colours[index], linestyle=style,
                  marker=".", markersize=4, linewidth=1.3, label=f"band {band}")
        ends.append((points[-1][1], band, colours[index], points[-1][0]))

    # band numbers at the right ends
    # The low bands end 20 to 30 MHz apart, so their labels are pushed apart from the bottom up.
    spacing = 0.03 * (max(end[0] for end in ends) - min(end[0] for end in ends))
    placed = -math.inf
    for frequency, band, colour, vctrl in sorted(ends):
        placed = max(frequency, placed + spacing)
        axes.annotate(str(band), (vctrl, frequency), xytext=(vctrl + 0.03, placed), textcoords="data",
                      fontsize=7, va="center", arrowprops={"arrowstyle": "-", "color": colour, "linewidth": 0.6})

    # range limits, labelled in the right margin
    for limit in (500, 1000):
        axes.axhline(limit, color="black", linewidth=0.9, linestyle=":")
        axes.text(1.01, limit, f"{limit} MHz", transform=axes.get_yaxis_transform(), fontsize=7, va="center")

    axes.set_xlim(right=max(end[3] for end in ends) + 0.08)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(run_title(f"Tuning curves of the {len(bands)} bands ({SOURCE})", "ring bench"), fontsize=9)
    axes.legend(fontsize=6.5, loc="upper left", ncol=4, handlelength=2.2, columnspacing=0.8)
    axes.grid(alpha=0.3)
    save(figure, output, "tuning_curves.png")


def lock_transient(output):
    folder = run_folder("loop")
    phase = read_rows(folder / "phase.csv")
    vctrl = read_rows(folder / "vctrl.csv")
    printed = bench_figures(folder, ["phase_wander_ps", "freq_error_ppm"])
    vctrl_times = [float(row["t_us"]) for row in vctrl]
    phase_times = [float(row["t_us"]) for row in phase]
    errors = [float(row["fb_minus_ref_ps"]) for row in phase]

    # last microsecond
    # The bench measures over the run's last microsecond, and vctrl.csv ends within a
    # time step of the run's end.
    stop = vctrl_times[-1]
    start = stop - MEASURE_SPAN_US
    last = [(time, error) for time, error in zip(phase_times, errors) if time >= start]
    if len(last) < 10:
        sys.exit(f"{folder / 'phase.csv'} has {len(last)} reference cycles in the last microsecond")
    low = min(error for _, error in last)
    high = max(error for _, error in last)
    if abs((high - low) - printed["phase_wander_ps"]) > 0.05:
        sys.exit(f"phase.csv wanders {high - low:.3f} ps over the last microsecond but the bench "
                 f"printed {printed['phase_wander_ps']:.3f} ps")

    figure, (upper, middle, lower) = plt.subplots(
        3, 1, figsize=(6.4, 6.6), dpi=DPI, layout="constrained", height_ratios=(1, 1, 1.2))
    upper.sharex(middle)
    upper.plot(vctrl_times, [float(row["vctrl_v"]) for row in vctrl], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.tick_params(labelbottom=False)
    upper.grid(alpha=0.3)

    middle.plot(phase_times, errors, marker=".", markersize=3, linewidth=0.8)
    middle.axvspan(start, stop, color="tab:orange", alpha=0.15, linewidth=0)
    middle.text(start + 0.02, 0.9 * max(errors), "last microsecond, drawn below", fontsize=7, va="top")
    middle.set_ylabel("fb - ref (ps)")
    middle.set_xlabel("time (us)")
    middle.grid(alpha=0.3)

    lower.plot([time for time, _ in last], [error for _, error in last], marker=".", markersize=4,
               linewidth=0.8, color="tab:orange")
    for level in (low, high):
        lower.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    lower.text(0.98, 0.92,
               f"bench's figures: {printed['phase_wander_ps']:.2f} ps peak to peak, "
               f"clk {printed['freq_error_ppm']:.2f} ppm from {OUTPUT_MHZ} MHz",
               transform=lower.transAxes, fontsize=7, ha="right", va="top",
               bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    lower.set_xlim(start, stop)
    lower.set_ylim(low - 0.4 * (high - low), high + 0.6 * (high - low))
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us), last microsecond of the run")
    lower.grid(alpha=0.3)

    upper.set_title(run_title(f"Lock at {OUTPUT_MHZ} MHz from the preset, N = {DIVIDE} ({SOURCE})",
                              "loop bench, whole transistor loop"), fontsize=9)
    save(figure, output, "lock_transient.png")


def integrated_jitter_ps(offsets, levels, band):
    """rms jitter (ps) of single-sideband L(f) in dBc/Hz over band, by the trapezoid rule in f."""
    def level_at(offset):
        if not offsets[0] <= offset <= offsets[-1]:
            sys.exit(f"phase noise runs from {offsets[0]:g} to {offsets[-1]:g} Hz, not to {offset:g} Hz")
        index = next(index for index in range(1, len(offsets)) if offsets[index] >= offset)
        share = math.log(offset / offsets[index - 1]) / math.log(offsets[index] / offsets[index - 1])
        return levels[index - 1] + share * (levels[index] - levels[index - 1])

    inside = [(offset, level) for offset, level in zip(offsets, levels) if band[0] < offset < band[1]]
    points = [(band[0], level_at(band[0]))] + inside + [(band[1], level_at(band[1]))]
    variance = 0.0
    for (f_a, l_a), (f_b, l_b) in zip(points, points[1:]):
        variance += 0.5 * (f_b - f_a) * 2 * (10 ** (l_a / 10) + 10 ** (l_b / 10))
    return math.sqrt(variance) / (2 * math.pi * OUTPUT_MHZ * 1e6) * 1e12


def phase_noise(output):
    folder = run_folder("model")
    path = folder / "phase_noise.csv"
    rows = read_rows(path)
    # Runs before the model printed rj_worst_ps gave the worst N as rj_rms_ps and N = 20 as rj_n20_ps.
    try:
        found = bench_figures(folder, ["rj_rms_ps", "rj_worst_ps", "rj_worst_n"])
        printed = {"rj_n20_ps": found["rj_rms_ps"], "rj_worst_ps": found["rj_worst_ps"],
                   "rj_worst_n": found["rj_worst_n"], "name": "rj_rms_ps"}
    except SystemExit:
        found = bench_figures(folder, ["rj_n20_ps", "rj_rms_ps", "rj_worst_n"])
        printed = {"rj_n20_ps": found["rj_n20_ps"], "rj_worst_ps": found["rj_rms_ps"],
                   "rj_worst_n": found["rj_worst_n"], "name": "rj_n20_ps"}
    sources = [name for name in rows[0] if name != "offset_hz"]
    offsets = [float(row["offset_hz"]) for row in rows]

    # which N the file holds
    # The model bench writes phase_noise.csv for N = 20 only, so its integral must give the
    # printed N = 20 figure.
    jitter = integrated_jitter_ps(offsets, [float(row["total"]) for row in rows], JITTER_BAND_HZ)
    if abs(jitter - printed["rj_n20_ps"]) > 0.02 * printed["rj_n20_ps"]:
        sys.exit(f"{path} integrates to {jitter:.2f} ps but the bench printed {printed['name']} = "
                 f"{printed['rj_n20_ps']:.2f} ps")

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=DPI, layout="constrained")
    axes.axvspan(*JITTER_BAND_HZ, color="0.92", linewidth=0)
    for edge in JITTER_BAND_HZ:
        axes.axvline(edge, color="grey", linewidth=0.8, linestyle="--")
    levels = []
    for source in sources:
        total = source == "total"
        levels += [float(row[source]) for row in rows]
        axes.semilogx(offsets, [float(row[source]) for row in rows], linewidth=1.6 if total else 0.9,
                      label=source, zorder=2 if total else 3)
    axes.text(1.1 * JITTER_BAND_HZ[0], 0.97, "jitter integration band, 10 kHz to 25 MHz\n"
              f"worst N = {printed['rj_worst_n']:.0f} (not drawn): {printed['rj_worst_ps']:.2f} ps rms estimate",
              transform=axes.get_xaxis_transform(), fontsize=7, va="top")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(top=max(levels) + 12)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(run_title(
        f"Phase noise by source at {OUTPUT_MHZ} MHz, N = {DIVIDE}, model estimate",
        f"rms jitter {printed['rj_n20_ps']:.2f} ps (estimate), model bench"), fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    save(figure, output, "phase_noise.png")


def main():
    global BUILD, COMMIT, SOURCE
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--build", default=str(BUILD), help="the build folder that holds the runs")
    parser.add_argument("--commit", required=True, help="the commit whose run made the plots, named in each title")
    parser.add_argument("--source", default=SOURCE, help="what the transistor runs simulated, named in the titles")
    parser.add_argument("plots", nargs="*", default=["tuning", "lock", "noise"])
    arguments = parser.parse_args()
    BUILD = pathlib.Path(arguments.build)
    COMMIT = arguments.commit
    SOURCE = arguments.source
    output = pathlib.Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    makers = {"tuning": tuning_curves, "lock": lock_transient, "noise": phase_noise}
    for name in arguments.plots:
        makers[name](output)


if __name__ == "__main__":
    main()
