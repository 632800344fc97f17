import math

import numpy as np
import pytest

from armoredring.model import edge_transfer
from benches.blocks import (
    BlocksError,
    band_rows,
    crossing_point,
    delay_slope,
    edge_delay,
    fit_step,
    fit_filter,
    fit_white_flicker,
    gray,
    plateau_delays,
    pulsed_currents,
    pulses,
    read_snapshot,
    reset_pulse,
    ring_source,
    subcircuit_bodies,
    secant,
    step_fits,
    worst_mismatch,
)


# lock point secant

def tuning(v):
    return 1e9 * (0.5 + 0.4 * v + 0.1 * v * v)


def test_secant_finds_the_root_of_a_bent_curve():
    # 0.1 v^2 + 0.4 v + 0.5 = 1.0 at v = -2 + sqrt(9) = 1
    x, y, history = secant(tuning, [(0.6, tuning(0.6))], 0.9, 1.0e9, 1e-6, 8, (0.6, 1.25))
    assert x == pytest.approx(1.0, abs=1e-5)
    assert y == pytest.approx(1.0e9, rel=1e-6)
    assert history[0] == (0.6, tuning(0.6))
    assert len(history) >= 3


def test_secant_follows_a_falling_curve():
    x, _, _ = secant(lambda v: 2e9 - tuning(v), [(0.6, 2e9 - tuning(0.6))], 0.8, 1.0e9, 1e-6, 8, (0.6, 1.25))
    assert x == pytest.approx(1.0, abs=1e-5)


def knee(v):
    # steep below 0.7 V, flat above, as a mismatch sample's converter bent the tuning
    return 1e9 * (0.874 + 2.0 * min(v - 0.6, 0.1) + 0.6 * max(v - 0.7, 0.0))


@pytest.mark.parametrize("start", [0.799, 0.62])
def test_secant_keeps_to_its_bracket_on_a_knee(start):
    x, y, history = secant(knee, [(0.6, knee(0.6))], start, 1.0e9, 5e-4, 6, (0.6, 1.25))
    assert x == pytest.approx(0.663, abs=1e-3)
    assert all(0.6 <= point[0] <= 1.25 for point in history)


def test_secant_stops_outside_the_window():
    with pytest.raises(BlocksError, match="left"):
        secant(tuning, [(0.6, tuning(0.6))], 0.7, 1.2e9, 1e-6, 8, (0.6, 1.25))


def test_secant_fails_on_a_flat_curve_and_on_nan():
    with pytest.raises(BlocksError, match="no slope"):
        secant(lambda v: 0.9e9, [(0.6, 0.9e9)], 0.8, 1.0e9, 1e-6, 8, (0.6, 1.25))
    with pytest.raises(BlocksError, match="not finite"):
        secant(lambda v: float("nan"), [(0.6, 0.9e9)], 0.8, 1.0e9, 1e-6, 8, (0.6, 1.25))


def test_secant_gives_up_after_its_tries():
    with pytest.raises(BlocksError, match="did not reach"):
        secant(tuning, [(0.6, tuning(0.6))], 0.9, 1.0e9, 1e-12, 1, (0.6, 1.25))


def test_crossing_point_interpolates_between_points():
    assert crossing_point([0.6, 0.8, 1.0], [800e6, 900e6, 1100e6], 1000e6) == pytest.approx(0.9)
    assert crossing_point([0.6, 0.8, 1.0], [800e6, 900e6, 1100e6], 850e6) == pytest.approx(0.7)


def test_crossing_point_rejects_an_unreached_target_and_garbled_curves():
    with pytest.raises(BlocksError, match="never reaches"):
        crossing_point([0.6, 1.25], [800e6, 900e6], 1000e6)
    with pytest.raises(BlocksError, match="starts above"):
        crossing_point([0.6, 1.25], [1100e6, 1200e6], 1000e6)
    with pytest.raises(BlocksError, match="rise strictly"):
        crossing_point([0.6, 0.6], [800e6, 1200e6], 1000e6)
    with pytest.raises(BlocksError, match="non-finite"):
        crossing_point([0.6, 1.25], [800e6, float("nan")], 1000e6)


# pump

