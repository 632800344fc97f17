import math

import numpy as np
import pytest

from armoredring.measure import (
    MeasureError,
    NotSettled,
    average_power_mw,
    crossings,
    edges_in,
    frequency,
    frequency_error_ppm,
    period_stats,
    phase_error_ps,
    phase_wander_ps,
    settle_ratio,
    settled_frequency,
    step_lag,
    worst,
)


def uneven_time(stop, mean_step, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=int(2 * stop / mean_step)) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# crossings

def test_crossings_of_unevenly_sampled_sine():
    f, phase = 100e6, 0.3
    t = uneven_time(10 / f, 1 / f / 200, seed=1)
    v = np.sin(2 * np.pi * f * t + phase)

    # sin crosses 0.5 upward at pi/6 and downward at 5 pi/6
    cycles = np.arange(10)
    rising = (np.pi / 6 - phase) / (2 * np.pi * f) + cycles / f
    falling = (5 * np.pi / 6 - phase) / (2 * np.pi * f) + cycles / f

    np.testing.assert_allclose(crossings(t, v, 0.5, "rising"), rising, rtol=0, atol=2e-12)
    np.testing.assert_allclose(crossings(t, v, 0.5, "falling"), falling, rtol=0, atol=2e-12)


def test_crossings_interpolate_linearly():
    t = [0.0, 1.0, 2.0, 4.0]
    v = [0.0, 1.0, 3.0, -1.0]
    np.testing.assert_allclose(crossings(t, v, 2.0, "rising"), [1.5])
    np.testing.assert_allclose(crossings(t, v, 2.0, "falling"), [2.5])


def test_crossings_touching_level_counts_once_each_way():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 1.0, 0.0]
    np.testing.assert_array_equal(crossings(t, v, 1.0, "rising"), [1.0])
    np.testing.assert_array_equal(crossings(t, v, 1.0, "falling"), [1.0])


@pytest.mark.parametrize("t, v, edge, message", [
    ([0, 1, 2], [0, 1, 0], "rise", "edge must be"),
    ([0, 1, 2], [0, 1], "rising", "3 samples but value has 2"),
    ([0, 1, 1], [0, 1, 0], "rising", "strictly increasing"),
    ([0, 2, 1], [0, 1, 0], "falling", "strictly increasing"),
    ([0, 1, 2], [0, math.nan, 0], "rising", "non-finite"),
])
def test_crossings_bad_input_fails(t, v, edge, message):
    with pytest.raises(MeasureError, match=message):
        crossings(t, v, 0.5, edge)


# frequency

def test_frequency_and_periods():
    edges = [0.0, 1e-9, 3e-9, 6e-9]
    assert frequency(edges) == pytest.approx(3 / 6e-9, rel=1e-12)
    stats = period_stats(edges)
    assert stats.count == 3
    assert stats.mean == pytest.approx(2e-9, rel=1e-12)
    assert stats.minimum == pytest.approx(1e-9, rel=1e-12)
    assert stats.maximum == pytest.approx(3e-9, rel=1e-12)
    assert stats.peak_to_peak == pytest.approx(2e-9, rel=1e-12)


def edge_train(start, count, hz):
    return start + np.arange(count) / hz


@pytest.mark.parametrize("ppm", [150.0, -150.0])
def test_frequency_error_sign_and_scale(ppm):
    # 900 MHz before the window, so an unwindowed mean would be far off
    early = edge_train(0.0, 900, 900e6)
    locked = edge_train(1.0003e-6, 2000, 1e9 * (1 + ppm * 1e-6))
    edges = np.concatenate((early, locked))
    error = frequency_error_ppm(edges, 1e9, 1.0001e-6, 3.1e-6)
    assert error == pytest.approx(ppm, abs=0.01)


def test_frequency_error_needs_two_edges():
    edges = edge_train(0.0, 10, 1e9)
    with pytest.raises(MeasureError, match="1 edges"):
        frequency_error_ppm(edges, 1e9, 2.5e-9, 3.5e-9)
    with pytest.raises(MeasureError, match="empty window"):
        frequency_error_ppm(edges, 1e9, 5e-9, 5e-9)


def test_edges_in_window_is_inclusive():
    np.testing.assert_array_equal(edges_in([1.0, 2.0, 3.0, 4.0], 2.0, 3.0), [2.0, 3.0])


# phase

def reference_and_feedback(offset_ps, wander_ps):
    ref = edge_train(3e-9, 100, 50e6)
    cycle = np.arange(ref.size)
    # eight reference cycles per wander period, so samples land on both peaks
    late = offset_ps + 0.5 * wander_ps * np.sin(2 * np.pi * cycle / 8)
    return ref, ref + late * 1e-12


def test_phase_wander_late_feedback():
    ref, fb = reference_and_feedback(7.0, 12.0)
    start, stop = ref[10] - 1e-9, ref[89] + 1e-9

    assert phase_wander_ps(ref, fb, start, stop) == pytest.approx(12.0, abs=1e-6)
    error = phase_error_ps(ref, fb, start, stop)
    assert error.times.size == 80
    assert error.mean_ps == pytest.approx(7.0, abs=1e-6)
    assert error.peak_to_peak_ps == pytest.approx(12.0, abs=1e-6)
    assert error.error_ps.max() == pytest.approx(13.0, abs=1e-6)


