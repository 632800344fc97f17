#!/usr/bin/env python3
"""Extracted over schematic ring frequency, every band at both window ends, from two ring bench runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from armoredring import measure  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
ENDS = ("0.600", "1.250")
BANDS = range(16)
SETTLED_EDGES = 4


def frequency(path):
    """Mean frequency of the last few rising crossings of op - on in a ring bench point."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise ValueError(f"{path}: unexpected shape {data.shape}")
    edges = measure.crossings(data[:, 0], data[:, 1], 0.0, "rising")
    if edges.size < SETTLED_EDGES + 1:
        raise ValueError(f"{path}: {edges.size} rising crossings, need {SETTLED_EDGES + 1}")
    return measure.frequency(edges[-SETTLED_EDGES - 1:])


def point(folder, band, end):
    again = folder / f"b{band:02d}_v{end}_again.txt"
    return frequency(again if again.exists() else folder / f"b{band:02d}_v{end}.txt")


def table(schematic, extracted, corners):
    rows = ["| corner | band | 0.6 V schematic | extracted | ratio | 1.25 V schematic | extracted | ratio |",
            "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for band in BANDS:
            cells = [corner, str(band)]
            for end in ENDS:
                before = point(schematic / corner, band, end)
                after = point(extracted / corner, band, end)
                cells += [f"{before / 1e6:.1f}", f"{after / 1e6:.1f}", f"{after / before:.3f}"]
            rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path, help="ring bench folder (spec/ring) of a schematic run")
    parser.add_argument("extracted", type=Path, help="ring bench folder (spec/ring) of a run on the extraction")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    try:
        print(table(args.schematic, args.extracted, args.corners))
    except (OSError, ValueError) as error:
        print(f"extraction table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