def test_worst_mismatch_in_both_orders():
    up = [50e-6, 52e-6, 50e-6]
    down = [50e-6, 50e-6, 53e-6]
    # 2/51 = 3.92 % at index 1, 3/51.5 = 5.83 % at index 2
    assert worst_mismatch(up, down) == (2, pytest.approx(100 * 3 / 51.5))
    assert worst_mismatch(down, up) == (2, pytest.approx(100 * 3 / 51.5))
    index, pct = worst_mismatch([53e-6, 50e-6], [50e-6, 51e-6])
    assert index == 0 and pct == pytest.approx(100 * 3 / 51.5)


def test_worst_mismatch_rejects_a_wrong_sign_and_garbled_lists():
    with pytest.raises(BlocksError, match="not positive"):
        worst_mismatch([50e-6, 50e-6], [50e-6, -50e-6])
    with pytest.raises(BlocksError, match="matching"):
        worst_mismatch([50e-6, 50e-6], [50e-6])
    with pytest.raises(BlocksError, match="not finite"):
        worst_mismatch([50e-6, float("inf")], [50e-6, 50e-6])


def test_white_and_flicker_are_recovered():
    f = np.logspace(4, 7.4, 35)
    white, flicker = fit_white_flicker(f, 1.5e-22 + 5e-17 / f)
    assert white == pytest.approx(1.5e-22, rel=1e-9)
    assert flicker == pytest.approx(5e-17, rel=1e-9)


def test_white_alone_fits_with_no_flicker():
    f = np.logspace(4, 7, 10)
    white, flicker = fit_white_flicker(f, np.full(f.size, 3e-23))
    assert white == pytest.approx(3e-23, rel=1e-9)
    assert flicker == pytest.approx(0, abs=1e-30)


def test_noise_fit_rejects_a_shape_it_cannot_fit_and_garbled_input():
    f = np.logspace(4, 7, 10)
    with pytest.raises(BlocksError):
        fit_white_flicker(f, 1e-22 * (f / 1e4) ** 2)
    with pytest.raises(BlocksError, match="positive"):
        fit_white_flicker(f, -np.ones(f.size))
    with pytest.raises(BlocksError, match="not finite"):
        fit_white_flicker(f, np.full(f.size, np.nan))
    with pytest.raises(BlocksError, match="three"):
        fit_white_flicker(f[:2], np.ones(2))


# filter

def filter_response(r, c1, c2, f):
    s = 2j * np.pi * f
    zero = 1 / (1 + s * r * c1)
    return zero, s * c2 + s * c1 * zero


def test_filter_values_are_recovered():
    f = np.logspace(4, 8, 41)
    zero, current = filter_response(14e3, 21e-12, 1.6e-12, f)
    r, c1, c2 = fit_filter(f, zero, current)
    assert r == pytest.approx(14e3, rel=1e-6)
    assert c1 == pytest.approx(21e-12, rel=1e-6)
    assert c2 == pytest.approx(1.6e-12, rel=1e-6)


def test_filter_fit_rejects_a_response_that_is_no_rc_filter():
    f = np.logspace(4, 8, 41)
    zero, current = filter_response(14e3, 21e-12, 1.6e-12, f)
    with pytest.raises(BlocksError):
        fit_filter(f, zero, -current)
    with pytest.raises(BlocksError, match="not finite"):
        fit_filter(f, zero * np.nan, current)
    with pytest.raises(BlocksError, match="three"):
        fit_filter(f[:2], zero[:2], current[:2])


# detector

def pulse_train(t, starts, width, edge=50e-12, high=1.8):
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - width) / edge, 0, 1)
        v += high * (rise - fall)
    return v


def test_reset_pulse_is_the_mean_width_of_both_outputs():
    t = np.arange(0, 45e-9, 5e-12)
    up = pulse_train(t, [2e-9, 22e-9, 42e-9], 300e-12)
    down = pulse_train(t, [2.01e-9, 22.01e-9, 42.01e-9], 340e-12)
    width, widths = reset_pulse(t, up, down, 0.9, 1e-9)
    # a 50 ps edge crosses half swing 25 ps in, so the width at 0.9 V is the nominal one
    assert width == pytest.approx(320e-12, rel=1e-6)
    np.testing.assert_allclose(widths["up"], 300e-12, rtol=1e-6)
    np.testing.assert_allclose(widths["down"], 340e-12, rtol=1e-6)


