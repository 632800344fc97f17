import json
import math
from pathlib import Path

import numpy as np
import pytest

from armoredring.measure import MeasureError
from benches import model as model_bench
from benches.model import (
    BenchError,
    correction_ratio,
    count_error,
    decay_time,
    edges_per_period,
    per_cycle_phase,
    sample_before,
    trajectory_error_pct,
    turns_frequency_error_ppm,
    worse,
)

PERIOD = 20e-9
CASES = Path(__file__).resolve().parent / "cases"


def clock(frequency, stop, start=0.0):
    return start + np.arange(int((stop - start) * frequency)) / frequency


# clock edges per feedback period

def test_twenty_edges_a_period_at_one_gigahertz():
    clk = clock(1e9, 230e-9, start=0.3e-9)
    fb = 10e-9 + 0.1e-9 + np.arange(11) * PERIOD
    assert list(edges_per_period(clk, fb)) == [20] * 10
    assert count_error(clk, fb, 20) == 0


def test_count_error_sees_a_divider_one_off():
    clk = clock(1e9, 250e-9, start=0.3e-9)
    fb = 10e-9 + 0.1e-9 + np.arange(11) * 21e-9
    assert count_error(clk, fb, 20) == 1


def test_count_error_sees_half_the_clock():
    clk = clock(0.5e9, 230e-9, start=0.3e-9)
    fb = 10e-9 + 0.1e-9 + np.arange(11) * PERIOD
    assert count_error(clk, fb, 20) == 10


def test_one_short_period_is_found_either_way_round():
    clk = clock(1e9, 230e-9, start=0.3e-9)
    fb = 10e-9 + 0.1e-9 + np.arange(11) * PERIOD
    early = fb.copy()
    early[3] -= 2e-9
    assert list(edges_per_period(clk, early))[2:4] == [18, 22]
    assert count_error(clk, early, 20) == 2
    late = fb.copy()
    late[7] += 3e-9
    assert list(edges_per_period(clk, late))[6:8] == [23, 17]
    assert count_error(clk, late, 20) == 3


def test_counting_needs_two_increasing_feedback_edges():
    clk = clock(1e9, 100e-9)
    with pytest.raises(BenchError):
        edges_per_period(clk, [10e-9])
    with pytest.raises(BenchError):
        edges_per_period(clk, [30e-9, 10e-9])
    with pytest.raises(BenchError):
        edges_per_period(clk, [10e-9, math.nan])
    with pytest.raises(MeasureError):
        edges_per_period([5e-9, 2e-9], [0, 10e-9])


# phase per reference cycle

def test_fb_late_reads_positive():
    ref = np.arange(12) * PERIOD + 5e-9
    fb = ref + 150e-12
    _, errors = per_cycle_phase(ref, fb, ref[0], ref[-1])
    np.testing.assert_allclose(errors, 150e-12, atol=1e-16)


def test_fb_early_reads_negative():
    ref = np.arange(12) * PERIOD + 5e-9
    fb = ref - 40e-12
    _, errors = per_cycle_phase(ref, fb, ref[0], ref[-1])
    np.testing.assert_allclose(errors, -40e-12, atol=1e-16)


# model against a run

def test_trajectory_error_known_answer():
    measured = [1e-9, 0.5e-9, 0.1e-9, 0.0]
    model = [1e-9, 0.4e-9, 0.15e-9, 0.0]
    assert trajectory_error_pct(measured, model) == pytest.approx(10.0)


def test_trajectory_error_sees_a_factor_of_two_and_a_sign():
    measured = np.array([1e-9, 0.6e-9, 0.3e-9, 0.1e-9])
    assert trajectory_error_pct(measured, measured / 2) == pytest.approx(50.0)
    assert trajectory_error_pct(measured, -measured) == pytest.approx(200.0)


def test_trajectory_error_takes_the_larger_difference_in_either_place():
    measured = [1e-9, 0.5e-9, 0.2e-9]
    assert trajectory_error_pct(measured, [1e-9, 0.45e-9, 0.32e-9]) == pytest.approx(12.0)
    assert trajectory_error_pct(measured, [1e-9, 0.38e-9, 0.25e-9]) == pytest.approx(12.0)
    assert trajectory_error_pct(measured, [1e-9, 0.62e-9, 0.2e-9]) == pytest.approx(12.0)


