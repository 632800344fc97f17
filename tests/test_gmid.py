import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import gmid  # noqa: E402

DEVICE = "sky130_fd_pr__nfet_01v8"
LENGTH = 0.15
CORNER = "tt"


def table_row(vds, vgs):
    table = gmid.read_table(gmid.table_path(DEVICE, CORNER, LENGTH))
    for index in range(len(table["vgs"])):
        if abs(table["vds"][index] - vds) < 1e-9 and abs(table["vgs"][index] - vgs) < 1e-9:
            return {column: values[index] for column, values in table.items()}
    raise AssertionError(f"no row at vds {vds}, vgs {vgs}")


def copied_table(tmp_path):
    source = gmid.table_path(DEVICE, CORNER, LENGTH)
    target = gmid.table_path(DEVICE, CORNER, LENGTH, tmp_path)
    shutil.copy(source, target)
    return target


# lookups at table points

@pytest.mark.parametrize("device, length, corner, vds, vgs", [
    ("sky130_fd_pr__nfet_01v8", 0.15, "tt", 0.9, 0.85),
    ("sky130_fd_pr__nfet_01v8_lvt", 1.0, "ss_125C_1v71", 0.3, 0.7),
    ("pfet_01v8", 2.0, "ff", 0.9, 1.2),
])
def test_lookup_at_table_point(device, length, corner, vds, vgs):
    table = gmid.read_table(gmid.table_path(device, corner, length))
    rows = [index for index in range(len(table["vgs"]))
            if abs(table["vds"][index] - vds) < 1e-9 and abs(table["vgs"][index] - vgs) < 1e-9]
    assert len(rows) == 1
    row = {column: values[rows[0]] for column, values in table.items()}

    point = gmid.lookup(device, length, corner, row["gm_id"], vds=vds)
    for column in ("id_w", "ft", "gain", "vgs", "vth", "cgg_w"):
        assert point[column] == pytest.approx(row[column], rel=1e-9), column


def test_lookup_between_points_is_between():
    lower = table_row(0.9, 0.80)
    upper = table_row(0.9, 0.81)
    point = gmid.lookup(DEVICE, LENGTH, CORNER, 0.5 * (lower["gm_id"] + upper["gm_id"]))
    assert 0.80 < point["vgs"] < 0.81
    assert lower["id_w"] < point["id_w"] < upper["id_w"]


def test_width_for_scales_current():
    row = table_row(0.9, 0.9)
    width = gmid.width_for(DEVICE, LENGTH, CORNER, row["gm_id"], 100e-6)
    assert width == pytest.approx(100e-6 / row["id_w"], rel=1e-9)
    assert gmid.width_for(DEVICE, LENGTH, CORNER, row["gm_id"], 200e-6) == pytest.approx(2 * width)


# refusals

@pytest.mark.parametrize("gm_id", [0.1, 60.0])
def test_gm_id_outside_table_raises(gm_id):
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup(DEVICE, LENGTH, CORNER, gm_id)


def test_range_ends_are_accepted_and_beyond_refused():
    low, high = gmid.gm_id_range(DEVICE, LENGTH, CORNER)
    gmid.lookup(DEVICE, LENGTH, CORNER, low)
    gmid.lookup(DEVICE, LENGTH, CORNER, high)
    with pytest.raises(gmid.TableError):
        gmid.lookup(DEVICE, LENGTH, CORNER, low * 0.99)
    with pytest.raises(gmid.TableError):
        gmid.lookup(DEVICE, LENGTH, CORNER, high * 1.01)


@pytest.mark.parametrize("arguments", [
    dict(device=DEVICE, l=0.4, corner=CORNER),
    dict(device="nokit_nfet", l=LENGTH, corner=CORNER),
    dict(device=DEVICE, l=LENGTH, corner="sf"),
    dict(device=DEVICE, l=LENGTH, corner="ss_025C"),
    dict(device=DEVICE, l=LENGTH, corner=CORNER, vds=0.5),
])
def test_point_outside_tables_raises(arguments):
    with pytest.raises(gmid.TableError):
        gmid.lookup(gm_id=10.0, **arguments)


