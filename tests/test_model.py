import copy
import csv
import json
import math
import time
from pathlib import Path

import numpy as np
import pytest

from armoredring import model
from armoredring.model import Loop, ModelError, choose
from armoredring.params import load

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "params_typical.json"
WINDOW = [round(0.6 + 0.05 * i, 2) for i in range(14)]


@pytest.fixture(scope="module")
def typical():
    return load(TYPICAL)


def linear_band(code, f_at_low, f_at_high):
    slope = (f_at_high - f_at_low) / 0.65
    return {"band": code, "vctrl_v": WINDOW, "f_hz": [f_at_low + slope * (v - 0.6) for v in WINDOW]}


def with_bands(params, ranges):
    """Copy of params whose bands 0..15 have the given window-end frequencies (slowest bands
    filled in far below 500 MHz)."""
    data = copy.deepcopy(params)
    bands = [linear_band(code, low, high) for code, (low, high) in enumerate(ranges)]
    for code in range(len(ranges), 16):
        bands.append(linear_band(code, 100e6 / (code + 1), 150e6 / (code + 1)))
    data["bands"] = bands
    data["bands_other_temp"] = copy.deepcopy(bands)
    return data


def second_order(r=106e3, c1=21e-12, icp=0.33e-6, kvco=500e6, ref=50e6, n=20):
    """A type II loop with C2 (almost) nil: flat pump table, linear tuning, equal up and down."""
    f0 = n * ref
    band = {"band": 0, "vctrl_v": WINDOW, "f_hz": [f0 + kvco * (v - 0.9) for v in WINDOW]}
    return {
        "corner": "synthetic", "vdd_v": 1.8, "temp_c": 25.0, "ref_hz": ref, "window_v": [0.6, 1.25],
        "preset_levels_v": [0.925, 0.6, 1.25, 0.925],
        "bands": [band] * 16, "bands_other_temp": [band] * 16,
        "pump": {"icp_up_a": [icp] * 32, "icp_down_a": [icp] * 32, "mismatch_pct": 0.0,
                 "noise_white_a2_hz": 1e-23, "noise_flicker_a2": 0.0,
                 "pulse_ratio_up": 1.0, "pulse_ratio_down": 1.0},
        "filter": {"r_ohm": r, "c1_f": c1, "c2_f": 0.0, "vctrl_load_f": 0.0},
        "pfd": {"reset_pulse_s": 100e-12}, "oscillator_lag_s": 0.0,
    }


# closed-form loops

def test_type_two_crossover_and_margin_against_formula():
    params = second_order()
    r, c1, icp, kvco, n = 106e3, 21e-12, 0.33e-6, 500e6, 20
    k = icp * kvco / (n * c1)
    tau = r * c1
    w_c = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)

    f_c, margin = model.crossover(params, n, icp, kvco)
    assert f_c == pytest.approx(w_c / (2 * math.pi), rel=1e-7)
    assert margin == pytest.approx(math.degrees(math.atan(w_c * tau)), abs=1e-6)


