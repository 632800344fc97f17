import math

import numpy as np
import pytest

from armoredring import jitter


def modulated_edges(f0, swing_hz, fm, count, theta=0.0):
    """Rising edges of a clock whose frequency is f0 + swing_hz cos(2 pi fm t + theta).

    The phase is integrated in closed form and each edge solved by Newton's method.
    """
    w = 2 * math.pi * fm

    def cycles(t):
        return f0 * t + swing_hz / w * (math.sin(w * t + theta) - math.sin(theta))

    edges = [0.0]
    for k in range(1, count):
        t = edges[-1] + 1 / f0
        for _ in range(6):
            t -= (cycles(t) - k) / (f0 + swing_hz * math.cos(w * t + theta))
        edges.append(t)
    return np.array(edges)


def sampled(edges, rise, step, seed=1):
    """A clock from tanh edges, sampled at an uneven step near the given one."""
    generator = np.random.default_rng(seed)
    t = np.cumsum(step * (0.6 + 0.8 * generator.random(int((edges[-1] + 1e-9) / step))))
    period = np.median(np.diff(edges))
    v = np.full_like(t, -1.0)
    for edge in edges:
        v = np.maximum(v, np.tanh((t - edge) / rise) * (t < edge + period / 2)
                       - (t >= edge + period / 2))
    return t, v


# edge times

def test_edges_of_a_fast_clock_land_within_a_femtosecond():
    edges = 0.3e-9 + np.arange(8) * 1e-9
    t, v = sampled(edges, 15e-12, 2e-12)
    found = jitter.edge_times(t, v, 0.0, "rising")
    assert found.size == edges.size
    assert np.max(np.abs(found - edges)) < 1e-15


def test_edges_pick_the_asked_edge_and_level():
    t = np.linspace(0, 4e-9, 20001)
    v = np.sin(2 * math.pi * 1e9 * t)
    rising = jitter.edge_times(t, v, 0.5, "rising")
    falling = jitter.edge_times(t, v, 0.5, "falling")
    assert rising[0] == pytest.approx(1e-9 / 12, abs=1e-17)
    assert falling[0] == pytest.approx(5e-9 / 12, abs=1e-17)


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2, 3, 4], [0, 1, 0, 1], "rising"),
    ([0, 1, 2, 3, 4], [0, 1, float("nan"), 1, 0], "rising"),
    ([0, 1, 1, 3, 4], [0, 1, 0, 1, 0], "rising"),
    ([0, 1, 2], [0, 1, 0], "rising"),
    ([0, 1, 2, 3, 4], [0, 1, 0, 1, 0], "up"),
])
def test_edges_refuse_a_garbled_trace(t, v, edge):
    with pytest.raises(jitter.JitterError):
        jitter.edge_times(t, v, 0.0, edge)


# time interval error and cycle-to-cycle jitter

def test_tie_of_a_modulated_train():
    f0, fm, swing = 1e9, 1e8 / 1.01, 7.6e6
    edges = modulated_edges(f0, swing, fm, 500)
    edges = edges[edges <= 20 / fm]
    amplitude = swing / (2 * math.pi * fm * f0)
    fit = jitter.tie_modulation(edges, fm)
    assert fit.amplitude == pytest.approx(amplitude, rel=0.005)
    assert 1.97 * amplitude < jitter.tie_peak_to_peak(edges, fm) <= 2.001 * amplitude

    # without the sine beside it the ideal clock tilts
    assert jitter.tie_peak_to_peak(edges) > 1.02 * jitter.tie_peak_to_peak(edges, fm)


def test_tie_of_an_even_clock_is_zero():
    edges = 1e-9 * np.arange(50) + 0.123e-9
    assert jitter.tie_peak_to_peak(edges) < 1e-20
    assert jitter.cycle_to_cycle_rms(edges) < 1e-20


@pytest.mark.parametrize("fm", [10e6, 1e8, 3e8])
def test_cycle_to_cycle_of_a_modulated_train(fm):
    f0, swing = 1e9, 3e6
    edges = modulated_edges(f0, swing, fm, 400 if fm > 5e7 else 1000)
    x = fm / f0

    # period swing is the cycle average of the frequency's, sinc(x) of it
    expected = math.sqrt(2) * swing * abs(np.sinc(x)) / f0 ** 2 * math.sin(math.pi * x)
    assert jitter.cycle_to_cycle_rms(edges) == pytest.approx(expected, rel=0.01)
    fit = jitter.period_modulation(edges, fm)
    assert fit.amplitude == pytest.approx(swing * np.sinc(x) / f0 ** 2, rel=0.005)
    assert jitter.cycle_to_cycle_of(fit, jitter.edges_frequency(edges)) == pytest.approx(expected, rel=0.005)