def test_reset_pulse_skips_pulses_before_the_start():
    t = np.arange(0, 45e-9, 5e-12)
    up = pulse_train(t, [2e-9, 22e-9, 42e-9], 300e-12)
    down = pulse_train(t, [2e-9, 22e-9, 42e-9], 300e-12)
    starts, _ = pulses(t, up, 0.9)
    assert starts == pytest.approx([2.025e-9, 22.025e-9, 42.025e-9], rel=1e-6)
    width, widths = reset_pulse(t, up, down, 0.9, 10e-9)
    assert widths["up"].size == 2 and width == pytest.approx(300e-12, rel=1e-6)


def test_pulsed_currents_from_the_charge_differences():
    # 40 uA up and 38 uA down, on top of 3 fC that every pulse carries from the reset
    up, down = 40e-6, 38e-6
    charges = [0.0, 3e-15 + up * 1e-9, 3e-15 + up * 4e-9, 3e-15 - down * 1e-9, 3e-15 - down * 4e-9]
    assert pulsed_currents(charges) == pytest.approx((up, down))
    assert pulsed_currents([0.0, *[2 * q for q in charges[1:]]]) == pytest.approx((2 * up + 0, 2 * down))


def test_pulsed_currents_reject_a_wrong_sign_and_garbled_input():
    up, down = 40e-6, 38e-6
    charges = [0.0, up * 1e-9, up * 4e-9, -down * 1e-9, -down * 4e-9]
    with pytest.raises(BlocksError):
        pulsed_currents([-q for q in charges])
    with pytest.raises(BlocksError):
        pulsed_currents(charges[:4])
    with pytest.raises(BlocksError):
        pulsed_currents([*charges[:4], math.nan])


def test_reset_pulse_fails_on_a_missing_pulse():
    t = np.arange(0, 45e-9, 5e-12)
    up = pulse_train(t, [2e-9, 22e-9, 42e-9], 300e-12)
    with pytest.raises(BlocksError, match="against"):
        reset_pulse(t, up, pulse_train(t, [2e-9, 22e-9], 300e-12), 0.9, 1e-9)
    with pytest.raises(BlocksError, match="down shows 0"):
        reset_pulse(t, up, np.zeros_like(t), 0.9, 1e-9)


# buffer delay

def test_edge_delay_pairs_each_edge_with_the_next():
    reference = np.arange(10) * 1e-9
    assert edge_delay(reference, reference + 220e-12, 1e-9) == pytest.approx(220e-12)
    # a delay past half a period still pairs with the edge it follows
    assert edge_delay(reference, reference + 700e-12, 1e-9) == pytest.approx(700e-12)
    with pytest.raises(BlocksError, match="missing"):
        edge_delay(reference, np.array([0.2e-9, 5.2e-9]), 1e-9)


def plateau_case(slope, drift, base=220e-12):
    period = 1e-9
    levels = (0, 1, 0, -1, 0, 1, 0, -1, 0)
    reference, edges, plateaus = [], [], []
    start = 60e-9
    for level in levels:
        supply = 1.8 * (1 + 0.02 * level)
        plateaus.append((start, start + 5e-9, supply))
        for k in range(5):
            edge = start + 0.3e-9 + k * period
            reference.append(edge)
            edges.append(edge + base + slope * (supply - 1.8) + drift * (edge - 60e-9))
        start += 5e-9
    return np.array(reference), np.array(edges), plateaus, period


@pytest.mark.parametrize("slope", [-40e-12, 120e-12])
def test_delay_slope_with_drift(slope):
    reference, edges, plateaus, period = plateau_case(slope, drift=0.3e-3)
    times, supplies, delays = plateau_delays(reference, edges, plateaus, 0.6e-9, period)
    assert supplies.tolist() == pytest.approx([1.8, 1.836, 1.8, 1.764, 1.8, 1.836, 1.8, 1.764, 1.8])
    assert delay_slope(supplies, delays, times, period) == pytest.approx(slope, rel=1e-3, abs=1e-15)


def test_delay_slope_unwraps_a_delay_past_the_period():
    times = np.array([0.0, 1e-9, 2e-9])
    supplies = np.array([1.8, 1.836, 1.764])
    delays = np.array([0.99e-9, 0.99e-9 + 36e-3 * 0.5e-9 - 1e-9, 0.99e-9 - 36e-3 * 0.5e-9])
    assert delay_slope(supplies, delays, times, 1e-9) == pytest.approx(0.5e-9, rel=1e-6)


