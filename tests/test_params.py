import copy
import json
from pathlib import Path

import pytest

from armoredring.params import ParamsError, dump, load

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "params_typical.json"


@pytest.fixture
def typical():
    return json.loads(TYPICAL.read_text())


def write(path, data):
    path.write_text(json.dumps(data))
    return path


# good file

def test_typical_loads_as_floats():
    params = load(TYPICAL)
    assert params["corner"] == "made_up_typical"
    assert params["source"] == "made-up"
    assert params["generator"].startswith("made-up test input")
    assert params["filter"]["r_ohm"] == 14e3
    assert params["pump"]["icp_up_a"][0] == pytest.approx(27.4e-6)
    assert params["pump"]["icp_up_a"][31] / params["pump"]["icp_up_a"][0] == pytest.approx(3.037, rel=1e-4)
    assert len(params["bands"]) == 16
    assert params["ring_noise"]["band"] == 2
    assert isinstance(params["ref_hz"], float)


def test_dump_round_trip(tmp_path):
    params = load(TYPICAL)
    dump(params, tmp_path / "copy.json")
    assert load(tmp_path / "copy.json") == params


def test_dump_refuses_a_bad_dictionary(tmp_path, typical):
    del typical["pfd"]
    with pytest.raises(ParamsError, match="pfd"):
        dump(typical, tmp_path / "bad.json")
    assert not (tmp_path / "bad.json").exists()


# broken files

def test_missing_file(tmp_path):
    with pytest.raises(ParamsError, match="nothere.json"):
        load(tmp_path / "nothere.json")


@pytest.mark.parametrize("name", ["params_garbled.json", "params_truncated.json"])
def test_garbled_or_truncated_file(name):
    with pytest.raises(ParamsError, match="not valid JSON"):
        load(CASES / name)


def test_empty_file(tmp_path):
    (tmp_path / "empty.json").write_text("")
    with pytest.raises(ParamsError, match="not valid JSON"):
        load(tmp_path / "empty.json")


def test_not_an_object(tmp_path):
    with pytest.raises(ParamsError, match="must be an object"):
        load(write(tmp_path / "list.json", [1, 2]))


# broken keys and values

def drop(data, *keys):
    target = data
    for key in keys[:-1]:
        target = target[key]
    del target[keys[-1]]


def put(data, value, *keys):
    target = data
    for key in keys[:-1]:
        target = target[key]
    target[keys[-1]] = value


MISSING = [
    ("generator",), ("bands",), ("ring_noise",), ("pump", "icp_down_a"), ("filter", "c2_f"),
    ("pfd", "reset_pulse_s"), ("ring_noise", "isf_dc"),
]


@pytest.mark.parametrize("keys", MISSING, ids=lambda keys: ".".join(keys))
def test_missing_key(tmp_path, typical, keys):
    drop(typical, *keys)
    with pytest.raises(ParamsError, match=keys[-1]):
        load(write(tmp_path / "p.json", typical))


BAD_VALUES = [
    (("filter", "r_ohm"), "14k", "filter.r_ohm"),
    (("filter", "c1_f"), -21e-12, "filter.c1_f"),
    (("filter", "c2_f"), 0, "filter.c2_f"),
    (("vdd_v",), True, "vdd_v"),
    (("ref_hz",), None, "ref_hz"),
    (("source",), "measured", "source"),
    (("corner",), "", "corner"),
    (("window_v",), [1.25, 0.6], "window_v"),
    (("window_v",), [0.6], "window_v"),
    (("preset_levels_v",), [0.93, 0.6, 1.25], "preset_levels_v"),
    (("pump", "icp_up_a"), [27e-6] * 31, "pump.icp_up_a"),
    (("pump", "mismatch_pct"), -1.0, "pump.mismatch_pct"),
    (("pump", "noise_white_a2_hz"), 0.0, "pump.noise_white_a2_hz"),
    (("pump", "pulse_ratio_down"), 0.0, "pump.pulse_ratio_down"),
    (("pump", "pulse_ratio_up"), "0.98", "pump.pulse_ratio_up"),
    (("ring_noise", "band"), 2.0, "ring_noise.band"),
    (("ring_noise", "band"), 16, "ring_noise.band"),
    (("ring_noise", "qmax_c"), 0.0, "ring_noise.qmax_c"),
    (("bands",), [], "bands"),
    (("bands_other_temp",), "none", "bands_other_temp"),
]


