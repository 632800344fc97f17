import math

import numpy as np
import pytest

from armoredring.isf import (
    IsfError,
    edge_delays,
    fit_white_flicker,
    fm_numerator,
    isf_from_shifts,
    isf_stats,
    kick_phases,
    kick_shifts,
    leaf_generators,
    numerator,
    periodic_interp,
    phase_noise_dbc,
    tuning_gains,
)

PERIOD = 1e-9


def train(count=60, start=0.3e-9):
    return start + PERIOD * np.arange(count)


# edge trains

def test_delays_of_a_train_moved_by_a_known_amount():
    reference = train()
    perturbed = reference.copy()
    perturbed[20:] += 3e-12
    times, delays = edge_delays(reference, perturbed, PERIOD)
    np.testing.assert_allclose(times, reference)
    np.testing.assert_allclose(delays[:20], 0, atol=1e-20)
    np.testing.assert_allclose(delays[20:], 3e-12, rtol=1e-9)


def test_delays_change_sign_with_the_order_of_the_trains():
    reference = train()
    perturbed = reference + 2e-12
    assert edge_delays(reference, perturbed, PERIOD)[1].mean() == pytest.approx(2e-12)
    assert edge_delays(perturbed, reference, PERIOD)[1].mean() == pytest.approx(-2e-12)


def test_delays_allow_a_run_that_ends_one_edge_early():
    reference = train()
    times, delays = edge_delays(reference, reference[:-1] - 1e-12, PERIOD)
    assert times.size == reference.size - 1
    np.testing.assert_allclose(delays, -1e-12)


def test_delays_fail_on_a_missing_edge():
    reference = train()
    with pytest.raises(IsfError):
        edge_delays(reference, np.delete(reference, 30), PERIOD)


@pytest.mark.parametrize("bad", [np.array([1e-9, 0.5e-9, 2e-9]), np.array([1e-9, np.nan, 2e-9]), np.array([1e-9])])
def test_delays_fail_on_garbled_edges(bad):
    with pytest.raises(IsfError):
        edge_delays(train(), bad, PERIOD)


def test_kick_phases_against_rising_edges():
    rising = train()
    kicks = rising[[5, 9, 14]] + np.array([0.1, 0.55, 0.9]) * PERIOD
    np.testing.assert_allclose(kick_phases(rising, kicks), [0.1, 0.55, 0.9], rtol=1e-9)


def test_kick_phases_fail_outside_the_edges():
    rising = train(10)
    with pytest.raises(IsfError):
        kick_phases(rising, [rising[-1] + 0.2 * PERIOD])
    with pytest.raises(IsfError):
        kick_phases(rising, [])


def stepped(steps, kicks, times, settle_spread=()):
    delays = np.zeros_like(times)
    for step, kick in zip(steps, kicks):
        delays[times > kick] += step
    for kick, wobble in settle_spread:
        inside = np.flatnonzero(times > kick + 2.5 * PERIOD)[:1]
        delays[inside] += wobble
    return delays


def test_kick_shifts_recover_known_steps_with_their_signs():
    times = np.sort(np.concatenate((train(80), train(80) + PERIOD / 2)))
    kicks = 5e-9 + np.array([0, 4, 8, 12]) * PERIOD + np.array([0.2, 0.7, 0.4, 0.9]) * PERIOD
    steps = np.array([1.5e-12, -0.8e-12, 0.0, 2.2e-12])
    shifts, spread = kick_shifts(times, stepped(steps, kicks, times), kicks, 2 * PERIOD, 0.25 * PERIOD)
    np.testing.assert_allclose(shifts, steps, atol=1e-20)
    assert spread == pytest.approx(0, abs=1e-20)


def test_kick_spread_is_the_worst_window_in_either_order():
    times = np.sort(np.concatenate((train(80), train(80) + PERIOD / 2)))
    kicks = 5e-9 + np.array([0, 4, 8]) * PERIOD
    steps = np.zeros(3)
    first = stepped(steps, kicks, times, [(kicks[0], 0.3e-12), (kicks[2], 0.1e-12)])
    second = stepped(steps, kicks, times, [(kicks[0], 0.1e-12), (kicks[2], 0.3e-12)])
    assert kick_shifts(times, first, kicks, 2 * PERIOD, 0.25 * PERIOD)[1] == pytest.approx(0.3e-12)
    assert kick_shifts(times, second, kicks, 2 * PERIOD, 0.25 * PERIOD)[1] == pytest.approx(0.3e-12)


