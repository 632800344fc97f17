#!/usr/bin/env python3
"""Reference spur at the band, gain, lock voltage and trim that the loop takes at this corner."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from armoredring import measure as waveform  # noqa: E402
from armoredring import model, ringfigures, spicedata  # noqa: E402
from benches import blocks, ring  # noqa: E402

# The spur scales with N at a fixed crossover, because the trim sets Icp in
# proportion to N / Kvco, so the top of the range is the worst case.
DIVIDE = 20
KVCO_STEP = 0.025
FIGURES = ["qalign_fc", "static_offset_ps", "qres_fc", "drift_mv_per_us", "ripple_50mhz_uv", "ripple_pp_uv",
           "ref_spur_dbc"]


def lock_setting(corner):
    """Band, trim, lock voltage and local gain for N = 20, measured as the model bench does."""
    oscillator = blocks.Oscillator(corner)
    # Each deck draws its own mismatch, so in a mismatch sample the table and the lock
    # point are measured on the same netlist. It is the one without the divider, whose
    # operating points take several times longer and which moves f by a few ppm.
    ends = blocks.window_ends(oscillator, "corner", "ends")
    table = {"ref_hz": blocks.REF_HZ, "window_v": list(blocks.WINDOW),
             "bands": blocks.band_rows(ends, blocks.BANDS, blocks.WINDOW)}
    picked = model.choose(table, DIVIDE)
    if picked is None:
        raise blocks.BlocksError(f"no band holds N = {DIVIDE} at {corner.name}")
    band, trim, _, _ = picked
    target = DIVIDE * blocks.REF_HZ
    vlock, flock, _ = blocks.lock_point(oscillator, table["bands"][band], target, load="wires")

    sides = [vlock - KVCO_STEP, vlock + KVCO_STEP]
    found = oscillator.sweep("corner", "gain", [(band, v, 1.0, blocks.FINE) for v in sides],
                             {(band, v): target for v in sides})
    kvco = float(ringfigures.kvco(sides, [found[band, v, 1.0] for v in sides])[0])
    return band, trim, vlock, flock, kvco


def deck(corner, band, trim, vlock, kvco, icp):
    template = (ROOT / "benches" / "spur.sp").read_text().splitlines()
    values = {"vlock": vlock, "kvco": kvco, "icp": icp}
    values.update({f"t{k}": (trim >> k) & 1 for k in range(5)})
    values.update({f"b{k}": (band >> k) & 1 for k in range(4)})
    return [template[0], f".include {corner.header}", f".include {corner.netlist}",
            *[f".param {name} = {value:.6g}" for name, value in values.items()], *template[1:]]


def main():
    began = time.monotonic()
    try:
        corner = blocks.Corner(os.environ)
        band, trim, vlock, flock, kvco = lock_setting(corner)
        setting = time.monotonic() - began
        icp = model.TRIM_ICP0_A * model.TRIM_RATIO ** (trim / 31)
        text = corner.run("spur", deck(corner, band, trim, vlock, kvco, icp))
        figures = spicedata.values_from_text(text, FIGURES, "spur.log")
    except (blocks.BlocksError, ring.BenchError, spicedata.SpiceDataError, waveform.MeasureError,
            ringfigures.FigureError, OSError, ValueError, KeyError) as error:
        print(f"spur bench: {error}", file=sys.stderr)
        return 1

    sample = os.environ.get("SIGNOFF_SEED")
    if sample:
        print(f"# mismatch sample {sample}: band, lock and gain measured again in this run")
    print(f"# N = {DIVIDE} at {flock / 1e6:.2f} MHz: {setting:.0f} s to find the lock setting, "
          f"{time.monotonic() - began - setting:.0f} s for the spur runs")
    figures.update({"band": band, "trim": trim, "vlock_v": vlock, "kvco_mhz_per_v": kvco / 1e6,
                    "icp_nominal_ua": icp * 1e6})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
