import itertools
import json
import sys
from pathlib import Path

import pytest

from armoredring import relock
from armoredring.params import ParamsError, load
from armoredring.relock import PERIOD_PS, RelockMeter, every_pair

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))


# walk through every change of N

def test_walk_makes_every_change_once():
    walk = every_pair()
    changes = list(zip(walk, walk[1:]))
    assert walk[0] == 20
    assert len(changes) == 110
    assert sorted(changes) == sorted(itertools.permutations(range(10, 21), 2))


# relock meter on a scripted loop

class ScriptedLoop:
    def __init__(self):
        self.n = 20
        self.phase_error_s = 0.0
        self.frequency_error_ppm = 0.0


class ScriptedPlant:
    def __init__(self):
        self.period = 0
        self.loop = ScriptedLoop()
        self.controls = {"loop_en": 1}
        self.watchers = []

    def step(self, phase_s, ppm, n=20, loop_en=1):
        self.period += 1
        self.loop.phase_error_s, self.loop.frequency_error_ppm, self.loop.n = phase_s, ppm, n
        self.controls = {"loop_en": loop_en}
        for watch in self.watchers:
            watch(self)


# The write lands in period 0, and the state that the meter reads after period p is the
# loop's at its end, so k bad periods after the write give a relock of k + 1 periods.
def settle(plant, steps):
    for phase_s, ppm, count in steps:
        for _ in range(count):
            plant.step(phase_s, ppm)


def test_meter_counts_from_the_write_to_the_last_bad_period():
    plant = ScriptedPlant()
    meter = RelockMeter(plant)
    meter.arm(20)
    settle(plant, [(1e-9, 5000, 100), (5e-12, 10, 50), (-25e-12, 10, 1), (5e-12, 10, 200)])
    # the late excursion in period 151 ends the relock there
    assert meter.microseconds() == pytest.approx(152 * PERIOD_PS * 1e-6)


def test_meter_reads_both_signs_and_both_limits():
    for phase_s, ppm in ((-21e-12, 0.0), (21e-12, 0.0), (0.0, -101.0), (0.0, 101.0)):
        plant = ScriptedPlant()
        meter = RelockMeter(plant)
        meter.arm(20)
        settle(plant, [(phase_s, ppm, 40), (0.0, 0.0, 10)])
        assert meter.microseconds() == pytest.approx(41 * 0.02)


def test_meter_needs_the_new_divider_and_a_closed_loop():
    plant = ScriptedPlant()
    meter = RelockMeter(plant)
    meter.arm(12)
    settle(plant, [(0.0, 0.0, 30)])
    assert meter.microseconds() == pytest.approx(31 * 0.02)
    plant.step(0.0, 0.0, n=12, loop_en=0)
    plant.step(0.0, 0.0, n=12)
    assert meter.microseconds() == pytest.approx(32 * 0.02)


# inputs that must fail before any simulation

def test_relock_fails_on_a_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(ParamsError):
        relock.relock_max_us(tmp_path / "absent.json", tmp_path / "run")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"corner": "tt_025C_1v80"}))
    with pytest.raises(ParamsError):
        relock.relock_max_us(garbled, tmp_path / "run")
    assert relock.main([str(garbled), str(tmp_path / "run")]) == 1


def test_logic_bench_fails_on_a_missing_parameter_file(tmp_path, monkeypatch):
    import logic

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([str(tmp_path / "absent.json")]) == 1


# codes the RTL settled on

def write_picks(folder, picks):
    (folder / "relock.json").write_text(json.dumps({"cases": {"corner": {"picks": picks}}}))


def test_picks_read_back_by_n(tmp_path):
    write_picks(tmp_path, {"10": [[8, 7, 0], [8, 7, 0]], "20": [[2, 8, 1]]})
    assert relock.rtl_picks(tmp_path) == {10: (8, 7, 0), 20: (2, 8, 1)}