def test_kick_shifts_fail_without_settled_edges():
    times = np.sort(np.concatenate((train(80), train(80) + PERIOD / 2)))
    kicks = 5e-9 + np.array([0, 2]) * PERIOD
    with pytest.raises(IsfError):
        kick_shifts(times, np.zeros_like(times), kicks, 2 * PERIOD, 0.25 * PERIOD)
    with pytest.raises(IsfError):
        kick_shifts(times, np.zeros(times.size - 1), kicks[:1], 2 * PERIOD, 0.25 * PERIOD)


# Gamma

def test_gamma_from_a_shift_has_its_value_and_sign():
    # 1 ps earlier at 1 GHz is 2 pi 1e-3 rad; 2 fC of 50 fC scales it by 25
    gamma = isf_from_shifts([-1e-12, 1e-12], PERIOD, 2e-15, 50e-15)
    np.testing.assert_allclose(gamma, [2 * math.pi * 1e-3 * 25, -2 * math.pi * 1e-3 * 25], rtol=1e-12)


def test_gamma_fails_on_zero_charge():
    with pytest.raises(IsfError):
        isf_from_shifts([1e-12], PERIOD, 0.0, 50e-15)


def sine(phases, amplitude=0.3, offset=0.05):
    return offset + amplitude * np.sin(2 * np.pi * phases)


def test_rms_and_dc_of_a_sine_plus_offset():
    phases = np.arange(32) / 32
    rms, dc = isf_stats(phases, sine(phases))
    assert dc == pytest.approx(0.05, abs=1e-12)
    assert rms == pytest.approx(math.sqrt(0.05 ** 2 + 0.3 ** 2 / 2), rel=1e-12)


def test_rms_and_dc_from_shuffled_uneven_phases():
    generator = np.random.default_rng(7)
    phases = np.sort(generator.uniform(0, 1, 48))
    phases = phases[np.concatenate(([True], np.diff(phases) > 1e-4))]
    order = generator.permutation(phases.size)
    rms, dc = isf_stats(phases[order], sine(phases)[order])
    assert dc == pytest.approx(0.05, abs=3e-3)
    assert rms == pytest.approx(math.sqrt(0.05 ** 2 + 0.3 ** 2 / 2), rel=1e-2)


def test_rms_and_dc_scale_and_turn_with_gamma():
    phases = np.arange(32) / 32
    rms, dc = isf_stats(phases, sine(phases))
    assert isf_stats(phases, 2 * sine(phases)) == pytest.approx((2 * rms, 2 * dc))
    assert isf_stats(phases, -sine(phases)) == pytest.approx((rms, -dc))


@pytest.mark.parametrize("phases", [
    np.arange(6) / 6,
    np.concatenate((np.arange(15) / 15, [0.0])),
    np.linspace(0, 0.7, 20),
    np.append(np.arange(15) / 15, 1.0),
    np.append(np.arange(15) / 15, np.nan),
])
def test_stats_fail_on_too_few_repeated_gapped_or_garbled_phases(phases):
    with pytest.raises(IsfError):
        isf_stats(phases, np.zeros(phases.size))


def test_periodic_interpolation_wraps_round_the_cycle():
    phases = np.arange(10) / 10 + 0.05
    values = np.arange(10, dtype=float)
    # halfway between phase 0.95 (value 9) and 1.05 (value 0)
    assert periodic_interp(phases, values, [1.0, 0.0, 0.1]) == pytest.approx([4.5, 4.5, 0.5])


# device noise

def test_fit_recovers_white_and_flicker():
    frequency = np.logspace(4, 8, 41)
    white, flicker, residual = fit_white_flicker(frequency, 2e-21 + 3e-15 / frequency, 1e5, 1e7)
    assert white == pytest.approx(2e-21, rel=1e-9)
    assert flicker == pytest.approx(3e-15, rel=1e-9)
    assert residual < 1e-9


