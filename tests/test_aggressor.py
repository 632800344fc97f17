import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import aggressor, blocks

F0 = 1e9
BEAT = 25e6
SPAN = 80e-9
STEP = 2e-12
RAMP = 50e-12


def square(t, rising, falling):
    """0 to 1 trapezoids whose edges cross 0.5 at the given times."""
    half = RAMP / 2
    corners = np.concatenate([rising - half, rising + half, falling - half, falling + half])
    levels = np.concatenate([np.zeros_like(rising), np.ones_like(rising), np.ones_like(falling),
                             np.zeros_like(falling)])
    order = np.argsort(corners)
    return np.interp(t, corners[order], levels[order])


def edge_train(amplitude, fall_amplitude, fm):
    k = np.arange(int(SPAN * F0) + 2)
    rising = k / F0 + amplitude * np.sin(2 * math.pi * fm * k / F0)
    falling = rising + 0.5 / F0 + fall_amplitude * np.sin(2 * math.pi * 3.7 * fm * k / F0)
    return rising, falling


def traces(ring_tie=4e-12, clk_tie=7e-12, vss_swing=0.03):
    """Known edge trains: the falling edges and the rails carry modulations of their own."""
    t = np.arange(0, SPAN + 2e-9, STEP)
    ring_up, ring_down = edge_train(ring_tie / 2, 9e-12, BEAT)
    clk_up, clk_down = edge_train(clk_tie / 2, 11e-12, BEAT)
    ring_unit = square(t, ring_up, ring_down)
    clk_unit = square(t, clk_up, clk_down)
    vdd = 1.8 + 0.06 * np.sin(2 * math.pi * 310e6 * t)
    vss = vss_swing * np.sin(2 * math.pi * 170e6 * t + 1)
    return {
        "time": t,
        "op": 1.5 + 0.2 * (ring_unit - 0.5),
        "on": 1.5 - 0.2 * (ring_unit - 0.5),
        "clk": vss + (vdd - vss) * clk_unit,
        "vdd": vdd,
        "vss": vss,
    }


def figures(data):
    return aggressor.traces_figures(data, 1e-9, SPAN - 2e-9, F0)


# time interval error and bounce

def test_known_errors_at_ring_and_clock():
    out = figures(traces())
    assert out["ring_tie_pp_s"] == pytest.approx(4e-12, rel=0.03)
    assert out["clk_tie_pp_s"] == pytest.approx(7e-12, rel=0.03)
    assert out["clk_hz"] == pytest.approx(F0, rel=1e-4)


def test_rails_peak_to_peak():
    out = figures(traces())
    assert out["vdd_pp_v"] == pytest.approx(0.12, rel=0.01)
    assert out["vss_pp_v"] == pytest.approx(0.06, rel=0.01)


def test_clock_threshold_rides_with_ground():
    # a 0.4 V ground bounce moves clk edges by up to 5 ps against a fixed threshold
    out = figures(traces(vss_swing=0.2))
    assert out["clk_tie_pp_s"] == pytest.approx(7e-12, rel=0.03)


def test_clean_trains_give_no_error():
    out = figures(traces(ring_tie=0.0, clk_tie=0.0))
    assert out["ring_tie_pp_s"] < 0.05e-12
    assert out["clk_tie_pp_s"] < 0.05e-12


# garbled input

def test_missing_trace_fails():
    data = traces()
    del data["vss"]
    with pytest.raises(aggressor.AggressorError):
        figures(data)


def test_stopped_clock_fails():
    data = traces()
    data["clk"] = np.where(data["time"] > 30e-9, data["vdd"], data["clk"])
    with pytest.raises(aggressor.AggressorError):
        figures(data)