def test_trajectory_error_scales_with_a_negative_initial_error():
    measured = [-2e-9, -1e-9, 0.0]
    assert trajectory_error_pct(measured, [-2e-9, -0.9e-9, 0.0]) == pytest.approx(5.0)


def test_trajectory_error_compares_the_common_cycles():
    assert trajectory_error_pct([1e-9, 0.5e-9, 0.0], [1e-9, 0.5e-9]) == pytest.approx(0.0)


def test_trajectory_error_refuses_bad_input():
    with pytest.raises(BenchError):
        trajectory_error_pct([1e-9], [1e-9])
    with pytest.raises(BenchError):
        trajectory_error_pct([0.0, 1e-12], [0.0, 0.0])
    with pytest.raises(BenchError):
        trajectory_error_pct([1e-9, math.nan], [1e-9, 0.0])
    with pytest.raises(BenchError):
        trajectory_error_pct([[1e-9, 0.0]], [[1e-9, 0.0]])
    with pytest.raises(ValueError):
        trajectory_error_pct(["1n", "0"], [1e-9, 0.0])


# correction over ten cycles

LOCK = np.array([0.800, 0.801, 0.802, 0.803, 0.804])
MODEL_LOCK = np.full(5, 0.800)


def test_correction_ratio_known_answer():
    # the offset lifts vctrl by 1.2 mV at its peak against the lock run's drift; the model says 1.0
    offset = LOCK + np.array([0.0, 0.8e-3, 1.2e-3, 0.9e-3, 0.3e-3])
    model_offset = MODEL_LOCK + np.array([0.0, 0.7e-3, 1.0e-3, 0.6e-3, 0.1e-3])
    assert correction_ratio(offset, LOCK, model_offset, MODEL_LOCK) == pytest.approx(1.2)


def test_correction_ratio_of_the_wrong_sign_is_negative():
    offset = LOCK - np.array([0.0, 0.8e-3, 1.2e-3, 0.9e-3, 0.3e-3])
    model_offset = MODEL_LOCK + np.array([0.0, 0.7e-3, 1.0e-3, 0.6e-3, 0.1e-3])
    assert correction_ratio(offset, LOCK, model_offset, MODEL_LOCK) == pytest.approx(-1.2)
    assert correction_ratio(model_offset, MODEL_LOCK, offset, LOCK) == pytest.approx(-1 / 1.2)


def test_correction_ratio_sees_a_factor_of_two():
    model_offset = MODEL_LOCK + np.array([0.0, 0.7e-3, 1.0e-3, 0.6e-3, 0.1e-3])
    doubled = LOCK + 2 * (model_offset - MODEL_LOCK)
    halved = LOCK + 0.5 * (model_offset - MODEL_LOCK)
    assert correction_ratio(doubled, LOCK, model_offset, MODEL_LOCK) == pytest.approx(2.0)
    assert correction_ratio(halved, LOCK, model_offset, MODEL_LOCK) == pytest.approx(0.5)


def test_correction_ratio_takes_the_peak_wherever_it_falls():
    early = LOCK + np.array([0.0, 1.5e-3, 1.0e-3, 0.5e-3, 0.0])
    late = LOCK + np.array([0.0, 0.5e-3, 1.0e-3, 1.5e-3, 0.0])
    model_offset = MODEL_LOCK + np.array([0.0, 0.7e-3, 1.0e-3, 0.6e-3, 0.1e-3])
    assert correction_ratio(early, LOCK, model_offset, MODEL_LOCK) == pytest.approx(1.5)
    assert correction_ratio(late, LOCK, model_offset, MODEL_LOCK) == pytest.approx(1.5)