@pytest.mark.parametrize("keys, value, name", BAD_VALUES, ids=[case[2] + "-" + repr(case[1])[:12] for case in BAD_VALUES])
def test_bad_value(tmp_path, typical, keys, value, name):
    put(typical, value, *keys)
    with pytest.raises(ParamsError, match=name.replace(".", r"\.")):
        load(write(tmp_path / "p.json", typical))


def test_other_temperature_is_the_far_end(tmp_path, typical):
    typical["other_temp_c"] = -40.0
    with pytest.raises(ParamsError, match="other_temp_c is -40.0"):
        load(write(tmp_path / "cold.json", typical))
    typical["temp_c"], typical["other_temp_c"] = 125.0, -40.0
    assert load(write(tmp_path / "hot.json", typical))["other_temp_c"] == -40.0


def test_non_finite_value(tmp_path):
    text = TYPICAL.read_text().replace('"temp_c": 25.0', '"temp_c": NaN', 1)
    (tmp_path / "p.json").write_text(text)
    with pytest.raises(ParamsError, match="temp_c is not finite"):
        load(tmp_path / "p.json")


def test_unknown_key(tmp_path, typical):
    typical["filter"]["r2_ohm"] = 1e3
    with pytest.raises(ParamsError, match="unknown keys r2_ohm"):
        load(write(tmp_path / "p.json", typical))


def test_band_tables(tmp_path, typical):
    cases = []

    swapped = copy.deepcopy(typical)
    swapped["bands"][3]["band"] = 4
    cases.append((swapped, r"bands\[3\]\.band"))

    falling = copy.deepcopy(typical)
    falling["bands"][5]["f_hz"][3] = falling["bands"][5]["f_hz"][2]
    cases.append((falling, r"bands\[5\]\.f_hz must rise"))

    unsorted = copy.deepcopy(typical)
    table = unsorted["bands_other_temp"][7]["vctrl_v"]
    table[1], table[2] = table[2], table[1]
    cases.append((unsorted, r"bands_other_temp\[7\]\.vctrl_v must be strictly ascending"))

    short = copy.deepcopy(typical)
    short["bands"][9]["f_hz"].pop()
    cases.append((short, r"bands\[9\]\.f_hz must hold 14"))

    narrow = copy.deepcopy(typical)
    narrow["bands"][0]["vctrl_v"] = narrow["bands"][0]["vctrl_v"][1:]
    narrow["bands"][0]["f_hz"] = narrow["bands"][0]["f_hz"][1:]
    cases.append((narrow, r"bands\[0\]\.vctrl_v .* misses the window ends"))

    for i, (data, message) in enumerate(cases):
        with pytest.raises(ParamsError, match=message):
            load(write(tmp_path / f"p{i}.json", data))


# optional supply transfer

TRANSFER = {
    "ring": {"delay_s_per_v": 1.5e-13, "ramp_per_v": -0.02, "rate_s2_per_v": 2e-21,
             "poles": [[-1.2e-9, 3e-9], [-6e-10, 2e-8]]},
    "buffer": {"delay_s_per_v": 2e-11, "ramp_per_v": 0, "rate_s2_per_v": 0, "poles": [[-1.5e-11, 8e-9]]},
}


def test_supply_transfer_is_optional_and_loads(tmp_path, typical):
    assert "supply_transfer" not in load(TYPICAL)
    typical["supply_transfer"] = copy.deepcopy(TRANSFER)
    params = load(write(tmp_path / "p.json", typical))
    assert params["supply_transfer"]["ring"]["poles"][1] == [-6e-10, 2e-8]
    assert params["supply_transfer"]["buffer"]["ramp_per_v"] == 0.0


@pytest.mark.parametrize("change, name", [
    (lambda t: t.pop("buffer"), "lacks buffer"),
    (lambda t: t["ring"].pop("poles"), "lacks poles"),
    (lambda t: t["ring"]["poles"].append([1e-9]), r"poles\[2\] must hold 2"),
    (lambda t: t["ring"]["poles"][0].__setitem__(1, -3e-9), "time constant must be positive"),
    (lambda t: t["buffer"].__setitem__("delay_s_per_v", "20 ps"), "must be a number"),
    (lambda t: t["ring"].__setitem__("gain", 0.7), "unknown keys gain"),
])
def test_bad_supply_transfer(tmp_path, typical, change, name):
    transfer = copy.deepcopy(TRANSFER)
    change(transfer)
    typical["supply_transfer"] = transfer
    with pytest.raises(ParamsError, match=name):
        load(write(tmp_path / "p.json", typical))