def test_phase_error_early_feedback_is_negative():
    ref, fb = reference_and_feedback(-7.0, 0.0)
    error = phase_error_ps(ref, fb, ref[0], ref[-1])
    np.testing.assert_allclose(error.error_ps, -7.0, atol=1e-6)


def test_phase_error_large_offsets_pair_with_nearest_edge():
    ref = edge_train(0.0, 20, 50e6)
    fb = np.concatenate((ref[:10] + 1e-9, ref[10:] - 9e-9))
    error = phase_error_ps(ref, fb, ref[0], ref[-1])
    np.testing.assert_allclose(error.error_ps, [1000.0] * 10 + [-9000.0] * 10, atol=1e-6)


def test_phase_error_missing_feedback_edge_fails():
    ref, fb = reference_and_feedback(7.0, 12.0)
    fb = np.delete(fb, 40)
    with pytest.raises(MeasureError, match="no feedback edge within half a period"):
        phase_wander_ps(ref, fb, ref[10], ref[89])


def test_phase_error_empty_window_fails():
    ref, fb = reference_and_feedback(7.0, 0.0)
    with pytest.raises(MeasureError, match="no reference edge"):
        phase_error_ps(ref, fb, ref[5] + 1e-9, ref[6] - 1e-9)


# power

def test_power_of_constant_supply_current():
    t = uneven_time(10e-9, 20e-12, seed=2)
    drawn = np.full(t.size, 2e-3)
    assert average_power_mw(t, -drawn, 1.8, 1e-9, 9e-9) == pytest.approx(3.6, rel=1e-9)
    assert average_power_mw(t, drawn, 1.8, 1e-9, 9e-9, convention="load") == pytest.approx(3.6, rel=1e-9)
    assert average_power_mw(t, drawn, 1.8, 1e-9, 9e-9) == pytest.approx(-3.6, rel=1e-9)


def test_power_of_ramp_on_crowded_steps():
    # steps ten times denser in the first half, so a plain sample mean reads low
    t = np.unique(np.concatenate((np.linspace(0, 5e-9, 501), np.linspace(5e-9, 10e-9, 51))))
    current = -4e-3 * t / 10e-9
    assert average_power_mw(t, current, 1.8, 2.5e-9, 7.5e-9) == pytest.approx(3.6, rel=1e-9)
    assert average_power_mw(t, current, 1.8, 0.0, 5e-9) == pytest.approx(1.8, rel=1e-9)


def test_power_with_supply_waveform():
    t = uneven_time(10e-9, 20e-12, seed=3)
    vdd = 1.7 + 0.2 * t / t[-1]
    current = np.full(t.size, -2e-3)
    middle = 0.5 * t[-1]
    assert average_power_mw(t, current, vdd, middle - 4e-9, middle + 4e-9) == pytest.approx(3.6, rel=1e-9)


def test_power_supply_waveform_of_wrong_length_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="supply has 100 samples"):
        average_power_mw(t, np.full(t.size, -2e-3), np.full(100, 1.8), 1e-9, 9e-9)


@pytest.mark.parametrize("start, stop, convention, message", [
    (1e-9, 11e-9, "source", "leaves the run"),
    (5e-9, 5e-9, "source", "empty window"),
    (1e-9, 9e-9, "sink", "convention must be"),
])
def test_power_bad_input_fails(start, stop, convention, message):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match=message):
        average_power_mw(t, np.full(t.size, -2e-3), 1.8, start, stop, convention=convention)


# worst case

def test_worst_largest_magnitude_in_either_order():
    assert worst({"tt": 3.0, "ss": -5.0}) == ("ss", -5.0)
    assert worst({"tt": -5.0, "ss": 3.0}) == ("tt", -5.0)


def test_worst_with_key_in_either_order():
    assert worst({"ff": 1.2, "ss": 0.7}, key=lambda value: -value) == ("ss", 0.7)
    assert worst({"ss": 0.7, "ff": 1.2}, key=lambda value: -value) == ("ss", 0.7)
    assert worst([2.0, 9.0, 4.0], key=lambda value: value) == (1, 9.0)
    assert worst([9.0, 2.0, 4.0], key=lambda value: value) == (0, 9.0)


def test_worst_bad_input_fails():
    with pytest.raises(MeasureError, match="worst of nothing"):
        worst({})
    with pytest.raises(MeasureError, match="not finite"):
        worst({"tt": 1.0, "ss": math.nan})


def lagged_train(f_before, f_after, step_s, lag_s, stop_s):
    """Rising edges of an oscillator whose frequency jumps lag_s after step_s."""
    t = np.linspace(0, stop_s, 400001)
    f = np.where(t < step_s + lag_s, f_before, f_after)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


