#!/usr/bin/env python3
"""Ring bench figures of a run against one twice as long, row by row (make ring-settle)."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROW_FILES = (ROOT / "signoff" / "armoredring.limits.toml", ROOT / "benches" / "ring.toml")
AGREEMENT = 0.05
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class AgreementError(RuntimeError):
    pass


def row_figures(paths=ROW_FILES):
    """Figures of the ring bench that rows judge."""
    names = set()
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            bench, _, figure = row.get("figure", "").partition(".")
            if bench == "ring":
                names.add(figure)
    if not names:
        raise AgreementError("no row judges a ring bench figure")
    return names


def figures(log):
    """{name: value} of the lines 'name = number' that the bench printed."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise AgreementError(f"{log}: {line.strip()!r} is not a number") from None
    return found


def runs(folder):
    """{variant: log} for every ring run under a signoff sim output folder."""
    logs = {log.parent.name: log for log in Path(folder).glob("spec/ring/*/command.log")}
    if not logs:
        raise AgreementError(f"{folder}: no ring run")
    return logs


def compare(short, long, names, limit=AGREEMENT):
    """Rows of (variant, figure, short, long, relative difference), and whether all agree."""
    short_runs, long_runs = runs(short), runs(long)
    if short_runs.keys() != long_runs.keys():
        raise AgreementError(f"the runs differ: {sorted(short_runs)} against {sorted(long_runs)}")
    rows, agree = [], True
    for variant in sorted(short_runs):
        first, second = figures(short_runs[variant]), figures(long_runs[variant])
        judged = sorted(names & (first.keys() | second.keys()))
        if not judged:
            raise AgreementError(f"{variant}: the bench printed no figure that a row judges")
        for name in judged:
            if name not in first or name not in second:
                raise AgreementError(f"{variant}: {name} is missing from one run")
            a, b = first[name], second[name]
            if not (math.isfinite(a) and math.isfinite(b)) or b == 0:
                raise AgreementError(f"{variant}: {name} reads {a} and {b}")
            difference = abs(a - b) / abs(b)
            agree &= difference <= limit
            rows.append((variant, name, a, b, difference))
    return rows, agree


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("short", help="signoff sim output folder of the ring bench")
    parser.add_argument("long", help="the same with RING_TIME_SCALE=2")
    args = parser.parse_args(argv)
    try:
        rows, agree = compare(args.short, args.long, row_figures())
    except (AgreementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"ring agreement: {error}", file=sys.stderr)
        return 2
    for variant, name, a, b, difference in rows:
        flag = "" if difference <= AGREEMENT else "  over 5 %"
        print(f"{variant:<32} {name:<18} {a:12.6g} {b:12.6g} {100 * difference:7.3f} %{flag}")
    print("every row agrees within 5 %" if agree else "a row differs by more than 5 %")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