def test_delay_slope_rejects_garbled_input():
    with pytest.raises(BlocksError, match="differ"):
        delay_slope([1.8, 1.8, 1.8], [1e-10, 2e-10, 3e-10], [0, 1, 2], 1e-9)
    with pytest.raises(BlocksError, match="not finite"):
        delay_slope([1.8, 1.9, 1.7], [1e-10, np.nan, 3e-10], [0, 1, 2], 1e-9)
    with pytest.raises(BlocksError, match="matching"):
        delay_slope([1.8, 1.9], [1e-10, 2e-10], [0, 1], 1e-9)


def test_a_plateau_with_too_few_edges_fails():
    reference, edges, plateaus, period = plateau_case(-40e-12, 0)
    with pytest.raises(BlocksError, match="plateau"):
        plateau_delays(reference, edges, plateaus, 4.5e-9, period)


# tables and sources

def test_band_rows_sort_and_check():
    found = {(0, 1.25): 1.5e9, (0, 0.6): 1.1e9, (0, 0.925): 1.3e9, (1, 0.6): 0.9e9, (1, 1.25): 1.3e9}
    rows = band_rows(found, [0, 1], (0.6, 1.25))
    assert rows[0] == {"band": 0, "vctrl_v": [0.6, 0.925, 1.25], "f_hz": [1.1e9, 1.3e9, 1.5e9]}
    with pytest.raises(BlocksError, match="window end"):
        band_rows({(0, 0.6): 1.1e9, (0, 1.0): 1.3e9}, [0], (0.6, 1.25))
    with pytest.raises(BlocksError, match="not measured"):
        band_rows(found, [0, 1, 2], (0.6, 1.25))
    with pytest.raises(BlocksError, match="not positive"):
        band_rows({(0, 0.6): math.nan, (0, 1.25): 1.3e9}, [0], (0.6, 1.25))


def test_ring_source_tells_schematic_from_extracted():
    schematic = ".subckt ring a b\nR1 a b 1k\n\n.ends ring\n"
    assert ring_source("* cells\n" + schematic + ".subckt v2i x\n.ends\n", schematic) == "schematic"
    assert ring_source("* cells\n.subckt ring a b\nR1 a b 1k\nC1 a 0 2f\n.ends ring\n", schematic) == "extracted"
    with pytest.raises(BlocksError):
        ring_source("anything", "\n\n")


def test_gray_order_visits_every_code_once_with_one_pin_a_step():
    codes = [gray(step) for step in range(32)]
    assert sorted(codes) == list(range(32))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


# supply ramp: fitted transfers of the ring's edges and the buffer's delay

F0 = 1e9
START = 10e-9
RISE = 3e-9
STEP_V = 40e-3
RING = {"delay_s_per_v": 0.15e-12, "ramp_per_v": -0.02, "rate_s2_per_v": 0.0,
        "poles": [[-1.2e-9, 3e-9], [-0.6e-9, 20e-9], [0.3e-9, 80e-9]]}
BUFFER = {"delay_s_per_v": 20e-12, "ramp_per_v": 0.0, "rate_s2_per_v": 8e-21, "poles": [[-15e-12, 8e-9]]}


def step_response(part, after):
    """Smooth part of the response to a unit supply step: every term but the slope term."""
    clipped = np.clip(after, 0, None)
    shift = (after > 0) * (part["delay_s_per_v"] + part["ramp_per_v"] * clipped)
    for size, tau in part["poles"]:
        shift = shift + size * -np.expm1(-clipped / tau)
    return shift


def ramp_response(part, after):
    """Response to the ramp of STEP_V over RISE, the step response averaged over the ramp numerically."""
    delays = np.linspace(0, RISE, 4001)
    smooth = np.trapezoid(step_response(part, after[:, None] - delays[None, :]), delays, axis=1) / RISE
    slewing = part["rate_s2_per_v"] * ((after > 0) & (after < RISE)) / RISE
    return STEP_V * (smooth + slewing)


def ring_edges(part, stop=130e-9, start=2e-9):
    """Ideal 1 GHz edges moved by the ramp's response, solved by fixed-point iteration."""
    ideal = np.arange(start, stop, 1 / F0) + 0.37e-12
    edges = ideal.copy()
    for _ in range(20):
        edges = ideal + ramp_response(part, edges - START)
    return edges