def test_fit_of_white_alone_keeps_flicker_at_zero():
    frequency = np.logspace(4, 8, 41)
    white, flicker, _ = fit_white_flicker(frequency, np.full(41, 5e-22), 1e5, 1e7)
    assert white == pytest.approx(5e-22, rel=1e-9)
    assert flicker == pytest.approx(0, abs=1e-30)


@pytest.mark.parametrize("band", [(1e7, 1e5), (1e5, 1.2e5), (0, 1e6)])
def test_fit_fails_on_an_empty_band(band):
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(IsfError):
        fit_white_flicker(frequency, np.full(41, 1e-21), *band)


def test_fit_fails_on_a_negative_density():
    frequency = np.logspace(4, 8, 41)
    density = np.full(41, 1e-21)
    density[20] = -1e-21
    with pytest.raises(IsfError):
        fit_white_flicker(frequency, density, 1e5, 1e7)


def test_leaf_generators_drop_device_totals():
    vectors = {name: np.ones(3) for name in (
        "frequency", "onoise_spectrum", "onoise.m.x1.m1", "onoise.m.x1.m1.id", "onoise.m.x1.m1.1overf",
        "onoise_r.x2.rbody", "onoise_r.x2.rbody_thermal", "onoise_r.x2.rbody_1overf", "onoise.c.x3.c1")}
    assert sorted(leaf_generators(vectors)) == [
        "onoise.c.x3.c1", "onoise.m.x1.m1.1overf", "onoise.m.x1.m1.id",
        "onoise_r.x2.rbody_1overf", "onoise_r.x2.rbody_thermal"]
    with pytest.raises(IsfError):
        leaf_generators({"frequency": np.ones(3), "onoise_spectrum": np.ones(3)})


POINTS = 24
GAMMA = sine(np.arange(POINTS) / POINTS)
MIRROR = sine(np.arange(POINTS) / POINTS + 0.5)


def one(op, on, both):
    return [np.full((1, POINTS, 1), value, dtype=float) for value in (op, on, both)]


def test_white_generator_at_one_node_counts_mean_square():
    h2 = 1e-22
    got = numerator(*one(h2, 0.0, h2), GAMMA, MIRROR, [False])
    assert got[0] == pytest.approx(h2 * (0.05 ** 2 + 0.3 ** 2 / 2), rel=1e-12)


def test_baseband_generator_counts_the_square_of_the_mean():
    h2 = 1e-22
    assert numerator(*one(h2, 0.0, h2), GAMMA, MIRROR, [True])[0] == pytest.approx(h2 * 0.05 ** 2, rel=1e-12)


def test_the_cross_term_sets_the_sign_between_the_outputs():
    h2 = 1e-22

    # the same current into both outputs: the sine cancels, the offsets add
    common = numerator(*one(h2, h2, 4 * h2), GAMMA, MIRROR, [False])[0]
    assert common == pytest.approx(h2 * (2 * 0.05) ** 2, rel=1e-12)

    # opposite currents: the offsets cancel, the sine doubles
    differential = numerator(*one(h2, h2, 0.0), GAMMA, MIRROR, [False])[0]
    assert differential == pytest.approx(h2 * 4 * 0.3 ** 2 / 2, rel=1e-12)


def test_numerator_fails_on_mismatched_or_garbled_input():
    op, on, both = one(1e-22, 0.0, 1e-22)
    with pytest.raises(IsfError):
        numerator(op, on, both, GAMMA[:-1], MIRROR, [False])
    with pytest.raises(IsfError):
        numerator(op, on[:, :-1], both, GAMMA, MIRROR, [False])
    with pytest.raises(IsfError):
        numerator(-op, on, both, GAMMA, MIRROR, [False])
    with pytest.raises(IsfError):
        numerator(op, on, both, GAMMA, MIRROR, [False, True])