def test_non_finite_rail_fails():
    data = traces()
    data["vdd"] = data["vdd"].copy()
    data["vdd"][len(data["vdd"]) // 2] = np.nan
    with pytest.raises((aggressor.AggressorError, ValueError)):
        figures(data)


def test_window_outside_trace_fails():
    with pytest.raises(aggressor.AggressorError):
        aggressor.traces_figures(traces(), 1e-6, 10e-9, F0)


# deck

DECK = [
    "ripple bench floor",
    ".include header",
    "Vdd vdd 0 1.71",
    "Ven en 0 {vdd}",
    "Vb1 b1 0 1.71",
    "Vb2 b2 0 0",
    "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2",
    "Cw_op op 0 2f",
    ".ic v(vctrl)=0.9",
]


def test_deck_moves_ground_on_chip():
    moved = aggressor.on_chip(DECK, 1.71)
    assert moved[0] == DECK[0]
    assert "Lpackage_vdd vdd_package vdd 1e-09" in moved
    assert "Lpackage_vss vss vss_package 1e-09" in moved
    assert "Vsupply supply 0 1.71" in moved
    assert {"Ven en vdd 0", "Vb1 b1 vdd 0", "Vb2 b2 vss 0", "Cw_op op vss 2f"} <= set(moved)
    assert "XMiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2" in moved
    assert not any(" 0 " in line for line in moved if line.startswith(("X", "C", "Ve", "Vb")))


@pytest.mark.parametrize("line", ["Vb3 b3 0 0.9", "Bx x 0 v=1"])
def test_deck_with_unknown_line_fails(line):
    with pytest.raises(aggressor.AggressorError):
        aggressor.on_chip(DECK + [line], 1.71)


def test_deck_without_supply_fails():
    with pytest.raises(aggressor.AggressorError):
        aggressor.on_chip([line for line in DECK if not line.startswith("Vdd")], 1.71)


KICK = [
    "ripple bench floor",
    ".ic v(vctrl)=0.99 v(xlpf.zero)=0.99",
    ".ic v(xring.n1p)={vdd-0.45} v(xring.n1n)={vdd-0.15} v(xring.n2p)={vdd-0.3} v(xring.n2n)={vdd-0.3}"
    " v(op)={vdd-0.15} v(on)={vdd-0.45}",
    "Xbuf vdd vss op on ibias_buf clk outbuf",
]


def test_kick_leaves_the_buffer_balanced():
    kicked = aggressor.balanced_kick(KICK)
    assert kicked[:2] == KICK[:2] and kicked[3:] == KICK[3:]
    levels = dict(word.split("=") for word in kicked[2].split()[1:])
    assert levels == {"v(xring.n1p)": "{vdd-0.45}", "v(xring.n1n)": "{vdd-0.15}", "v(xring.n2p)": "{vdd-0.3}",
                      "v(xring.n2n)": "{vdd-0.3}", "v(op)": "{vdd-0.3}", "v(on)": "{vdd-0.3}"}


def test_kick_moves_to_the_centre():
    kicked = aggressor.balanced_kick(KICK, 1.62)
    levels = dict(word.split("=") for word in kicked[2].split()[1:])
    assert levels["v(op)"] == levels["v(on)"] == levels["v(xring.n2p)"] == levels["v(xring.n2n)"] == "1.62"
    volts = {node: eval(value.strip("{}").replace("vdd", "1.8")) for node, value in levels.items()}
    assert volts["v(xring.n1p)"] == pytest.approx(1.47)
    assert volts["v(xring.n1n)"] == pytest.approx(1.77)


@pytest.mark.parametrize("kick", [
    ".ic v(xring.n1p)=1.35 v(xring.n2p)=1.5 v(xring.n2n)=1.4 v(op)=1.65 v(on)=1.35",
    ".ic v(xring.n1p)=1.35 v(op)=1.65 v(on)=1.35",
    ".ic v(xring.n2p)=1.5 v(xring.n2n)=1.5 v(xring.n1p) 1.35 v(op)=1.65 v(on)=1.35",
])
def test_kick_without_a_level_stage_fails(kick):
    with pytest.raises(aggressor.AggressorError):
        aggressor.balanced_kick([KICK[0], kick])


def test_blocks_kick_is_balanced():
    lines = blocks.ripple_circuit(SimpleNamespace(vdd=1.71), 2, 0.95, None, whole_divider=True)
    kicked = [line for line in aggressor.balanced_kick(lines) if "v(op)=" in line]
    assert len(kicked) == 1
    levels = dict(word.split("=") for word in kicked[0].split()[1:])
    assert levels["v(op)"] == levels["v(on)"] == levels["v(xring.n2p)"]
    assert levels["v(xring.n1p)"] != levels["v(xring.n1n)"]


def test_deck_without_one_kick_fails():
    with pytest.raises(aggressor.AggressorError):
        aggressor.balanced_kick(KICK[:2])
    with pytest.raises(aggressor.AggressorError):
        aggressor.balanced_kick(KICK + [KICK[2]])


def test_aggressors_taper_into_their_pads():
    lines = aggressor.aggressor_lines(1.8, True)
    stages = [line for line in lines if line.startswith("Xa")]
    assert len(stages) == 10 * 3
    assert sum(line.endswith("sky130_fd_sc_hd__inv_16") for line in stages) == 10
    assert sum(line.startswith("Lpad") and line.endswith(" 1e-09") for line in lines) == 10
    assert sum(line.startswith("Cpad") and line.endswith(" 0 2e-12") for line in lines) == 10
    period = float(lines[0].split()[-1].rstrip(")"))
    assert 1 / period == pytest.approx(1.025e9, rel=1e-6)
    assert aggressor.aggressor_lines(1.8, False)[0] == "Vaggressor aggressor 0 0"


def test_window_holds_one_beat():
    assert aggressor.AGGRESSOR_HZ / aggressor.BEAT_HZ == pytest.approx(41)
    assert aggressor.WINDOW * aggressor.BEAT_HZ == pytest.approx(1.0)


# decoupling

def test_decap_sits_between_the_rails():
    lines = (Path(__file__).resolve().parent.parent / "spice" / "decap.spice").read_text().splitlines()
    assert ".subckt decap vdd vss" in lines
    devices = [line.split() for line in lines if line.startswith(("X", "R"))]
    capacitors = [words for words in devices if words[3].startswith("sky130_fd_pr__cap_mim_m3_")]
    straps = {words[1]: words for words in devices if "__res_" in words[3]}
    assert len(capacitors) > 40 and len(straps) == len(capacitors)
    area = 0.0
    for words in capacitors:
        size = dict(word.split("=") for word in words[4:])
        area += float(size["w"]) * float(size["l"])
        inner = ({words[1], words[2]} - {"vdd", "vss"}).pop()
        ends = {words[1], words[2], *straps[inner][1:3]}
        assert ends == {"vdd", "vss", inner}

        # top plate first: the stack's shared met4 is m3_1's capm and m3_2's bottom plate
        shared = words[1] if words[3].endswith("m3_1") else words[2]
        assert shared == "vdd"
    assert 2e-15 * area == pytest.approx(105e-12, rel=0.05)