def test_period_fit_shows_the_sinc_factor_at_three_tenths():
    f0, swing = 1e9, 5e6
    edges = modulated_edges(f0, swing, 0.3 * f0, 400)
    ratio = jitter.period_modulation(edges, 0.3 * f0).amplitude / (swing / f0 ** 2)
    assert ratio == pytest.approx(np.sinc(0.3), abs=0.002)
    assert ratio < 0.87


def test_period_fit_knows_the_sign_of_the_swing():
    # a frequency that peaks at t = 0 gives its shortest period there
    f0, fm = 1e9, 30e6
    faster = jitter.period_modulation(modulated_edges(f0, 4e6, fm, 300), fm)
    slower = jitter.period_modulation(modulated_edges(f0, -4e6, fm, 300), fm)
    assert abs(abs(faster.phase_rad) - math.pi) < 0.05
    assert abs(slower.phase_rad) < 0.05


def test_period_fit_rejects_a_window_short_of_a_period():
    edges = modulated_edges(1e9, 1e6, 10e6, 60)
    with pytest.raises(jitter.JitterError):
        jitter.period_modulation(edges, 10e6)


@pytest.mark.parametrize("edges", [[], [1e-9], [0, 2e-9, 1e-9, 3e-9], [0, 1e-9, float("inf")],
                                   [[0, 1e-9], [2e-9, 3e-9]]])
def test_edge_trains_refuse_garbled_input(edges):
    with pytest.raises(jitter.JitterError):
        jitter.cycle_to_cycle_rms(edges)
    with pytest.raises(jitter.JitterError):
        jitter.tie_peak_to_peak(edges)


# delays

def test_delay_fit_against_a_known_delay():
    f0, fm, delay, swing = 1e9, 1e8, 240e-12, 0.8e-12
    reference = 1e-9 * np.arange(200)
    edges = reference + delay + swing * np.cos(2 * math.pi * fm * reference)
    fit = jitter.delay_modulation(reference, edges, fm, 1 / f0)
    assert fit.mean == pytest.approx(delay, rel=1e-6)
    assert fit.amplitude == pytest.approx(swing, rel=1e-4)
    assert abs(fit.phase_rad) < 1e-3


def test_delay_shows_swapped_roles_and_refuses_missing_edges():
    reference = 1e-9 * np.arange(20)
    edges = reference + 240e-12
    starts, delay = jitter.delays(edges, reference, 1e-9)
    assert np.allclose(delay, 760e-12)
    with pytest.raises(jitter.JitterError):
        jitter.delays(reference, edges[::2], 1e-9)


# comparisons

def test_worst_error_in_both_orders():
    pairs = {"fm10": (2.0e-15, 2.2e-15), "fm300": (1.0e-12, 0.7e-12)}
    assert jitter.worst_error(pairs) == ("fm300", pytest.approx(-30.0))
    assert jitter.worst_error(dict(reversed(pairs.items()))) == ("fm300", pytest.approx(-30.0))
    assert jitter.error_pct(1.0, 2.0) == pytest.approx(100.0)


@pytest.mark.parametrize("measured, predicted", [(0.0, 1.0), (-1.0, 1.0), (1.0, float("nan"))])
def test_error_refuses_what_it_cannot_judge(measured, predicted):
    with pytest.raises(jitter.JitterError):
        jitter.error_pct(measured, predicted)
    with pytest.raises(jitter.JitterError):
        jitter.worst_error({"a": (measured, predicted)})
    with pytest.raises(jitter.JitterError):
        jitter.worst_error({})


# settled snapshot that the ripple bench starts from

RAW = """Title: ripple bench floor, settling
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(vctrl)\tvoltage
\t3\tv(xring.n1p)\tvoltage
\t4\tv(m.xring.xs1.xma.msky130_fd_pr__nfet_01v8#body)\tvoltage
Values:
 0\t2.999e-07
\t1.8
\t0.93
\t1.41
\t0.0
 1\t3e-07
\t1.8
\t0.935
\t1.52
\t0.0
"""


def test_snapshot_takes_the_last_point_of_free_nodes(tmp_path):
    from benches import ripple
    path = tmp_path / "settled.raw"
    path.write_text(RAW)
    assert ripple.read_snapshot(path) == {"vctrl": 0.935, "xring.n1p": 1.52}


@pytest.mark.parametrize("text", [RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("\t1.52\n", ""),
                                  RAW.replace("v(vctrl)", "v(other)"), ""])
def test_snapshot_refuses_a_garbled_file(tmp_path, text):
    from benches import ripple
    path = tmp_path / "settled.raw"
    path.write_text(text)
    with pytest.raises(ripple.RippleError):
        ripple.read_snapshot(path)
    with pytest.raises(ripple.RippleError):
        ripple.read_snapshot(tmp_path / "missing.raw")
