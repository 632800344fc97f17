import csv
from pathlib import Path

import numpy as np
import pytest

from armoredring.ringfigures import (
    FigureError,
    kvco,
    kvco_ratio,
    overlap_pct,
    reach_over,
    span_available,
    span_needed,
    step_pct,
    supply_sensitivity,
    tuning_pct,
    worst_magnitude,
)

CASES = Path(__file__).resolve().parent / "cases"


def bands():
    with open(CASES / "ring_bands.csv") as handle:
        rows = list(csv.DictReader(handle))
    return [np.array([float(row[key]) * 1e6 for row in rows]) for key in ("f_low_mhz", "f_mid_mhz", "f_high_mhz")]


# known answers, worked by hand from ring_bands.csv

def test_overlap_in_percent_of_narrower_band():
    low, _, high = bands()
    # 1100 - 1000 over the 250 MHz of band 1; 910 - 850 over the 210 MHz of band 2
    np.testing.assert_allclose(overlap_pct(low, high), [40.0, 100 * 60 / 210], rtol=1e-12)


def test_tuning_in_percent_of_lower_edge():
    low, _, high = bands()
    np.testing.assert_allclose(tuning_pct(low, high), [30.0, 100 * 250 / 850, 30.0], rtol=1e-12)


def test_step_in_percent_of_slower_code():
    _, middle, _ = bands()
    np.testing.assert_allclose(step_pct(middle), [100 * (1150 / 975 - 1), 100 * (975 / 805 - 1)], rtol=1e-12)


def test_gap_reads_negative():
    assert overlap_pct([1000e6, 700e6], [1300e6, 900e6])[0] == pytest.approx(-50.0)


def test_supply_sensitivity_keeps_sign():
    assert supply_sensitivity(1001.5e6, 998.5e6, 1000e6, 0.01)[0] == pytest.approx(0.15)
    assert supply_sensitivity(998.5e6, 1001.5e6, 1000e6, 0.01)[0] == pytest.approx(-0.15)
    assert supply_sensitivity(1003e6, 997e6, 1000e6, 0.02)[0] == pytest.approx(0.15)


def test_kvco_slices():
    vctrl = [0.6, 0.65, 0.7, 0.75]
    frequency = np.array([1000, 1020, 1045, 1065]) * 1e6
    np.testing.assert_allclose(kvco(vctrl, frequency), [400e6, 500e6, 400e6], rtol=1e-9)
    assert kvco_ratio(vctrl, frequency) == pytest.approx(1.25)


def test_span():
    assert span_available(1500e6, 300e6) == pytest.approx(5.0)
    assert span_needed(500e6, 1000e6, 1.85, 1.2) == pytest.approx(4.44)


def test_reach_over_limit():
    assert reach_over(1250e6, 1000e6) == pytest.approx(1.25)
    assert reach_over(800e6, 1000e6) == pytest.approx(0.8)


# worst values in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_magnitude_either_order(order):
    assert worst_magnitude([0.15, -0.2, 0.05][::order]) == pytest.approx(0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_least_tuning_either_order(order):
    low = np.array([1000e6, 800e6])[::order]
    high = np.array([1300e6, 1000e6])[::order]
    assert tuning_pct(low, high).min() == pytest.approx(25.0)


def test_least_overlap_either_position():
    low = np.array([1000e6, 850e6, 700e6])
    first = overlap_pct(low, np.array([1300e6, 1100e6, 910e6]))
    second = overlap_pct(low, np.array([1300e6, 1050e6, 960e6]))
    assert first.argmin() == 1 and second.argmin() == 0
    assert second.min() == pytest.approx(25.0)


def test_largest_step_either_position():
    assert step_pct([1200e6, 1000e6, 900e6]).argmax() == 0
    assert step_pct([1100e6, 1000e6, 800e6]).argmax() == 1


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_ratio_of_uneven_slices_either_order(order):
    vctrl = np.array([0.6, 0.65, 0.7])
    frequency = np.array([1000e6, 1030e6, 1050e6])
    if order < 0:
        frequency = np.array([1000e6, 1020e6, 1050e6])
    assert kvco_ratio(vctrl, frequency) == pytest.approx(1.5)


# garbled inputs

@pytest.mark.parametrize("low, high", [
    ([1000e6, np.nan], [1300e6, 1100e6]),
    ([1000e6, 850e6], [1300e6]),
    ([[1000e6, 850e6]], [[1300e6, 1100e6]]),
    ([], []),
    ([1000e6, 850e6], [1300e6, 800e6]),
    ([1000e6, -850e6], [1300e6, 1100e6]),
])
def test_garbled_bands_fail(low, high):
    with pytest.raises(FigureError):
        tuning_pct(low, high)


@pytest.mark.parametrize("low, high", [
    ([850e6, 1000e6], [1100e6, 1300e6]),
    ([1000e6, 850e6], [1100e6, 1300e6]),
    ([1000e6], [1300e6]),
])
def test_bands_out_of_order_fail(low, high):
    with pytest.raises(FigureError):
        overlap_pct(low, high)


def test_steps_out_of_order_fail():
    with pytest.raises(FigureError):
        step_pct([1000e6, 1000e6, 900e6])
    with pytest.raises(FigureError):
        step_pct([1000e6])


@pytest.mark.parametrize("plus, minus, nominal, step", [
    ([1001e6], [999e6], [np.nan], 0.01),
    ([1001e6, 1002e6], [999e6], [1000e6], 0.01),
    ([1001e6], [999e6], [0.0], 0.01),
    ([1001e6], [999e6], [1000e6], 0.0),
    ([1001e6], [999e6], [1000e6], 1.0),
])
def test_garbled_supply_runs_fail(plus, minus, nominal, step):
    with pytest.raises(FigureError):
        supply_sensitivity(plus, minus, nominal, step)


@pytest.mark.parametrize("vctrl, frequency", [
    ([0.6, 0.65, 0.65], [1000e6, 1020e6, 1040e6]),
    ([0.6, 0.65, 0.7], [1000e6, 990e6, 1040e6]),
    ([0.6, 0.65, 0.7], [1000e6, 1020e6]),
    ([0.6, 0.65, np.inf], [1000e6, 1020e6, 1040e6]),
    ([0.6], [1000e6]),
])
def test_garbled_tuning_curve_fails(vctrl, frequency):
    with pytest.raises(FigureError):
        kvco_ratio(vctrl, frequency)


def test_garbled_span_fails():
    with pytest.raises(FigureError):
        span_available(300e6, 1500e6)
    with pytest.raises(FigureError):
        span_needed(1000e6, 500e6, 1.85, 1.2)
    with pytest.raises(FigureError):
        span_needed(500e6, 1000e6, 0.9, 1.2)
    with pytest.raises(FigureError):
        worst_magnitude([])
    with pytest.raises(FigureError):
        reach_over(-1250e6, 1000e6)
    with pytest.raises(FigureError):
        reach_over(np.nan, 1000e6)
