import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import bias  # noqa: E402

CELL = (ROOT / "spice" / "bias.spice").read_text()


@pytest.mark.parametrize("name", sorted(bias.VARIANTS))
def test_variant_applies_to_the_cell(name):
    text = bias.variant(name, CELL)
    assert text != CELL
    assert text.count(".subckt bias ") == 1 and text.rstrip().endswith(".ends bias")


def test_vr_variant_feeds_outputs_from_the_pass_device_gate():
    lines = bias.variant("vr", CELL).splitlines()
    for name in ("Xmo_v2i", "Xmo_buf", "Xb5 "):
        line = next(text for text in lines if text.startswith(name))
        assert line.split()[2] == "gv"


def test_variant_refuses_a_missing_line():
    with pytest.raises(ValueError):
        bias.variant("vr", CELL.replace(bias.OUT_V2I, ""))
