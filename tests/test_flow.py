"""Report readers of the flow script."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run  # noqa: E402

CLOCKS = """\
Clock                   Period          Waveform
----------------------------------------------------
ref                      20.00        0.00     10.00
fb                        5.00        0.00      2.50
"""

DRC = """\
violation type: Short
\tsrcs: net42 net43
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VPWR
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.2 ) on Layer met2
"""


def test_clock_frequencies_are_not_swapped():
    assert run.clock_mhz(CLOCKS, "fb") == pytest.approx(200.0)
    assert run.clock_mhz(CLOCKS, "ref") == pytest.approx(50.0)


def test_missing_or_empty_clock_fails():
    with pytest.raises(run.FlowError):
        run.clock_mhz(CLOCKS.replace("fb ", "xb "), "fb")
    with pytest.raises(run.FlowError):
        run.clock_mhz(CLOCKS.replace("5.00", "0.00", 1), "fb")
    with pytest.raises(run.FlowError):
        run.clock_mhz(CLOCKS + "fb 5.00 0.00 2.50\n", "fb")


def test_drc_report_counts_each_marker():
    assert run.drc_count(DRC) == 2
    assert run.drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(run.FlowError):
        run.drc_count(DRC + "Error: cannot open\n")


def test_antenna_summary():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
    assert run.antenna_count(log) == 3
    with pytest.raises(run.FlowError):
        run.antenna_count("[INFO ANT-0001] Found 4 pin violations.\n")


def test_slacks_keep_their_sign_and_check():
    setup, hold = run.worst_slacks("worst setup -0.6550\nworst hold 0.1200\n", "view")
    assert (setup, hold) == (-0.655, 0.12)
    with pytest.raises(run.FlowError):
        run.worst_slacks("worst setup -0.6550\n", "view")
    with pytest.raises(run.FlowError):
        run.worst_slacks("worst setup nan\nworst hold 0.1200\n", "view")
    with pytest.raises(run.FlowError):
        run.worst_slacks("worst setup 1e+39\nworst hold 0.1200\n", "view")


def test_gray_skew_needs_every_bit():
    log = "gray bits 10\ngray skew 0.2574\n"
    assert run.gray_skew(log, 10, "view") == 0.2574
    with pytest.raises(run.FlowError):
        run.gray_skew(log.replace("bits 10", "bits 9"), 10, "view")
    with pytest.raises(run.FlowError):
        run.gray_skew("gray bits 10\ngray skew -1e+30\n", 10, "view")
    with pytest.raises(run.FlowError):
        run.gray_skew("gray bits 10\n", 10, "view")


def test_gate_checks():
    log = "gate setup 11.7386\ngate hold 1.2059\ngate count 38\n"
    assert run.gate_checks(log, "ss_100C_1v60") == (38, pytest.approx(11.7386), pytest.approx(1.2059))


@pytest.mark.parametrize("log", [
    "gate setup 11.7\ngate hold 1.2\ngate count 0\n",
    "gate setup 1e30\ngate hold 1.2\ngate count 38\n",
    "gate setup 11.7\ngate count 38\n",
    "gate setup 11.7\ngate setup 11.7\ngate hold 1.2\ngate count 38\n",
])
def test_untimed_or_missing_gates_fail(log):
    with pytest.raises(run.FlowError):
        run.gate_checks(log, "ss_100C_1v60")