def test_picks_that_disagree_fail(tmp_path):
    write_picks(tmp_path, {"12": [[7, 8, 0], [7, 9, 0]]})
    with pytest.raises(relock.RelockError):
        relock.rtl_picks(tmp_path)
    with pytest.raises(OSError):
        relock.rtl_picks(tmp_path / "absent")


# figures over every case

def sweep_case(times, **extra):
    return {"cold_lock": True, "relock_us": times, "unknown_outputs": 0, "gate_error_ppm": 0.5,
            "gate_open_us": [], "gate_never_opened": [], **extra}


def test_summary_takes_the_worst_of_every_case():
    results = {"cases": {
        "corner": sweep_case({"10->11": 7.0}),
        "stale": sweep_case({"11->10": 9.0}),
        "search": sweep_case({"20->12": 12.5}, short_counts={"12": 2, "13": 0},
                             cal_fail={"13": "cal_fail; bands holding 650 MHz: none"}),
        "timeout": sweep_case({"10->12 x1.03": 13.0}, short_counts={"10->12 x1.03": 3}),
    }}
    figures = relock.summary(results)
    assert figures["relock_max_us"] == 13.0
    assert figures["cases"] == {"corner": 7.0, "stale": 9.0, "search": 12.5, "timeout": 13.0}
    notes = "\n".join(figures["notes"])
    assert "search: no search at 13" in notes and "13 left out, cal_fail" in notes


def test_summary_needs_every_case():
    results = {"cases": {"corner": sweep_case({"10->11": 7.0}), "stale": sweep_case({"11->10": 9.0})}}
    with pytest.raises(relock.RelockError, match="search"):
        relock.summary(results)


def test_misleading_table_slows_one_band_and_speeds_the_other(typical_params):
    misled = relock.misleading_table(typical_params, 5, 3)
    for band, factor in ((5, 0.8), (3, 1.3), (4, 1.0)):
        assert misled["bands_other_temp"][band]["f_hz"][0] == pytest.approx(
            factor * typical_params["bands"][band]["f_hz"][0])
    assert misled["bands"] == typical_params["bands"]


@pytest.fixture
def typical_params():
    from armoredring.params import load

    return load(ROOT / "tests" / "cases" / "params_tt_025C_1v80.json")
def test_case_picks_keep_every_code_by_case(tmp_path):
    (tmp_path / "relock.json").write_text(json.dumps({"cases": {
        "stale": {"cold_lock": True, "picks": {"12": [[7, 8, 0], [7, 9, 0], [7, 8, 0]]}},
        "corner": {"cold_lock": False}}}))
    assert relock.case_picks(tmp_path, "stale") == {12: {(7, 8, 0), (7, 9, 0)}}
    with pytest.raises(relock.RelockError, match="never locked"):
        relock.case_picks(tmp_path, "corner")
    with pytest.raises(relock.RelockError, match="no case"):
        relock.case_picks(tmp_path, "locked")


# trim codes that the RTL gives for a count span

def test_trim_for_span_follows_the_design_rule():
    from armoredring import model

    thresholds = relock.trim_thresholds()
    assert len(thresholds) == 31
    for n in (10, 15, 20):
        for span in range(40, 140, 7):
            kvco = span / model.COUNT_S / 0.65
            assert abs(relock.trim_for_span(n, span, thresholds) - model.trim_code(n, kvco)) <= 1
    assert relock.trim_for_span(20, 0, thresholds) == 31
    assert relock.trim_for_span(10, 400, thresholds) == 0


def test_count_trims_cover_both_readings_of_each_end():
    params = load(ROOT / "tests" / "cases" / "params_tt_025C_1v80.json")
    codes = relock.count_trims(params, 10, 11, "corner")
    assert 8 in codes and 1 <= len(codes) <= 3
    widened, apart = relock.with_rounding(params, {10: {(11, 8, 0)}, 20: {(3, 30, 0)}}, "corner")
    assert widened[10] == {(11, code, 0) for code in codes}
    assert [entry[:3] for entry in apart] == [(20, 3, 30)]
