import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import v2i  # noqa: E402


# res_xhigh_po at w = 0.35 um, values read from the kit's model at tt
@pytest.mark.parametrize("ohms, length", [(19364.0, 2.66), (73525.0, 10.0)])
def test_xhigh_length_known_resistor(ohms, length):
    assert v2i.xhigh_length(ohms) == pytest.approx(length, rel=0.01)


def test_xhigh_length_doubles_with_resistance():
    assert v2i.xhigh_length(40e3) == pytest.approx(2 * v2i.xhigh_length(20e3), rel=0.02)


def test_sizing_prints_centre_resistor(capsys):
    v2i.main()
    line = next(text for text in capsys.readouterr().out.splitlines() if text.startswith("Rref"))
    kilohms = float(line.split()[1])
    assert 15 < kilohms < 25