def test_correction_ratio_refuses_no_prediction_and_bad_input():
    with pytest.raises(BenchError):
        correction_ratio(LOCK + 1e-3, LOCK, MODEL_LOCK, MODEL_LOCK)
    with pytest.raises(BenchError):
        correction_ratio(LOCK, LOCK, MODEL_LOCK[:4], MODEL_LOCK[:4])
    with pytest.raises(BenchError):
        correction_ratio(np.append(LOCK[:4], math.nan), LOCK, LOCK, MODEL_LOCK)
    with pytest.raises(BenchError):
        correction_ratio(LOCK[:1], LOCK[:1], MODEL_LOCK[:1], MODEL_LOCK[:1])


# decay of the envelope

def test_decay_time_of_an_exponential():
    # 1 % of the first error is reached at 200 ns * ln 100 = 921 ns, so the sample at 940 ns
    times = np.arange(400) * PERIOD
    assert decay_time(times, np.exp(-times / 200e-9), 0.01) == pytest.approx(0.94e-6)
    assert decay_time(times, np.exp(-times / 400e-9), 0.01) == pytest.approx(1.86e-6)


def test_decay_time_is_taken_about_the_settled_level():
    times = np.arange(400) * PERIOD
    assert decay_time(times, -3e-12 + 1e-9 * np.exp(-times / 200e-9), 0.01) == pytest.approx(0.94e-6)
    assert decay_time(times, 5e-12 - 1e-9 * np.exp(-times / 200e-9), 0.01) == pytest.approx(0.94e-6)


def test_decay_time_waits_for_the_last_swing_outside():
    times = np.arange(200) * PERIOD
    errors = -1e-9 * np.exp(-times / 200e-9) * np.cos(2 * np.pi * times / 1e-6)
    errors[120] = 0.02e-9
    assert decay_time(times, errors, 0.01) == pytest.approx(121 * PERIOD)


def test_decay_time_is_measured_from_the_first_point():
    times = 3e-6 + np.arange(8) * PERIOD
    assert decay_time(times, [1.0, 0.5, 0.001, 0.0, 0.0, 0.0, 0.0, 0.0], 0.01) == pytest.approx(2 * PERIOD)


def test_decay_time_fails_when_the_error_never_decays():
    times = np.arange(8) * PERIOD
    with pytest.raises(BenchError):
        decay_time(times, [1.0, 0.8, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1], 0.01)
    with pytest.raises(BenchError):
        decay_time(times, np.zeros(8), 0.01)
    with pytest.raises(BenchError):
        decay_time(times[:3], [1.0, 0.0], 0.01)
    with pytest.raises(BenchError):
        decay_time(times, [1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, math.nan], 0.01)


# frequency from the behavioural divider's phase

def test_turns_frequency_error_known_answer():
    t = np.linspace(0, 2e-6, 2001)
    turns = 50e6 * (1 + 37e-6) * t
    assert turns_frequency_error_ppm(t, turns, 1e-6, 2e-6) == pytest.approx(37.0, abs=1e-6)
    assert turns_frequency_error_ppm(t, -turns, 1e-6, 2e-6) < -1e6 * 1.9


def test_turns_frequency_error_refuses_a_window_outside_the_run():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(BenchError):
        turns_frequency_error_ppm(t, t * 50e6, 0.5e-6, 1.5e-6)
    with pytest.raises(BenchError):
        turns_frequency_error_ppm(t, t[:5], 0.1e-6, 0.5e-6)


# picking the worse of two runs

def test_worse_takes_the_larger_magnitude_in_either_order():
    assert worse(3.0, -7.5) == -7.5
    assert worse(-7.5, 3.0) == -7.5
    assert worse(12.0, 4.0) == 12.0
    assert worse(4.0, 12.0) == 12.0


def test_worse_refuses_a_missing_value():
    with pytest.raises(BenchError):
        worse(math.nan, 1.0)
    with pytest.raises(BenchError):
        worse(1.0, math.inf)


def test_sample_before_reads_the_waveform_ahead_of_each_instant():
    t = np.linspace(0, 10e-9, 101)
    v = t * 1e8
    np.testing.assert_allclose(sample_before(t, v, [5e-9, 8e-9], 1e-9), [0.4, 0.7])
    with pytest.raises(BenchError):
        sample_before(t, v, [0.5e-9], 1e-9)


