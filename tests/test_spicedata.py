from pathlib import Path

import numpy as np
import pytest

from armoredring.spicedata import SpiceDataError, read_values, read_wrdata, run_deck, values_from_text

CASES = Path(__file__).parent / "cases"

TIME = [0.0, 1.0e-10, 2.5e-10, 4.0e-10]
REF = [0.0, 0.9, 1.8, 1.8]
FB = [1.8, 1.35, 0.45, 0.0]


# wrdata

@pytest.mark.parametrize("name, single_scale", [
    ("wrdata_ref_fb.txt", False),
    ("wrdata_ref_fb_named.txt", False),
    ("wrdata_ref_fb_single_scale.txt", True),
])
def test_wrdata_layouts(name, single_scale):
    data = read_wrdata(CASES / name, ["v(ref)", "v(fb)"], single_scale=single_scale)
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    np.testing.assert_array_equal(data["time"], TIME)
    np.testing.assert_array_equal(data["v(ref)"], REF)
    np.testing.assert_array_equal(data["v(fb)"], FB)


def test_wrdata_vector_order_follows_names():
    data = read_wrdata(CASES / "wrdata_ref_fb.txt", ["v(fb)", "v(ref)"])
    np.testing.assert_array_equal(data["v(fb)"], REF)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled_line.txt", "not a number"),
    ("wrdata_short_row.txt", "3 columns, expected 4"),
    ("wrdata_nan_value.txt", "not finite"),
    ("wrdata_scale_mismatch.txt", "scale column 3"),
    ("wrdata_wrong_header.txt", "header names"),
])
def test_wrdata_bad_input_fails(name, message):
    with pytest.raises(SpiceDataError, match=message):
        read_wrdata(CASES / name, ["v(ref)", "v(fb)"])


def test_wrdata_wrong_vector_count_fails():
    with pytest.raises(SpiceDataError, match="expected 6"):
        read_wrdata(CASES / "wrdata_ref_fb.txt", ["v(ref)", "v(fb)", "v(clk)"])
    with pytest.raises(SpiceDataError, match="expected 2"):
        read_wrdata(CASES / "wrdata_ref_fb.txt", ["v(ref)"])


def test_wrdata_repeated_name_fails():
    with pytest.raises(SpiceDataError, match="repeat or clash"):
        read_wrdata(CASES / "wrdata_ref_fb.txt", ["v(ref)", "v(ref)"])


def test_wrdata_single_scale_file_read_as_repeated_fails():
    with pytest.raises(SpiceDataError):
        read_wrdata(CASES / "wrdata_ref_fb_single_scale.txt", ["v(ref)", "v(fb)"])


# name = value

def test_values_file():
    values = read_values(CASES / "values_loop.txt", ["phase_wander_ps", "freq_error_ppm"])
    assert values == {"phase_wander_ps": 12.34, "freq_error_ppm": -3.5, "vctrl_final": 0.925}


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("wrdata_empty.txt", "empty"),
    ("values_garbled.txt", "expected 'name = value'"),
    ("values_infinite.txt", "not finite"),
    ("values_twice.txt", "given twice"),
])
def test_values_bad_input_fails(name, message):
    with pytest.raises(SpiceDataError, match=message):
        read_values(CASES / name)


def test_values_missing_name_fails():
    with pytest.raises(SpiceDataError, match="missing power_mw"):
        read_values(CASES / "values_loop.txt", ["phase_wander_ps", "power_mw"])


def test_values_from_log():
    text = (CASES / "ngspice_log.txt").read_text()
    values = values_from_text(text, ["vmax", "tdelay", "power_mw"])
    assert values == {"vmax": 1.292597, "tdelay": 2.5e-10, "power_mw": 3.6}


def test_values_from_log_missing_or_garbled_fails():
    text = (CASES / "ngspice_log.txt").read_text()
    with pytest.raises(SpiceDataError, match="missing lock_time"):
        values_from_text(text, ["vmax", "lock_time"])
    with pytest.raises(SpiceDataError, match="not a number"):
        values_from_text("tdelay = failed\n", ["tdelay"])
    with pytest.raises(SpiceDataError, match="given twice"):
        values_from_text("x = 1\nx = 2\n", ["x"])


def test_run_deck_returns_the_log_and_fails_on_errors(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    text = run_deck(good, tmp_path / "good.log", tmp_path)
    assert values_from_text(text, ["v(b)"], "good.log")["v(b)"] == pytest.approx(0.5)

    bad = tmp_path / "bad.sp"
    bad.write_text("missing model\nV1 a 0 1\nM1 a a 0 0 nosuchmodel w=1u l=1u\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SpiceDataError):
        run_deck(bad, tmp_path / "bad.log", tmp_path)
