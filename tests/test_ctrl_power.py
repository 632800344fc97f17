"""Report reader and failure paths of the controller power script."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armoredring import ctrl_power  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ctrl_one_flop.v"

REPORT = """\
Annotated 9 pin activities.
vcd             9
unannotated     0
ctrl_power begin total
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-06 1.000000e-07 1.000000e-11 2.100010e-06  70.0%
Combinational        8.000000e-07 1.000000e-07 1.000000e-11 9.000100e-07  30.0%
------------------------------------------------------------------------
Total                2.800000e-06 2.000000e-07 2.000000e-11 3.000020e-06 100.0%
                            93.3%         6.7%         0.0%
ctrl_power end total
ctrl_power begin instances
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 2.000000e-06 1.000000e-07 1.000000e-11 2.100010e-06 _2_
 8.000000e-07 1.000000e-07 1.000000e-11 9.000100e-07 stage/_1_
-1.000000e-13 0.000000e+00 1.000000e-11 0.000000e+00 stage/_3_
ctrl_power end instances
"""


def test_total_and_shares():
    report = ctrl_power.parse_report(REPORT)
    assert report["total_mw"] == pytest.approx(3.00002e-3)
    assert report["shares"]["pll_ctrl"] == pytest.approx(2.10001e-3)
    assert report["shares"]["stage"] == pytest.approx(9.0001e-4)
    assert report["instances"] == 3
    assert report["annotated"] == 9


@pytest.mark.parametrize("broken", [
    REPORT.replace("ctrl_power end total\n", ""),
    REPORT.replace("ctrl_power begin instances\n", ""),
    REPORT.replace("Total ", "Totals "),
    REPORT.replace("stage/_1_", "stage/_1_ extra"),
    REPORT.replace("2.100010e-06 _2_", "2.1e-06x _2_"),
    REPORT.replace("2.100010e-06 _2_", "9.100010e-06 _2_"),
    REPORT.replace("Annotated 9 pin", "Annotated 0 pin"),
    REPORT.replace("unannotated     0\n", ""),
    REPORT.replace("3.000020e-06 100.0%", "nan 100.0%"),
])
def test_garbled_report_fails(broken):
    with pytest.raises(ctrl_power.PowerError):
        ctrl_power.parse_report(broken)


def test_no_instances_fails():
    body = REPORT.split("----------------------------------------------------\n")
    with pytest.raises(ctrl_power.PowerError):
        ctrl_power.parse_report(body[0] + "ctrl_power end instances\n")


VCD = """\
$timescale 1ps $end
$scope module ctrl_power_tb $end
$scope module dut $end
$var wire 1 ! ref_clk $end
$var wire 1 % fb $end
$var wire 1 $ d $end
$var wire 1 # q $end
$scope module _2_ $end
$var wire 1 ! CLK $end
$var wire 1 " D $end
$var wire 1 # Q $end
$upscope $end
$scope module stage $end
$scope module _1_ $end
$var wire 1 $ A $end
$var wire 1 " X $end
$upscope $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
0#
0$
0%
$end
"""


def one_flop_vcd(path, periods=20):
    text = VCD
    for period in range(periods):
        start = period * 20000
        text += f"#{start}\n1!\n"
        if period % 4 == 0:
            text += "1$\n1\"\n" if period % 8 == 0 else "0$\n0\"\n"
        if period % 4 == 1:
            text += "1#\n" if period % 8 == 1 else "0#\n"
        text += f"#{start + 10000}\n0!\n"
    text += f"#{periods * 20000}\n1!\n"
    path.write_text(text)
    return path


def test_one_flop_through_opensta(tmp_path):
    lib = ctrl_power.liberty(ctrl_power.CORNER)
    vcd = one_flop_vcd(tmp_path / "one.vcd")
    log = ctrl_power.run_sta(tmp_path, CASE, lib, vcd)
    report = ctrl_power.parse_report(log)
    assert set(report["shares"]) == {"pll_ctrl", "stage"}
    assert report["unannotated"] == 0
    # one dfxtp_1 clocked at 50 MHz draws microwatts, not milliwatts
    assert 1e-4 < report["total_mw"] < 1e-1
    assert report["shares"]["pll_ctrl"] > report["shares"]["stage"]


def test_empty_vcd_fails(tmp_path):
    lib = ctrl_power.liberty(ctrl_power.CORNER)
    vcd = tmp_path / "empty.vcd"
    vcd.write_text(VCD.split("#0")[0])
    with pytest.raises(ctrl_power.PowerError):
        ctrl_power.parse_report(ctrl_power.run_sta(tmp_path, CASE, lib, vcd))


def test_missing_view_fails():
    with pytest.raises(ctrl_power.PowerError):
        ctrl_power.liberty("tt_999C_9v99")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ctrl_power.PowerError):
        ctrl_power.liberty(ctrl_power.CORNER)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ctrl_power.PowerError):
        ctrl_power.check_tools()


def test_missing_netlist_fails(tmp_path, capsys):
    params = ROOT / "tests" / "cases" / "params_tt_025C_1v80.json"
    assert ctrl_power.main([str(params), str(tmp_path), "--netlist", str(tmp_path / "absent.v")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_bad_analog_power_fails(tmp_path, capsys):
    params = ROOT / "tests" / "cases" / "params_tt_025C_1v80.json"
    assert ctrl_power.main([str(params), str(tmp_path), "--analog-mw", "nan"]) == 1
    assert "not a power" in capsys.readouterr().err


def test_sta_failure_is_loud(tmp_path):
    lib = ctrl_power.liberty(ctrl_power.CORNER)
    with pytest.raises(ctrl_power.PowerError):
        ctrl_power.run_sta(tmp_path, tmp_path / "absent.v", lib, tmp_path / "absent.vcd")