def test_tuning_gains_from_two_nudges_that_move_both_lines():
    gains = np.array([2.0e9, -3.0e9])
    moves = np.array([[1.0e-3, 0.2e-3], [-0.1e-3, 0.8e-3]])
    assert tuning_gains(moves @ gains, moves) == pytest.approx(tuple(gains), rel=1e-12)
    # the same nudges in the other order
    assert tuning_gains((moves @ gains)[::-1], moves[::-1]) == pytest.approx(tuple(gains), rel=1e-12)


def test_tuning_gains_fail_on_alike_or_missing_nudges():
    with pytest.raises(IsfError):
        tuning_gains([1e6, 2e6], [[1e-3, 1e-3], [2e-3, 2e-3]])
    with pytest.raises(IsfError):
        tuning_gains([1e6], [[1e-3, 0.0]])
    with pytest.raises(IsfError):
        tuning_gains([1e6, 2e6], [[1e-3, np.nan], [0.0, 1e-3]])


def test_fm_numerator_of_one_line_gives_the_frequency_noise():
    # 1e-14 V^2/Hz on a line with 1 GHz/V is 1e4 Hz^2/Hz, so L(1 MHz) = 1e4 / 2e12
    qmax = 50e-15
    got = fm_numerator([[1e-14]], [[0.0]], [[1e-14]], 1e9, -2e9, qmax)
    assert got[0] == pytest.approx((2 * math.pi * qmax) ** 2 * 1e4, rel=1e-12)
    level = phase_noise_dbc(1e6, qmax, 1.0, 0.0, 1, got[0], 0.0)
    assert level == pytest.approx(10 * math.log10(1e4 / 2e12), abs=1e-9)


def test_fm_numerator_takes_the_sign_from_the_cross_term():
    qmax = 50e-15
    scale = (2 * math.pi * qmax) ** 2
    # both lines up together: gains of opposite sign cancel
    together = fm_numerator([[1e-14]], [[1e-14]], [[4e-14]], 1e9, -1e9, qmax)
    assert together[0] == pytest.approx(0.0, abs=1e-12 * scale * 1e4)
    # one up, one down: they add
    apart = fm_numerator([[1e-14]], [[1e-14]], [[0.0]], 1e9, -1e9, qmax)
    assert apart[0] == pytest.approx(scale * 4e4, rel=1e-12)


def test_fm_numerator_fails_on_garbled_input():
    with pytest.raises(IsfError):
        fm_numerator([[1e-14]], [[1e-14, 1e-14]], [[1e-14]], 1e9, 1e9, 50e-15)
    with pytest.raises(IsfError):
        fm_numerator([[-1e-14]], [[1e-14]], [[1e-14]], 1e9, 1e9, 50e-15)
    with pytest.raises(IsfError):
        fm_numerator([[1e-14]], [[1e-14]], [[1e-14]], math.nan, 1e9, 50e-15)


# Hajimiri's relation

def test_phase_noise_of_white_noise_has_its_known_value_and_slope():
    qmax = 50e-15
    white = 1e-9 * 2 * qmax ** 2 * (2 * math.pi * 1e6) ** 2
    assert phase_noise_dbc(1e6, qmax, 1.0, 0.0, 1, white, 0.0) == pytest.approx(-90.0, abs=1e-9)
    assert phase_noise_dbc(1e5, qmax, 1.0, 0.0, 1, white, 0.0) == pytest.approx(-70.0, abs=1e-9)
    assert phase_noise_dbc(1e6, qmax, 1.0, 0.0, 2, white, 0.0) == pytest.approx(-90.0 + 10 * math.log10(2))


def test_phase_noise_of_flicker_falls_thirty_db_a_decade():
    low, high = phase_noise_dbc(np.array([1e5, 1e6]), 50e-15, 0.3, 0.02, 6, 0.0, 1e-14)
    assert low - high == pytest.approx(30.0, abs=1e-9)


def test_phase_noise_fails_on_negative_density_or_offset():
    with pytest.raises(IsfError):
        phase_noise_dbc(1e6, 50e-15, 0.3, 0.0, 6, -1e-21, 0.0)
    with pytest.raises(IsfError):
        phase_noise_dbc(0.0, 50e-15, 0.3, 0.0, 6, 1e-21, 0.0)