def test_phase_pairs_each_reference_edge_with_the_nearest_fb_edge():
    ref = np.array([0.0, 20e-9, 40e-9, 60e-9])
    fb = np.array([1e-9, 22e-9, 43e-9, 64.5e-9])
    _, errors = per_cycle_phase(ref, fb, 0.0, 60e-9)
    np.testing.assert_allclose(errors, [1e-9, 2e-9, 3e-9, 4.5e-9], atol=1e-18)
    _, errors = per_cycle_phase(ref, fb - 5e-9, 0.0, 60e-9)
    np.testing.assert_allclose(errors, [-4e-9, -3e-9, -2e-9, -0.5e-9], atol=1e-18)


def test_phase_reads_a_cycle_slip_as_a_jump():
    # fb 7.5 % slow: the edge at 30.5 ns is nearest to both 20 and 40 ns
    ref = np.array([0.0, 20e-9, 40e-9])
    fb = np.array([9e-9, 30.5e-9, 52e-9])
    _, errors = per_cycle_phase(ref, fb, 0.0, 40e-9)
    np.testing.assert_allclose(errors, [9e-9, -9.5e-9, -9.5e-9], atol=1e-18)


def test_phase_refuses_garbled_edges():
    ref = np.arange(12) * PERIOD + 5e-9
    with pytest.raises(MeasureError):
        per_cycle_phase(ref[::-1], ref, 0, 1)
    with pytest.raises(BenchError):
        per_cycle_phase(ref, [], ref[0], ref[-1])
    with pytest.raises(BenchError):
        per_cycle_phase(ref, ref, 1.0, 2.0)


def test_loop_window_from_the_locked_limits():
    window = model_bench.loop_window()
    assert window["bw_min_mhz"][0] == 1.4
    assert window["bw_max_mhz"][1] == 2.6
    assert window["pm_min_deg"][0] == 55


def test_loop_misses_in_either_order(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nfigure = "model.bw_min_mhz"\nmin = 1.4\n'
                      '[[spec]]\nname = "b"\nfigure = "model.bw_max_mhz"\nmax = 2.6\n'
                      '[[spec]]\nname = "c"\nfigure = "model.pm_min_deg"\nmin = 55\n'
                      '[[spec]]\nname = "d"\nfigure = "model.pm_min_deg"\nmin = 70\nstretch = true\n')
    window = model_bench.loop_window(limits)
    good = {"bw_min_mhz": 1.7, "bw_max_mhz": 2.2, "pm_min_deg": 58}
    assert model_bench.loop_misses(good, window) == []
    halved = dict(good, bw_min_mhz=0.97)
    assert len(model_bench.loop_misses(halved, window)) == 1
    assert "bw_min_mhz" in model_bench.loop_misses(halved, window)[0]
    both = dict(good, bw_max_mhz=2.9, pm_min_deg=50)
    assert [text.split()[0] for text in model_bench.loop_misses(both, window)] == ["bw_max_mhz", "pm_min_deg"]


def test_loop_window_without_its_rows_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nfigure = "model.bw_min_mhz"\nmin = 1.4\n')
    with pytest.raises(model_bench.BenchError, match="pm_min_deg"):
        model_bench.loop_window(limits)
    with pytest.raises(model_bench.BenchError, match="cannot be read"):
        model_bench.loop_window(tmp_path / "none.toml")


# the model bench's early look at the loop

def partial_params():
    # what blocks.measure holds when the check runs: no ring noise, other table or buffer
    data = json.loads((CASES / "params_tt_025C_1v80.json").read_text())
    for name in ("ring_noise", "bands_other_temp", "ring_supply_gain", "buffer_delay_s_per_v", "supply_transfer"):
        data.pop(name, None)
    return data


def test_early_loop_check_passes_the_measured_loop(capsys):
    check = model_bench.EarlyLoopCheck(model_bench.loop_window())
    assert check(partial_params()) == []
    assert check.misses == []
    assert capsys.readouterr().out == ""


