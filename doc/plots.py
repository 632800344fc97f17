"""Datasheet plots from the ring and loop bench runs at the typical corner."""
import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
RUN = ""


BUILD = ROOT / "build"
SOURCE = "ring extracted"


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


def tuning_curves(output):
    folder = run_folder("ring")
    rows = read_rows(folder / "ring_tuning.csv")
    bands = sorted({int(row["band"]) for row in rows})
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for band in bands:
        points = sorted(
            (float(row["vctrl_v"]), float(row["f_hz"]) / 1e6) for row in rows if int(row["band"]) == band
        )
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", linewidth=1, label=str(band))
    axes.axhline(500, color="grey", linewidth=0.8, linestyle="--")
    axes.axhline(1000, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Tuning curves by band, {SOURCE}, ring bench at {CORNER}{RUN}", fontsize=9)
    axes.legend(title="band", fontsize=6, ncol=4, title_fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "tuning_curves.png")
    plt.close(figure)


def lock_transient(output):
    folder = run_folder("loop")
    phase = read_rows(folder / "phase.csv")
    vctrl = read_rows(folder / "vctrl.csv")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.5), dpi=100, sharex=True)
    upper.plot([float(row["t_us"]) for row in vctrl], [float(row["vctrl_v"]) for row in vctrl], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(alpha=0.3)
    lower.plot([float(row["t_us"]) for row in phase], [float(row["fb_minus_ref_ps"]) for row in phase],
               marker=".", linewidth=0.8)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title(f"Lock at 1000 MHz, N = 20, transistors ({SOURCE}), loop bench at {CORNER}{RUN}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "lock_transient.png")
    plt.close(figure)


def phase_noise(output):
    folder = run_folder("model")
    path = folder / "phase_noise.csv"
    rows = read_rows(path)
    sources = [name for name in rows[0] if name != "offset_hz"]
    offsets = [float(row["offset_hz"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for source in sources:
        width = 1.6 if source == "total" else 0.9
        axes.semilogx(offsets, [float(row[source]) for row in rows], linewidth=width, label=source)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source at 1000 MHz (model estimate), model bench, {CORNER}{RUN}",
                   fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output / "phase_noise.png")
    plt.close(figure)


def main():
    global BUILD, RUN, SOURCE
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--build", default=str(BUILD), help="the build folder that holds the runs")
    parser.add_argument("--commit", required=True, help="the commit whose run made the plots, named in each title")
    parser.add_argument("--source", default=SOURCE, help="what the transistor runs simulated, named in the titles")
    parser.add_argument("plots", nargs="*", default=["tuning", "lock", "noise"])
    arguments = parser.parse_args()
    BUILD = pathlib.Path(arguments.build)
    RUN = f"\nrun of commit {arguments.commit}"
    SOURCE = arguments.source
    output = pathlib.Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    makers = {"tuning": tuning_curves, "lock": lock_transient, "noise": phase_noise}
    for name in arguments.plots:
        makers[name](output)


if __name__ == "__main__":
    main()