@pytest.mark.parametrize("f_before, f_after", [(0.98e9, 1.02e9), (1.02e9, 0.98e9)])
def test_step_lag_of_delayed_frequency_step(f_before, f_after):
    edges = lagged_train(f_before, f_after, 80e-9, 6.5e-9, 200e-9)
    lag = step_lag(edges, 80e-9, (30e-9, 79e-9), (110e-9, 200e-9))
    assert lag == pytest.approx(6.5e-9, abs=0.05e-9)


def test_step_lag_of_prompt_step_is_zero_and_early_step_negative():
    edges = lagged_train(0.98e9, 1.02e9, 80e-9, 0.0, 200e-9)
    assert step_lag(edges, 80e-9, (30e-9, 79e-9), (110e-9, 200e-9)) == pytest.approx(0, abs=0.05e-9)
    assert step_lag(edges, 83e-9, (30e-9, 79e-9), (110e-9, 200e-9)) == pytest.approx(-3e-9, abs=0.05e-9)


def test_step_lag_without_a_step_fails():
    edges = lagged_train(1e9, 1e9, 80e-9, 6.5e-9, 200e-9)
    with pytest.raises(MeasureError, match="too little"):
        step_lag(edges, 80e-9, (30e-9, 79e-9), (110e-9, 200e-9))


def test_step_lag_with_empty_window_fails():
    edges = lagged_train(0.98e9, 1.02e9, 80e-9, 6.5e-9, 200e-9)
    with pytest.raises(MeasureError, match="after the step"):
        step_lag(edges, 80e-9, (30e-9, 79e-9), (210e-9, 260e-9))


# settled frequency

def settling_edges(f_final, start_error, tau, stop):
    """Rising edges of an oscillator whose frequency settles as f_final (1 + start_error exp(-t / tau))."""
    t = np.linspace(0, stop, 400001)
    phase = f_final * (t + start_error * tau * (1 - np.exp(-t / tau)))
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, t)


def test_settle_ratio_of_one_time_constant():
    x = math.exp(-1)
    assert settle_ratio(5e-9, 5e-9) == pytest.approx(x / (1 - x))
    assert settle_ratio(10e-9, 5e-9) < settle_ratio(5e-9, 5e-9)


@pytest.mark.parametrize("start_error", [-3e-3, 3e-3])
def test_settled_frequency_reads_the_final_value(start_error):
    f, tau = 1.3e9, 4e-9
    edges = settling_edges(f, start_error, tau, 40e-9)
    reading = settled_frequency(edges, 20e-9, 40e-9, tau, 1e-5)
    assert reading.value == pytest.approx(f, rel=1e-5)
    assert reading.residual <= 1e-5

    # the halves move toward the final value from the side it started on
    assert np.sign(reading.first - reading.second) == np.sign(start_error)


@pytest.mark.parametrize("start_error", [-3e-3, 3e-3])
def test_settled_frequency_fails_a_trace_stopped_early(start_error):
    f, tau = 1.3e9, 4e-9
    edges = settling_edges(f, start_error, tau, 12e-9)
    with pytest.raises(NotSettled, match="still moving"):
        settled_frequency(edges, 4e-9, 12e-9, tau, 1e-5)


def test_settled_frequency_never_passes_low():
    f, tau, tolerance = 500e6, 5e-9, 1e-4
    edges = settling_edges(f, -5e-3, tau, 80e-9)
    passed = 0
    for start in np.arange(2e-9, 40e-9, 2e-9):
        for window in (12e-9, 20e-9, 30e-9):
            try:
                reading = settled_frequency(edges, start, start + window, tau, tolerance)
            except NotSettled:
                continue
            passed += 1
            assert f * (1 - tolerance) <= reading.value <= f * (1 + 1e-9)
    assert 0 < passed < 60


def test_settled_frequency_of_a_steady_train():
    edges = np.arange(1, 40) * 1e-9
    reading = settled_frequency(edges, 5e-9, 35e-9, 5e-9, 1e-6)
    assert reading.value == pytest.approx(1e9, rel=1e-12)
    assert reading.residual == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("edges, start, stop, tau, tolerance, message", [
    (np.arange(1, 10) * 1e-9, 1e-9, 4.5e-9, 5e-9, 1e-4, "need three"),
    (np.arange(1, 40) * 1e-9, 5e-9, 5e-9, 5e-9, 1e-4, "empty window"),
    (np.arange(1, 40) * 1e-9, 5e-9, 35e-9, 0.0, 1e-4, "must be positive"),
    (np.arange(1, 40) * 1e-9, 5e-9, 35e-9, 5e-9, 0.0, "tolerance must be positive"),
    ([3e-9, 2e-9, 4e-9, 5e-9], 1e-9, 5e-9, 5e-9, 1e-4, "strictly increasing"),
])
def test_settled_frequency_refuses_bad_input(edges, start, stop, tau, tolerance, message):
    with pytest.raises(MeasureError, match=message):
        settled_frequency(edges, start, stop, tau, tolerance)