def close(fitted, known, tolerance):
    for fm in (10e6, 30e6, 100e6, 300e6):
        expected = edge_transfer(known, fm)
        assert abs(edge_transfer(fitted, fm) - expected) <= tolerance * abs(expected), fm


def test_step_fit_recovers_the_ring_transfer():
    edges = ring_edges(RING)
    count = np.arange(edges.size, dtype=float)
    fitted, residual = fit_step(edges, edges, START, RISE, STEP_V, [np.ones_like(count), count], ramp=True, slope=False)
    assert residual < 1e-16
    close(fitted, RING, 0.01)


def test_step_fit_recovers_the_buffer_transfer():
    starts = np.arange(2e-9, 130e-9, 1 / F0) + 0.29e-9
    delay = 95e-12 + ramp_response(BUFFER, starts - START)
    fitted, _ = fit_step(starts, delay, START, RISE, STEP_V, [np.ones_like(starts)], ramp=False, slope=True)
    close(fitted, BUFFER, 0.01)
    assert fitted["ramp_per_v"] == 0.0


def test_step_fit_divides_by_the_step_with_its_sign():
    edges = ring_edges(RING)
    count = np.arange(edges.size, dtype=float)
    fitted, _ = fit_step(edges, edges, START, RISE, -STEP_V / 2, [np.ones_like(count), count], ramp=True, slope=False)
    doubled = {"delay_s_per_v": -2 * RING["delay_s_per_v"], "ramp_per_v": -2 * RING["ramp_per_v"],
               "rate_s2_per_v": -2 * RING["rate_s2_per_v"], "poles": [[-2 * size, tau] for size, tau in RING["poles"]]}
    close(fitted, doubled, 0.01)


def test_step_fit_refuses_bad_input():
    edges = ring_edges(RING)
    count = np.arange(edges.size, dtype=float)
    base = [np.ones_like(count), count]
    with pytest.raises(BlocksError):
        fit_step(edges, edges, START, RISE, 0.0, base, ramp=True, slope=False)
    with pytest.raises(BlocksError):
        fit_step(edges, edges, START, 0.0, STEP_V, base, ramp=True, slope=False)
    with pytest.raises(BlocksError):
        fit_step(edges[:-1], edges, START, RISE, STEP_V, base, ramp=True, slope=False)
    garbled = edges.copy()
    garbled[40] = np.nan
    with pytest.raises(BlocksError):
        fit_step(garbled, garbled, START, RISE, STEP_V, base, ramp=True, slope=False)
    # a slope term needs an edge during the ramp
    with pytest.raises(BlocksError):
        fit_step(edges, edges, START + 0.5e-9, 0.2e-9, STEP_V, base, ramp=True, slope=True)
    # a step after the last edge leaves nothing to fit
    with pytest.raises(BlocksError):
        fit_step(edges, edges, 1e-6, RISE, STEP_V, base, ramp=True, slope=False)


def waveform_of(edges, t):
    """A sine whose rising zero crossings fall on the given edges."""
    phase = np.interp(t, edges, np.arange(edges.size))
    return np.sin(2 * np.pi * phase)


def test_step_fits_separate_the_ring_from_the_buffer():
    t = np.arange(0, 131e-9, 2e-12)
    ring = ring_edges(RING, stop=140e-9, start=0.25e-9)
    clock = ring + 95e-12 + ramp_response(BUFFER, ring - START)
    data = {"time": t, "diff": waveform_of(ring, t), "clock": waveform_of(clock, t)}
    fitted, residuals = step_fits(data, START, RISE, STEP_V, F0, 130e-9)
    close(fitted["ring"], RING, 0.02)
    close(fitted["buffer"], BUFFER, 0.02)
    assert residuals["ring_rms_s"] < 1e-14


def test_step_fits_miss_edges():
    t = np.arange(0, 131e-9, 2e-12)
    ring = ring_edges(RING, stop=140e-9, start=0.25e-9)
    data = {"time": t, "diff": waveform_of(ring, t), "clock": np.where(t < 60e-9, waveform_of(ring, t), -1.0)}
    with pytest.raises(BlocksError):
        step_fits(data, START, RISE, STEP_V, F0, 130e-9)


def test_snapshot_of_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(BlocksError):
        read_snapshot(tmp_path / "missing.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 3\n")
    with pytest.raises(BlocksError):
        read_snapshot(garbled)