def test_early_loop_check_sees_half_the_pump(capsys):
    data = partial_params()
    data["pump"]["icp_up_a"] = [value / 2 for value in data["pump"]["icp_up_a"]]
    data["pump"]["icp_down_a"] = [value / 2 for value in data["pump"]["icp_down_a"]]
    check = model_bench.EarlyLoopCheck(model_bench.loop_window())
    misses = check(data)
    assert "bw_min_mhz" in [text.split()[0] for text in misses]
    printed = capsys.readouterr().out
    assert "bw_min_mhz = " in printed and "pm_min_deg = " in printed
    full = model_bench.model.loop_figures(model_bench.model.loop_rows(partial_params(), jitter=False))
    halved = float(printed.split("bw_min_mhz = ")[1].split()[0])
    assert halved < 0.8 * full["bw_min_mhz"]


# rows from the logic's own codes

def write_case(folder, cases):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "relock.json").write_text(json.dumps(
        {"cases": {name: {"cold_lock": True, "picks": picks} for name, picks in cases.items()}}))


def interpolated_curves(requests):
    def measure(environ, data, bands, name, beyond=None):
        requests.append((bands, beyond))
        data = dict(data)
        for table, key in (("corner", "bands"), ("other", "bands_other_temp")):
            rows = []
            for row in data[key]:
                if row["band"] in bands.get(table, ()):
                    volts = model_bench.blocks.curve_voltages()
                    row = {"band": row["band"], "vctrl_v": volts,
                           "f_hz": [float(f) for f in np.interp(volts, row["vctrl_v"], row["f_hz"])]}
                rows.append(row)
            data[key] = rows
        return data, 0.0
    return measure


def test_rows_take_the_logic_band_where_the_rule_picks_another(tmp_path, monkeypatch, capsys):
    # At tt_025C_1v80 the logic settles N = 10 in band 11, whose curve holds the window ends
    # alone, where the rule picks band 10.
    params = model_bench.params_module.load(CASES / "params_tt_025C_1v80.json")
    assert model_bench.model.retune(params, 10)[0] == 10
    model_bench.params_module.dump(params, tmp_path / "params.json")
    write_case(tmp_path / "relock", {"corner": {"10": [[11, 8, 0]], "20": [[3, 8, 0]]},
                                     "stale": {"10": [[9, 4, 0]], "20": [[3, 5, 0]]}})
    write_case(tmp_path / "relock_locked", {"corner": {"10": [[9, 13, 0]], "20": [[3, 14, 0]]}})
    figures = {"relock_max_us": 7.0, "gate_error_ppm": 0.0, "gate_open_max_us": 10.0}
    monkeypatch.setattr(model_bench.relock, "relock_figures", lambda path, workdir: figures)
    monkeypatch.setattr(model_bench.relock, "locked_picks",
                        lambda path, workdir: model_bench.relock.case_picks(workdir, "corner"))
    requests = []
    monkeypatch.setattr(model_bench.blocks, "more_curves", interpolated_curves(requests))

    env = {"dir": tmp_path}
    picked = model_bench.logic_picks(env, params, True)
    assert requests == [({"corner": {11}}, {})]
    assert picked["missing"] is None
    rows = model_bench.model.pick_rows(picked["params"], picked["picks"]["corner"])
    assert {row["band"] for row in rows if row["n"] == 10} == {11}
    assert 8 in {row["trim"] for row in rows if row["n"] == 10}

    model_bench.model_figures(env, picked["params"], picked)
    model_bench.relock_figure(env, picked["params"], picked)
    printed = capsys.readouterr().out
    for name in ("bw_min_mhz", "bw_drift_min_mhz", "bw_locked_min_mhz", "pm_locked_min_deg", "rj_rms_ps"):
        assert f"\n{name} = " in printed
    bw_min = float(printed.split("\nbw_min_mhz = ")[1].split()[0])
    assert bw_min == pytest.approx(min(min(row["crossover_hz"], *row["window_crossover_hz"]) for row in rows) / 1e6,
                                   rel=1e-5)