def test_negative_current_raises():
    with pytest.raises(gmid.TableError):
        gmid.width_for(DEVICE, LENGTH, CORNER, 10.0, -1e-6)


# missing or damaged files

def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.lookup(DEVICE, LENGTH, CORNER, 10.0, folder=tmp_path)


def test_copied_table_reads(tmp_path):
    copied_table(tmp_path)
    assert gmid.lookup(DEVICE, LENGTH, CORNER, 10.0, folder=tmp_path) == \
        gmid.lookup(DEVICE, LENGTH, CORNER, 10.0)


@pytest.mark.parametrize("damage", ["number", "short_row", "first_line", "columns", "truncated",
                                    "device", "infinite", "empty"])
def test_damaged_table_raises(tmp_path, damage):
    path = copied_table(tmp_path)
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[50] = lines[50].replace(",", ",x", 1)
    elif damage == "short_row":
        lines[50] = lines[50].rsplit(",", 1)[0]
    elif damage == "first_line":
        lines[0] = "# sizing table"
    elif damage == "columns":
        lines[3] = lines[3].replace("gm_id", "gmid")
    elif damage == "truncated":
        lines = lines[:100]
    elif damage == "device":
        lines[1] = lines[1].replace("l 0.15", "l 0.3")
    elif damage == "infinite":
        fields = lines[50].split(",")
        fields[2] = "inf"
        lines[50] = ",".join(fields)
    elif damage == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.lookup(DEVICE, LENGTH, CORNER, 10.0, folder=tmp_path)


def test_every_table_reads():
    for device, lengths in gmid.LENGTHS.items():
        for corner in gmid.CONDITIONS:
            for length in lengths:
                for vds in gmid.DRAIN_VOLTAGES:
                    low, high = gmid.gm_id_range(device, length, corner, vds)
                    assert 0 < low < 5 < 15 < high


def test_tables_stay_small():
    total = sum(path.stat().st_size for path in gmid.TABLES.glob("*.csv"))
    assert total < 2e6


# physics of the committed tables

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.mark.parametrize("device", list(gmid.LENGTHS))
def test_weak_inversion_below_thermal_limit(device):
    for corner, (_, celsius) in gmid.CONDITIONS.items():
        limit = CHARGE / (BOLTZMANN * (celsius + 273.15))
        for length in gmid.LENGTHS[device]:
            low, high = gmid.gm_id_range(device, length, corner)
            assert 0.6 * limit < high < limit, (corner, length)


@pytest.mark.parametrize("device", list(gmid.LENGTHS))
def test_fast_corner_is_fastest(device):
    # at 1.8 V the pfet's falling threshold offsets its mobility at 125 C,
    # so the order is checked on ft in strong inversion instead of on drive
    for length in gmid.LENGTHS[device]:
        ft = {corner: gmid.lookup(device, length, corner, 5.0)["ft"] for corner in gmid.CONDITIONS}
        assert ft["ff"] > ft["tt"] > ft["ss"], length


@pytest.mark.parametrize("device", list(gmid.LENGTHS))
def test_noise_densities_are_plausible(device):
    for corner, (_, celsius) in gmid.CONDITIONS.items():
        for length in gmid.LENGTHS[device]:
            point = gmid.lookup(device, length, corner, 10.0)
            gm_w = 10.0 * point["id_w"]
            gamma = point["white_w"] / (4 * BOLTZMANN * (celsius + 273.15) * gm_w)
            assert 0.5 < gamma < 3.0, (corner, length, gamma)
            slope = point["flicker_100k_w"] / point["flicker_1m_w"]
            assert 4.0 < slope < 25.0, (corner, length, slope)