def test_continuous_step_against_closed_form():
    r, c1, icp, kvco, n = 106e3, 21e-12, 0.33e-6, 500e6, 20
    w_n = math.sqrt(icp * kvco / (n * c1))
    zeta = r * c1 * w_n / 2
    w_d = w_n * math.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 20e-6, 400)
    closed = np.exp(-zeta * w_n * t) * (np.cos(w_d * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(w_d * t))
    response = model.step_response(second_order(), n, icp, kvco, t)
    assert np.max(np.abs(response - closed)) < 1e-9


def test_third_order_margin_is_zero_minus_pole(typical):
    f_c, margin = model.crossover(typical, 20, 36e-6, 520e6)
    lpf = typical["filter"]
    c2 = lpf["c2_f"] + lpf["vctrl_load_f"]
    tau_z = lpf["r_ohm"] * lpf["c1_f"]
    tau_p = tau_z * c2 / (lpf["c1_f"] + c2)
    tau_l = typical["oscillator_lag_s"]
    w = 2 * math.pi * f_c
    expected = math.atan(w * tau_z) - math.atan(w * tau_p) - math.atan(w * tau_l)
    assert margin == pytest.approx(math.degrees(expected), abs=1e-6)
    assert abs(model.open_loop(typical, 20, 36e-6, 520e6, f_c)) == pytest.approx(1.0, rel=1e-9)


def test_crossover_follows_the_design_rule(typical):
    # 0.93 Icp R Kvco / (2 pi N) for C1/C2 = 13, typed in, which a factor of 2 in Icp or Kvco misses
    icp, kvco, n = 36.31e-6, 522e6, 20
    f_c, margin = model.crossover(typical, n, icp, kvco)
    assert f_c == pytest.approx(0.93 * icp * 14e3 * kvco / (2 * math.pi * n), rel=0.03)
    _, prompt = model.crossover(dict(typical, oscillator_lag_s=0.0), n, icp, kvco)
    assert 58 < prompt < 61
    assert prompt - margin == pytest.approx(math.degrees(math.atan(2 * math.pi * f_c * 6.5e-9)), abs=0.1)
    double_icp, _ = model.crossover(typical, n, 2 * icp, kvco)
    double_kvco, _ = model.crossover(typical, n, icp, 2 * kvco)
    assert 1.8 < double_icp / f_c < 2.1
    assert double_kvco == pytest.approx(double_icp, rel=1e-9)


def test_sampled_loop_is_the_alias_sum(typical):
    icp, kvco, n = 36e-6, 520e6, 20
    ref = typical["ref_hz"]
    k = np.arange(-100000, 100001)
    for f in (0.3e6, 2e6, 11e6):
        aliases = model.open_loop(typical, n, icp, kvco, f + k * ref).sum()
        sampled = model.sampled_open_loop(typical, n, icp, kvco, f)
        assert sampled == pytest.approx(aliases, rel=1e-4)


def test_sampled_margin_tends_to_continuous(typical):
    fast = copy.deepcopy(typical)
    fast["ref_hz"] = 5e9
    _, continuous = model.crossover(fast, 20, 36e-6, 520e6)
    _, sampled = model.sampled_crossover(fast, 20, 36e-6, 520e6)
    assert sampled == pytest.approx(continuous, abs=0.05)

    # the lag filters the aliases, so the penalty of sampling shows best without it
    prompt = dict(typical, oscillator_lag_s=0.0)
    _, continuous = model.crossover(prompt, 20, 36e-6, 520e6)
    _, sampled_50 = model.sampled_crossover(prompt, 20, 36e-6, 520e6)
    assert sampled_50 < continuous - 0.3


def test_time_domain_step_against_closed_form():
    # zeta 0.7 and a natural frequency of 100 kHz, 1/500 of the reference, so sampling moves
    # the response by about half a percent of the step. A 50 ps step keeps the pump's
    # proportional kick from shortening its own pulse.
    params = second_order()
    params["filter"]["vctrl_load_f"] = 1e-15
    r, c1, icp, kvco, n = 106e3, 21e-12, 0.33e-6, 500e6, 20
    w_n = math.sqrt(icp * kvco / (n * c1))
    zeta = r * c1 * w_n / 2
    w_d = w_n * math.sqrt(1 - zeta ** 2)

    loop = Loop(params, n=n, band=0, trim=0, vctrl=0.9, phase_s=50e-12)
    errors = []
    for _ in range(700):
        for t, level in loop.cycle():
            if level:
                errors.append(t if t < loop.period_s / 2 else t - loop.period_s)
    t = np.arange(700) * loop.period_s
    closed = np.exp(-zeta * w_n * t) * (np.cos(w_d * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(w_d * t))
    assert zeta == pytest.approx(0.7, abs=0.01)
    assert np.max(np.abs(np.array(errors[:700]) / 50e-12 - closed)) < 0.008


def test_time_domain_step_against_sampled_loop(typical):
    point = model.operating_point(typical, 20)
    edges = model.loop_step(typical, 20, 100e-12, 300)[:300]
    steady = edges[-1]
    measured = (edges - steady) / (edges[0] - steady)
    small_signal = model.sampled_step_response(typical, 20, point["icp_a"], point["kvco_hz_v"], 300)
    assert np.max(np.abs(measured - small_signal)) < 0.01
    assert -5e-12 < steady < -1e-12  # up 1 % stronger than down, so fb settles early


# noise

def test_ring_noise_is_hajimiri(typical):
    ring = typical["ring_noise"]
    by_hand = 10 * math.log10(6 * 0.3 ** 2 * 3e-23 / (2 * (30e-15) ** 2 * (2 * math.pi * 1e6) ** 2))
    assert ring["nodes"] == 6 and ring["isf_rms"] == 0.3 and ring["qmax_c"] == 30e-15
    s_phi = model._free_ring(typical, 1e9, np.array([1e6]))
    flicker = 6 * 0.05 ** 2 * 3e-17 / 1e6 / (2 * (30e-15) ** 2 * (2 * math.pi * 1e6) ** 2)
    assert model.dbc_hz(s_phi)[0] == pytest.approx(10 * math.log10(10 ** (by_hand / 10) + flicker), abs=0.01)
    assert model.dbc_hz(model._free_ring(typical, 0.5e9, np.array([1e6])))[0] == pytest.approx(
        model.dbc_hz(s_phi)[0] - 6.02, abs=0.01)


def test_noise_sources_at_their_limits(typical):
    point = model.operating_point(typical, 20)
    n, icp, kvco = 20, point["icp_a"], point["kvco_hz_v"]
    noise = model.phase_noise(typical, point, np.array([1e3, 25e6]))

    # in band, pump and reference pass with N^2 and (2 pi N / Icp)^2
    share = 300e-12 * 1.03 * 50e6
    pump = (share * 1.6e-23 + share ** 2 * 1.6e-17 / 1e3) * (2 * math.pi * n / icp) ** 2
    assert noise["pump"][0] == pytest.approx(pump, rel=1e-3)
    assert noise["reference"][0] == pytest.approx(2 * 10 ** -14.5 * n ** 2, rel=1e-3)

    # far out, the resistor's 4kTR moves the oscillator directly, with C2's roll-off
    lpf = typical["filter"]
    c2 = lpf["c2_f"] + lpf["vctrl_load_f"]
    w = 2 * math.pi * 25e6
    shunt = lpf["c1_f"] ** 2 / ((lpf["c1_f"] + c2) ** 2 + (w * 14e3 * lpf["c1_f"] * c2) ** 2)
    resistor = 4 * 1.380649e-23 * 298.15 * 14e3 * shunt * (kvco / 25e6) ** 2
    assert noise["resistor"][1] == pytest.approx(resistor, rel=0.02)
    assert noise["buffer"][0] == noise["buffer"][1] == pytest.approx(2e-15)


def test_jitter_of_a_known_spectrum(typical):
    # white S_phi of 1e-12 rad^2/Hz everywhere gives sqrt(1e-12 * band) / (2 pi f0)
    point = {"f0_hz": 1e9}
    original = model.phase_noise
    try:
        model.phase_noise = lambda params, point, f: {"flat": np.full_like(f, 1e-12)}
        jitter = model.jitter_estimate(typical, point)
    finally:
        model.phase_noise = original
    assert jitter["total"] == pytest.approx(math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * 1e9), rel=1e-3)


def test_ripple_jitter_against_an_edge_train(typical):
    # periods of a ring whose frequency swings by K_j * 20 mV at fm, edges solved numerically
    f0, ripple = 1e9, 20e-3
    swing = typical["ring_supply_gain"] * f0 / typical["vdd_v"] * ripple
    assert model.ripple_cycle_jitter(typical, f0, ripple, 1e6) == pytest.approx(
        swing * 2 * math.pi * 1e6 / (math.sqrt(2) * f0 ** 3), rel=1e-4)

    for fm in (10e6, 100e6, 300e6):
        w = 2 * math.pi * fm
        differences = []
        for theta in np.linspace(0, 2 * math.pi, 7, endpoint=False):
            def cycles(t):
                return f0 * t + swing / w * (np.sin(w * t + theta) - math.sin(theta))
            edges = [0.0]
            for k in range(1, 400):
                t = edges[-1] + 1 / f0
                for _ in range(5):
                    t -= (cycles(t) - k) / (f0 + swing * math.cos(w * t + theta))
                edges.append(t)
            differences += list(np.diff(np.diff(edges)))
        measured = math.sqrt(np.mean(np.square(differences)))
        assert model.ripple_cycle_jitter(typical, f0, ripple, fm) == pytest.approx(measured, rel=0.01)


# figures

def test_figures_on_typical(typical):
    result = model.figures(typical)
    assert 1.4 < result["bw_min_mhz"] <= result["bw_lock_min_mhz"]
    assert result["bw_lock_max_mhz"] <= result["bw_max_mhz"] < 2.6
    assert result["pm_min_deg"] <= result["pm_lock_min_deg"]
    assert result["pm_sampled_min_deg"] < result["pm_lock_min_deg"]
    assert 10 <= result["rj_worst_n"] <= 20
    assert result["rj_worst_ps"] >= result["rj_rms_ps"]
    at_1ghz = model.jitter_estimate(typical, model.operating_point(typical, 20))["total"]
    assert result["rj_rms_ps"] == pytest.approx(at_1ghz * 1e12, rel=1e-9)
    sources = [result[f"rj_{name}_ps"] for name in model.SOURCES]
    assert result["rj_rms_ps"] == pytest.approx(math.sqrt(sum(x * x for x in sources)), rel=1e-9)


def test_n20_row_by_hand(typical):
    # band 2 at 0.93 V with 522 MHz/V; its counts 131.4 and 185.7 read a span of 53 to 55,
    # and code 9 (span 53, 2.4 % high) is further off than code 8 (1.2 % low), so the row
    # takes 27.4 uA * 3.037^(9/31) with down 1 % under up
    row = next(row for row in model.loop_rows(typical) if row["n"] == 20)
    icp = 27.4e-6 * 3.037 ** (9 / 31) * 0.995
    assert (row["band"], row["trim"], row["psel"]) == (2, 9, 0)
    assert row["v_lock"] == pytest.approx(0.93, abs=1e-3)
    assert row["kvco_hz_v"] == pytest.approx(522e6, rel=0.005)
    assert row["icp_a"] == pytest.approx(icp, rel=1e-4)
    assert row["crossover_hz"] == pytest.approx(0.93 * icp * 14e3 * 522e6 / (2 * math.pi * 20), rel=0.01)


def test_figures_catch_a_doubled_pump(typical):
    doubled = copy.deepcopy(typical)
    doubled["pump"]["icp_up_a"] = [2 * x for x in typical["pump"]["icp_up_a"]]
    doubled["pump"]["icp_down_a"] = [2 * x for x in typical["pump"]["icp_down_a"]]
    base, moved = model.figures(typical), model.figures(doubled)
    assert 1.7 < moved["bw_lock_max_mhz"] / base["bw_lock_max_mhz"] < 2.1
    assert moved["bw_max_mhz"] > 2.6


def test_pulse_ratios_scale_the_pump_as_pulses_deliver_it(typical):
    weak = copy.deepcopy(typical)
    weak["pump"]["pulse_ratio_up"] = 0.9
    weak["pump"]["pulse_ratio_down"] = 0.5
    up, down = typical["pump"]["icp_up_a"][16], typical["pump"]["icp_down_a"][16]
    assert model.pump_current(weak, 16) == pytest.approx(0.5 * (0.9 * up + 0.5 * down))
    assert model.pump_current(typical, 16) == pytest.approx(0.5 * (up + down))

    # Charge of the first pulse, fb late for up and early for down. The difference
    # between 2 ns and 1 ns leaves out the reset pulse, in which both sources run.
    lpf = typical["filter"]

    def charge(params, phase):
        loop = model.Loop(params, n=20, band=2, trim=16, vctrl=0.93, phase_s=phase)
        loop.loop_en = True
        loop.cycle()
        return (lpf["c1_f"] * (loop.vzero_v - 0.93)
                + (lpf["c2_f"] + lpf["vctrl_load_f"]) * (loop.vctrl_v - 0.93))

    def step(params, sign):
        return charge(params, sign * 2e-9) - charge(params, sign * 1e-9)

    assert step(weak, 1) / step(typical, 1) == pytest.approx(0.9, rel=0.05)
    assert step(weak, -1) / step(typical, -1) == pytest.approx(0.5, rel=0.05)


def test_figures_catch_a_ring_gain_the_trim_cannot_follow(typical):
    # Kvco doubled about every lock point while calibration still reads the old window ends
    steep = copy.deepcopy(typical)
    for entry in steep["bands"]:
        mid = np.interp(0.925, entry["vctrl_v"], entry["f_hz"])
        entry["f_hz"] = [mid + 2 * (f - mid) for f in entry["f_hz"]]
    base, moved = model.figures(typical), model.figures(steep)
    assert 1.4 < base["bw_lock_min_mhz"] and base["bw_lock_max_mhz"] < 2.6
    assert moved["bw_lock_max_mhz"] > 2.6 or moved["bw_lock_min_mhz"] < 1.4


def test_noise_csv(tmp_path, typical):
    path = model.write_noise_csv(typical, tmp_path / "noise.csv", 20)
    with open(path) as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["offset_hz", "ring", "pump", "resistor", "reference", "divider", "buffer", "total"]
    values = np.array(rows[1:], dtype=float)
    assert values.shape == (301, 8)
    assert np.all(values[:, 7] >= values[:, 1:7].max(axis=1) - 1e-3)
    assert values[0, 0] == pytest.approx(1e3) and values[-1, 0] == pytest.approx(25e6)


def test_command_line(tmp_path, capsys):
    assert model.main([str(TYPICAL), "--noise-csv", str(tmp_path / "pn.csv")]) == 0
    out = capsys.readouterr().out
    assert "rj estimate ps" in out and "rj_rms_ps = " in out and "pm_sampled_min_deg = " in out
    assert (tmp_path / "pn.csv").exists()
    assert model.main([str(tmp_path / "missing.json")]) == 1
    assert model.main([str(CASES / "params_garbled.json")]) == 1


def test_command_line_errors_name_their_cause(tmp_path, capsys, typical):
    assert model.main([str(TYPICAL), "--noise-csv", str(tmp_path / "absent" / "pn.csv")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "absent" in captured.err and "Traceback" not in captured.err

    fast = dict(json.loads(TYPICAL.read_text()), ref_hz=100e6)
    path = tmp_path / "fast.json"
    path.write_text(json.dumps(fast))
    assert model.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert str(path) in error and "100 MHz" in error and "50 MHz" in error


# retune on fresh counts

def test_retune_on_its_own_table_matches_the_choice(typical):
    for n in range(10, 21):
        band, trim, psel, _, path = model.retune(typical, n)
        assert (band, trim, psel) == model.choose(typical, n)[:3] and path == "table"


def test_retune_trims_from_the_running_gain(typical):
    # the table counted with every band's gain 1.4 times the running one, same centres
    params = with_bands(typical, [(1150e6, 1450e6), (900e6, 1150e6), (700e6, 900e6)])
    params["bands_other_temp"] = with_bands(typical, [(1090e6, 1510e6), (860e6, 1190e6), (660e6, 940e6)])["bands"]
    for n in (15, 20):
        band, trim, _, _, _ = model.retune(params, n, calibrated="other")
        low, high = (band_ends(params, band))
        assert trim == model.counted_trim(n, low, high)
        assert trim != model.choose(params, n, "other")[1]


def band_ends(params, band):
    entry = params["bands"][band]
    return float(np.interp(0.6, entry["vctrl_v"], entry["f_hz"])), float(np.interp(1.25, entry["vctrl_v"], entry["f_hz"]))


def test_retune_rescales_a_fast_table(typical):
    # counted 25 % fast: band 1 holds 1000 MHz on the table, band 0 does as the die runs now
    running = [(900e6, 1250e6), (700e6, 960e6), (560e6, 760e6)]
    params = with_bands(typical, running)
    params["bands_other_temp"] = with_bands(typical, [(1.25 * low, 1.25 * high) for low, high in running])["bands"]
    band, _, _, v_target, path = model.retune(params, 20, calibrated="other")
    assert (band, path) == (0, "rescaled") and 0.6 < v_target < 1.25


def test_retune_searches_when_the_rescale_misses(typical):
    running = [(1500e6, 1900e6), (900e6, 1200e6), (600e6, 800e6)]
    params = with_bands(typical, running)
    # the table puts 1000 MHz in band 2, which runs slower than that, and its ratio points at band 0
    params["bands_other_temp"] = with_bands(typical, [(1300e6, 1700e6), (1100e6, 1400e6), (850e6, 1150e6)])["bands"]
    band, _, psel, _, path = model.retune(params, 20, calibrated="other")
    assert path == "search" and band == 1 and psel == 0


def test_drift_figures_cover_the_window(typical):
    rows = model.loop_rows(typical, jitter=False, table="other")
    drift = model.drift_figures(rows)
    assert set(drift) == {"bw_drift_min_mhz", "bw_drift_max_mhz", "pm_drift_min_deg"}
    assert drift["bw_drift_min_mhz"] <= min(row["crossover_hz"] for row in rows) / 1e6
    assert drift["pm_drift_min_deg"] <= min(row["margin_deg"] for row in rows)


def test_cal_fail_stops_the_figures(typical):
    slow = with_bands(typical, [(450e6, 830e6)])
    with pytest.raises(ModelError, match="N = 17 has no band"):
        model.figures(slow)


# controller choice

def test_trim_code_by_hand():
    # 2 pi 2 MHz 20 / (0.93 * 14 kOhm * 522 MHz/V) = 36.98 uA, 31 ln(1.3497) / ln(3.037) = 8.36
    assert model.trim_code(20, 522e6) == 8
    assert model.trim_code(10, 522e6) == 0
    assert model.trim_code(20, 200e6) == 31
    assert model.trim_code(20, 20e6) == 31
    assert model.trim_code(10, 5e9) == 0


def test_choose_takes_the_larger_margin_in_both_orders(typical):
    # 1 GHz sits 10 % above one band's low end and 20 % below the other's high end
    narrow, wide = (909e6, 1300e6), (800e6, 1200e6)
    first = with_bands(typical, [(1100e6, 1500e6), narrow, wide])
    second = with_bands(typical, [(1100e6, 1500e6), wide, narrow])
    assert choose(first, 20)[0] == 2
    assert choose(second, 20)[0] == 1


def test_choose_preset_and_target(typical):
    params = with_bands(typical, [(1100e6, 1500e6), (900e6, 1100e6), (700e6, 930e6)])
    band, trim, psel, v_target = choose(params, 20)
    assert band == 1
    assert v_target == pytest.approx(0.6 + 0.65 * 0.5)
    assert psel == 0
    assert trim == model.trim_code(20, 200e6 / 0.65)

    band, _, psel, v_target = choose(params, 18)
    assert (band, psel) == (2, 2) and v_target == pytest.approx(0.6 + 0.65 * 200 / 230)
    low = with_bands(typical, [(1100e6, 1500e6), (880e6, 1300e6)])
    assert choose(low, 18)[2] == 1


def test_choose_presets_against_nominal_levels(typical):
    # v_target 0.73 V is nearer the nominal low level, but nearer mid among these measured ones
    params = with_bands(typical, [(1100e6, 1500e6), (800e6, 1300e6)])
    params["preset_levels_v"] = [0.85, 0.55, 1.2, 0.85]
    band, _, psel, v_target = choose(params, 18)
    assert band == 1 and v_target == pytest.approx(0.73)
    assert psel == 1


def test_choose_fails_outside(typical):
    unreachable = with_bands(typical, [(1100e6, 1500e6), (500e6, 980e6)])
    assert choose(unreachable, 20) is None
    assert choose(unreachable, 19) is not None
    for n in (9, 21, 0, -20, 20.0, True):
        assert choose(typical, n) is None


def test_calibration_stops_above_one_gigahertz(typical):
    params = with_bands(typical, [(1400e6, 1900e6), (1050e6, 1400e6), (800e6, 1100e6)])
    counted = [band for band, _, _ in model.calibration_table(params)]
    assert counted == list(range(15, 0, -1))


def test_choose_reads_the_other_table(typical):
    stale = copy.deepcopy(typical)
    stale["bands_other_temp"] = with_bands(typical, [(1100e6, 1500e6), (700e6, 1050e6)])["bands"]
    assert choose(stale, 20, "other")[0] == 1
    assert choose(stale, 20)[0] == 2
    with pytest.raises(ModelError):
        choose(stale, 20, "stale")


# time-domain loop

def locked_loop(params, n=20, phase_s=0.0):
    point = model.operating_point(params, n)
    return Loop(params, n=n, band=point["band"], trim=point["trim"], vctrl=point["v_lock"],
                phase_s=phase_s)


def run(loop, cycles):
    edges = []
    for k in range(cycles):
        edges += [(k, t, level) for t, level in loop.cycle()]
    return edges


def test_locks_from_a_phase_step(typical):
    loop = locked_loop(typical, phase_s=1e-9)
    run(loop, 500)
    assert abs(loop.phase_error_s + 3.0e-12) < 0.2e-12
    assert abs(loop.frequency_error_ppm) < 1


def test_locks_from_a_preset(typical):
    band, trim, psel, _ = choose(typical, 20)
    loop = Loop(typical, n=20, band=band, trim=trim, vctrl=0.7, phase_s=3e-9)
    loop.loop_en, loop.preset, loop.psel = False, True, psel
    run(loop, 60)
    assert loop.vctrl_v == pytest.approx(typical["preset_levels_v"][psel], abs=2e-3)

    loop.preset, loop.loop_en = False, True
    run(loop, 750)
    assert abs(loop.frequency_error_ppm) < 1
    assert abs(loop.phase_error_s) < 5e-12
    assert loop.vctrl_v == pytest.approx(model.operating_point(typical, 20)["v_lock"], abs=1e-3)


def test_fb_edges_in_lock(typical):
    loop = locked_loop(typical)
    run(loop, 300)
    edges = run(loop, 100)
    rising = [(k, t) for k, t, level in edges if level]
    falling = [(k, t) for k, t, level in edges if not level]
    assert len(rising) == 100 and len(falling) == 100
    assert loop.frequency_hz * loop.period_s == pytest.approx(20, abs=1e-6)
    high = [(kf - kr) * loop.period_s + tf - tr for (kr, tr), (kf, tf) in zip(rising, falling[1:])]
    assert np.allclose(high, 1e-9, rtol=1e-3)


def test_change_of_n_waits_for_the_reload(typical):
    loop = locked_loop(typical)
    last = [t for _, t, level in run(loop, 300)[-2:] if level][-1] - loop.period_s
    loop.n = 19
    edges = run(loop, 3)
    rising = [last] + [k * loop.period_s + t for k, t, level in edges if level]
    assert rising[1] - rising[0] == pytest.approx(20e-9, rel=1e-3)
    assert rising[2] - rising[1] == pytest.approx(19e-9, rel=2e-3)

    point = model.operating_point(typical, 19)
    loop.band, loop.trim = point["band"], point["trim"]
    run(loop, 750)
    assert abs(loop.frequency_error_ppm) < 1
    assert loop.frequency_hz == pytest.approx(950e6, rel=1e-6)


def test_loop_enable_and_preset(typical):
    loop = Loop(typical, n=20, band=2, trim=8, vctrl=0.8, phase_s=5e-9)
    loop.loop_en = False
    edges = run(loop, 100)
    assert loop.vctrl_v == pytest.approx(0.8, abs=1e-12)
    assert loop.vzero_v == pytest.approx(0.8, abs=1e-12)
    assert sum(level for _, _, level in edges) > 80
    assert loop.frequency_hz == pytest.approx(model.TuningCurve(typical["bands"][2]).frequency(0.8))

    loop.preset, loop.psel = True, 2
    run(loop, 100)
    assert loop.vctrl_v == pytest.approx(1.258, abs=1e-3)
    assert loop.vzero_v == pytest.approx(1.258, abs=1e-3)


def test_divider_reset(typical):
    loop = locked_loop(typical)
    run(loop, 10)
    loop.div_rst, loop.loop_en = True, False
    edges = run(loop, 5)
    assert all(level == 0 for _, _, level in edges)
    loop.div_rst = False
    edges = run(loop, 2)
    rising = [k * loop.period_s + t for k, t, level in edges if level]
    assert rising[0] < 1.01 / loop.frequency_hz
    assert rising[1] - rising[0] == pytest.approx(20 / loop.frequency_hz, rel=1e-6)


def test_other_table_moves_the_oscillator(typical):
    loop = Loop(typical, n=20, band=2, trim=8, vctrl=0.93, table="other")
    loop.loop_en = False
    run(loop, 2)
    assert loop.frequency_hz == pytest.approx(0.94 * model.frequency_at(typical["bands"][2], 0.93), rel=1e-3)
    loop.table = "corner"
    run(loop, 2)
    assert loop.frequency_hz == pytest.approx(model.frequency_at(typical["bands"][2], 0.93), rel=1e-6)


def test_bad_inputs(typical):
    loop = locked_loop(typical)
    for name, value in (("band", 16), ("trim", -1), ("psel", 4), ("n", 1), ("table", "stale")):
        saved = getattr(loop, name)
        setattr(loop, name, value)
        with pytest.raises(ModelError, match=name):
            loop.cycle()
        setattr(loop, name, saved)


def test_cycle_is_fast(typical):
    loop = locked_loop(typical, phase_s=100e-12)
    start = time.perf_counter()
    run(loop, 200)
    assert (time.perf_counter() - start) / 200 < 1e-3


def test_choose_trims_from_counts_at_the_worse_phase(typical):
    # 430 and 568 MHz count 68.8 and 90.9, so the span reads 21, 22 or 23 and the
    # controller's code is 16, 14 or 13; 16 lies 6.9 % high and 13 lies 4.0 % low
    params = with_bands(typical, [(1100e6, 1500e6), (430e6, 568e6)])
    band, trim, _, _ = choose(params, 10)
    assert band == 1
    assert model.trim_code(10, 138e6 / 0.65) == 14
    assert trim == 16
    assert model.counted_trim(10, 430e6, 568e6) == 16

    # counts that land on whole numbers read exactly, and a wrong order is caught
    assert model.counted_trim(20, 900e6, 1100e6) == model.trim_code(20, 200e6 / 0.65)
    with pytest.raises(ModelError):
        model.counted_trim(10, 568e6, 430e6)


def stepped_through_pole(segment, tau, start, stop):
    """vctrl of the segment through one pole of tau, by small exact-decay steps."""
    t = np.linspace(0, stop, 300001)
    level = np.empty_like(t)
    level[0] = start
    for k in range(1, t.size):
        dt = t[k] - t[k - 1]
        drive = segment.vctrl(0.5 * (t[k] + t[k - 1]))
        level[k] = drive + (level[k - 1] - drive) * math.exp(-dt / tau)
    return t, level


def test_lagged_control_against_integrated_pole(typical):
    # a pump-on segment of the filter, its vctrl through a 6.5 ns pole
    segment = model._Filter(typical).segment(0.90, 0.93, 36e-6, False, 0.925)
    tau, start, stop = 6.5e-9, 0.95, 30e-9
    t, level = stepped_through_pole(segment, tau, start, stop)
    assert segment.lagged(stop, start, tau) == pytest.approx(level[-1], abs=1e-7)
    assert segment.lagged_integral(stop, start, tau) == pytest.approx(np.trapezoid(level, t), rel=1e-7)
    assert segment.lagged(0.0, start, tau) == pytest.approx(start, abs=1e-12)


def test_lagged_control_with_the_pole_on_a_filter_mode(typical):
    # the lag equal to a filter mode's time constant, exactly and a hair either side
    segment = model._Filter(typical).segment(0.90, 0.93, 36e-6, False, 0.925)
    lam = min(lam for lam in segment.lam if lam < 0)
    tau, start, stop = -1 / lam, 0.95, 3 / -lam
    t, level = stepped_through_pole(segment, tau, start, stop)
    assert segment.lagged(stop, start, tau) == pytest.approx(level[-1], abs=1e-7)
    assert segment.lagged_integral(stop, start, tau) == pytest.approx(np.trapezoid(level, t), rel=1e-7)

    # the general form just outside the threshold meets the exact one on a straight line
    for read in (segment.lagged, segment.lagged_integral):
        sides = [read(stop, start, tau * (1 + share)) for share in (-2e-6, 2e-6)]
        assert read(stop, start, tau) == pytest.approx(sum(sides) / 2, rel=1e-9)
        assert read(stop, start, tau * (1 + 1e-7)) == pytest.approx(read(stop, start, tau), rel=1e-6)


# ripple at clk: the ring's frequency modulation and the buffer's delay

def clock_edges(f0, swing_hz, fm, delay_s_per_v, ripple, count):
    """clk edges of a ring swinging by swing_hz at fm behind a buffer whose delay follows the supply.

    The supply is vdd + ripple cos(2 pi fm t); the ring's phase is integrated in closed form
    and each edge solved by Newton's method, then the buffer's delay at that time is added.
    """
    w = 2 * math.pi * fm
    edges = [0.0]
    for k in range(1, count):
        t = edges[-1] + 1 / f0
        for _ in range(6):
            t -= (f0 * t + swing_hz / w * math.sin(w * t) - k) / (f0 + swing_hz * math.cos(w * t))
        edges.append(t)
    edges = np.array(edges)
    return edges + delay_s_per_v * ripple * np.cos(w * edges)


@pytest.mark.parametrize("fm", [10e6, 100e6, 300e6])
@pytest.mark.parametrize("gain, delay", [(0.5, 0.0), (0.0, -40e-12), (-0.2, 25e-12), (0.2, 25e-12)])
def test_ripple_clock_jitter_against_an_edge_train(typical, fm, gain, delay):
    f0, ripple = 1e9, 20e-3
    params = dict(typical, ring_supply_gain=gain, buffer_delay_s_per_v=delay)
    edges = clock_edges(f0, gain * f0 / typical["vdd_v"] * ripple, fm, delay, ripple, 1200 if fm < 5e7 else 400)
    measured = math.sqrt(np.mean(np.square(np.diff(edges, 2))))
    assert model.ripple_clock_jitter(params, f0, ripple, fm) == pytest.approx(measured, rel=0.01)


def test_ripple_clock_jitter_without_buffer_is_the_ring_alone(typical):
    params = dict(typical, buffer_delay_s_per_v=0.0)
    for fm in (10e6, 30e6, 100e6, 300e6):
        assert model.ripple_clock_jitter(params, 1e9, 20e-3, fm) == pytest.approx(
            model.ripple_cycle_jitter(params, 1e9, 20e-3, fm), rel=1e-9)


def test_ripple_tie_adds_in_quadrature(typical):
    # 0.18 %/% at 100 MHz gives 3.18 ps from the ring, 40 ps/V gives 0.8 ps from the buffer
    params = dict(typical, ring_supply_gain=-0.18, buffer_delay_s_per_v=40e-12, vdd_v=1.8)
    ring = 0.18 * 20e-3 / (1.8 * 2 * math.pi * 100e6)
    assert ring == pytest.approx(3.183e-12, rel=1e-3)
    assert model.ripple_tie_amplitude(params, 20e-3, 100e6) == pytest.approx(math.hypot(ring, 0.8e-12), rel=1e-9)


def test_ripple_cycle_jitter_takes_the_gain_size(typical):
    rising = model.ripple_cycle_jitter(dict(typical, ring_supply_gain=0.03), 1e9, 20e-3, 100e6)
    falling = model.ripple_cycle_jitter(dict(typical, ring_supply_gain=-0.03), 1e9, 20e-3, 100e6)
    assert rising > 0 and falling == pytest.approx(rising, rel=1e-12)


# ripple with a measured supply transfer: gains with phase

def transfer(ring_delay=0.0, ramp=0.0, ring_poles=(), buffer_delay=0.0, buffer_poles=(), buffer_rate=0.0):
    return {"ring": {"delay_s_per_v": ring_delay, "ramp_per_v": ramp, "rate_s2_per_v": 0.0,
                     "poles": [list(p) for p in ring_poles]},
            "buffer": {"delay_s_per_v": buffer_delay, "ramp_per_v": 0.0, "rate_s2_per_v": buffer_rate,
                       "poles": [list(p) for p in buffer_poles]}}


def test_edge_transfer_of_one_pole():
    # b / (1 + j) at w tau = 1: half of b in size, 45 degrees behind
    tau = 5e-9
    fm = 1 / (2 * math.pi * tau)
    h = model.edge_transfer({"delay_s_per_v": 0.0, "ramp_per_v": 0.0, "rate_s2_per_v": 0.0, "poles": [[2e-12, tau]]},
                            fm)
    assert abs(h) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-12)
    assert math.degrees(np.angle(h)) == pytest.approx(-45.0, abs=1e-9)


def test_edge_transfer_of_a_slope_term_leads_by_a_quarter():
    h = model.edge_transfer({"delay_s_per_v": 0.0, "ramp_per_v": 0.0, "rate_s2_per_v": 1e-20, "poles": []}, 100e6)
    assert h == pytest.approx(2j * math.pi * 100e6 * 1e-20, rel=1e-12)


def test_ring_gain_from_a_ramp_is_the_static_gain(typical):
    # edges that drift by -g / vdd a second per volt: a flat, real gain g
    params = dict(typical, vdd_v=1.8, supply_transfer=transfer(ramp=-0.3 / 1.8))
    for fm in (10e6, 300e6):
        assert model.ring_gain(params, fm) == pytest.approx(0.3, rel=1e-12)


def test_ring_gain_of_a_settling_pole_rises_with_frequency(typical):
    # H = b / (1 + s tau) gives G = -vdd s b / (1 + s tau), which tends to -vdd b / tau
    tau, b = 4e-9, -1.6e-9
    params = dict(typical, vdd_v=1.8, supply_transfer=transfer(ring_poles=[(b, tau)]))
    corner = 1 / (2 * math.pi * tau)
    gain = model.ring_gain(params, corner)
    assert abs(gain) == pytest.approx(1.8 * -b / tau / math.sqrt(2), rel=1e-12)
    assert math.degrees(np.angle(gain)) == pytest.approx(45.0, abs=1e-9)
    assert abs(model.ring_gain(params, 1e12)) == pytest.approx(1.8 * -b / tau, rel=1e-3)


@pytest.mark.parametrize("ring_delay, buffer_delay, total", [
    (3e-12, 2e-12, 5e-12), (3e-12, -2e-12, 1e-12), (-2e-12, 3e-12, 1e-12), (0.0, -4e-12, 4e-12)])
def test_edge_errors_in_phase_add_as_numbers(typical, ring_delay, buffer_delay, total):
    params = dict(typical, supply_transfer=transfer(ring_delay=ring_delay, buffer_delay=buffer_delay))
    assert model.ripple_tie_amplitude(params, 20e-3, 100e6) == pytest.approx(20e-3 * total, rel=1e-12)


def test_edge_errors_a_quarter_period_apart_add_in_quadrature(typical):
    # the static case written as a transfer: a ramp for the ring, a flat delay for the buffer
    params = dict(typical, vdd_v=1.8, supply_transfer=transfer(ramp=0.18 / 1.8, buffer_delay=40e-12))
    ring = 0.18 * 20e-3 / (1.8 * 2 * math.pi * 100e6)
    assert model.ripple_tie_amplitude(params, 20e-3, 100e6) == pytest.approx(math.hypot(ring, 0.8e-12), rel=1e-12)


def phased_clock_edges(f0, swing_hz, gain_phase, delay_s, delay_phase, fm, count):
    """clk edges for a supply cos(w t): ring frequency swing_hz cos(w t + gain_phase), buffer
    delay delay_s cos(w t + delay_phase)."""
    w = 2 * math.pi * fm
    edges = [0.0]
    for k in range(1, count):
        t = edges[-1] + 1 / f0
        for _ in range(6):
            cycles = f0 * t + swing_hz / w * (math.sin(w * t + gain_phase) - math.sin(gain_phase))
            t -= (cycles - k) / (f0 + swing_hz * math.cos(w * t + gain_phase))
        edges.append(t)
    edges = np.array(edges)
    return edges + delay_s * np.cos(w * edges + delay_phase)


@pytest.mark.parametrize("fm", [10e6, 100e6, 300e6])
@pytest.mark.parametrize("b, buffer, rate", [(-2e-10, 100e-12, 0.0), (-2e-10, -100e-12, 5e-20),
                                             (2e-10, 150e-12, -5e-20)])
def test_ripple_clock_jitter_with_phases_against_an_edge_train(typical, fm, b, buffer, rate):
    f0, ripple, vdd, tau, tau_buffer = 1e9, 20e-3, 1.8, 4e-9, 2e-9
    params = dict(typical, vdd_v=vdd, supply_transfer=transfer(ring_poles=[(b, tau)], buffer_rate=rate,
                                                               buffer_poles=[(buffer, tau_buffer)]))
    # the same transfers written out independently
    s = 2j * math.pi * fm
    gain = -vdd * s * b / (1 + s * tau)
    delay = buffer / (1 + s * tau_buffer) + rate * s
    edges = phased_clock_edges(f0, abs(gain) * f0 / vdd * ripple, np.angle(gain), abs(delay) * ripple,
                               np.angle(delay), fm, 1200 if fm < 5e7 else 400)
    measured = math.sqrt(np.mean(np.square(np.diff(edges, 2))))
    assert model.ripple_clock_jitter(params, f0, ripple, fm) == pytest.approx(measured, rel=0.01)


def test_ripple_cycle_jitter_takes_the_transfer_gain(typical):
    tau, b = 4e-9, -1.6e-9
    params = dict(typical, vdd_v=1.8, supply_transfer=transfer(ring_poles=[(b, tau)]))
    flat = dict(typical, vdd_v=1.8, ring_supply_gain=abs(model.ring_gain(params, 100e6)))
    flat.pop("supply_transfer", None)
    assert model.ripple_cycle_jitter(params, 1e9, 20e-3, 100e6) == pytest.approx(
        model.ripple_cycle_jitter(flat, 1e9, 20e-3, 100e6), rel=1e-12)


def test_loop_on_the_corner_table_alone(typical):
    # the loop bench measures no other-temperature table
    params = {name: value for name, value in typical.items() if name != "bands_other_temp"}
    loop = model.Loop(params, n=20, band=2, trim=9, vctrl=0.95)
    loop.cycle()
    assert loop.time_s > 0
    loop.table = "other"
    with pytest.raises(ModelError, match="other end of the temperature range"):
        loop.cycle()


# window comparator bits

def test_window_bits_follow_vctrl_against_the_taps(typical):
    loop = Loop(typical, n=20, band=8, trim=16, vctrl=0.925)
    low, high = (fraction * typical["vdd_v"] for fraction in model.WINDOW_TRIP_FRACTIONS)
    assert low < 0.6 and high > 1.25
    for vctrl, bits in ((0.925, (0, 0)), (0.6, (0, 0)), (1.25, (0, 0)),
                        (low - 0.01, (1, 0)), (high + 0.01, (0, 1)), (0.0, (1, 0)), (typical["vdd_v"], (0, 1))):
        loop.vctrl_v = vctrl
        assert loop.window_bits() == bits


# a loop that keeps its band and trim while the die crosses the temperature range

def stretched(params, band, top_hz, points=()):
    """params with band's curve scaled to top_hz at the window's top, and points beyond it on
    the last slope."""
    data = copy.deepcopy(params)
    row = data["bands"][band]
    scale = top_hz / row["f_hz"][-1]
    row["f_hz"] = [f * scale for f in row["f_hz"]]
    slope = (row["f_hz"][-1] - row["f_hz"][-2]) / (row["vctrl_v"][-1] - row["vctrl_v"][-2])
    for v in points:
        row["vctrl_v"].append(v)
        row["f_hz"].append(row["f_hz"][-1] + slope * (v - row["vctrl_v"][-2]))
    return data


def test_locked_rows_past_the_window_hold_until_the_comparator_trips():
    params = load(CASES / "params_tt_025C_1v80.json")
    trip_high = model.window_trips(params)[1]
    assert trip_high == pytest.approx(1.425)
    picks = {16: {(5, 14, 0)}}

    short = stretched(params, 5, 0.99 * 800e6)
    assert model.locked_reach(short, picks) == {5: [1.3375, 1.425]}
    with pytest.raises(ModelError):
        model.locked_rows(short, picks)

    held = stretched(params, 5, 0.99 * 800e6, points=(1.3375, 1.425))
    assert model.locked_reach(held, picks) == {}
    rows, lost = model.locked_rows(held, picks)
    assert lost == [] and len(rows) == 1
    assert 1.25 < rows[0]["v_lock"] < trip_high
    assert model.locked_figures(rows)["bw_locked_min_mhz"] == pytest.approx(rows[0]["crossover_hz"] / 1e6)

    tripped = stretched(params, 5, 0.8 * 800e6, points=(1.3375, 1.425))
    rows, lost = model.locked_rows(tripped, picks)
    assert rows == [] and lost == [(16, 5, 14)]
    with pytest.raises(ModelError):
        model.locked_figures(rows)


def test_locked_rows_inside_the_window_read_this_corner_curve():
    params = load(CASES / "params_tt_025C_1v80.json")
    rows, lost = model.locked_rows(params, {14: {(5, 13, 0)}})
    assert lost == []
    point = model.point_for(params, 14, 5, 13, 0)
    assert rows[0]["v_lock"] == pytest.approx(point["v_lock"])
    assert rows[0]["crossover_hz"] == pytest.approx(model.crossover(params, 14, point["icp_a"], point["kvco_hz_v"])[0])
