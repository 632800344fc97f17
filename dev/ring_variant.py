#!/usr/bin/env python3
"""Run the ring bench on a few bands with edits to a signoff run's cells.

    python3 dev/ring_variant.py RUN_FOLDER NAME BANDS 'old=>new' ...

RUN_FOLDER holds header.spice and cells.spice (from signoff sim); each edit replaces
text in cells.spice, and must match at least once.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    source, name, bands, *edits = sys.argv[1:]
    source = Path(source)
    folder = ROOT / "build/dev/ring/variants" / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = (source / "cells.spice").read_text()
    for edit in edits:
        old, new = edit.split("=>")
        if old not in cells:
            sys.exit(f"{old!r} is not in the cells")
        cells = cells.replace(old, new)
    (folder / "cells.spice").write_text(cells)
    corner = source.name
    env = dict(os.environ, SIGNOFF_HEADER=str(source / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD=corner.split("_")[2].replace("v", "."),
               SIGNOFF_PROCESS=corner[:2], SIGNOFF_CORNER=corner, RING_BANDS=bands, SIGNOFF_SEED=os.environ.get("SIGNOFF_SEED", ""))
    done = subprocess.run([sys.executable, str(ROOT / "benches/ring.py")], env=env, cwd=ROOT)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
