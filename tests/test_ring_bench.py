import numpy as np
import pytest

from benches import ring, ring_agreement


def write_point(folder, point, f_final, start_error, tau, stop):
    """A trace as the bench's wrdata writes it, whose frequency settles as
    f_final (1 + start_error exp(-t / tau))."""
    step, _ = point.timing()
    t = np.arange(0, stop + step / 2, step / 4)
    phase = f_final * (t + start_error * tau * (1 - np.exp(-t / tau)))
    diff = 0.4 * np.sin(2 * np.pi * phase)
    op = 1.5 + diff / 2
    np.savetxt(folder / f"{point.name}.txt", np.column_stack((t, diff, t, op, t, np.full_like(t, 2e-3))))


def supply_point(f):
    return ring.Point(0, "mid", ring.MID, 1.0, ring.FINE, f)


@pytest.mark.parametrize("start_error", [-3e-3, 3e-3])
def test_point_is_read_at_its_settled_frequency(tmp_path, start_error):
    f = 1.2e9
    point = supply_point(f)
    _, stop = point.timing()
    write_point(tmp_path, point, f, start_error, ring.TAIL_TAU * 0.9, stop)
    value, swing, current = ring.point_frequency(tmp_path, point, "")
    assert value == pytest.approx(f, rel=ring.FINE)
    assert swing == pytest.approx(0.4, rel=0.01)
    assert current == pytest.approx(2e-3)


def test_slow_point_runs_again_with_twice_the_settling(tmp_path):
    f = 1.2e9
    point = supply_point(f)
    _, stop = point.timing()

    # a node three times slower than the tail lines leaves the window still moving
    write_point(tmp_path, point, f, -3e-3, 3 * ring.TAIL_TAU, stop)
    with pytest.raises(ring.Retry, match="still moving") as retry:
        ring.point_frequency(tmp_path, point, "")
    assert retry.value.point.settle == pytest.approx(2 * point.settle)
    assert retry.value.point.timing()[1] > stop


def test_point_that_stopped_early_fails(tmp_path):
    f = 1.2e9
    point = supply_point(f)
    _, stop = point.timing()
    write_point(tmp_path, point, f, -3e-3, ring.TAIL_TAU, stop / 2)
    with pytest.raises(ring.BenchError, match="stopped"):
        ring.point_frequency(tmp_path, point, "")


def test_low_guess_runs_again_with_the_measured_frequency(tmp_path):
    point = supply_point(0.8e9)
    _, stop = point.timing()
    write_point(tmp_path, point, 1.2e9, 0.0, ring.TAIL_TAU, stop)
    with pytest.raises(ring.Retry, match="steps a cycle") as retry:
        ring.point_frequency(tmp_path, point, "")
    assert retry.value.point.guess == pytest.approx(1.2e9, rel=1e-4)


def test_settling_is_set_by_time_not_cycles():
    fast, slow = supply_point(1.5e9), supply_point(0.5e9)
    assert fast.settle == slow.settle == ring.SETTLE_TAUS[ring.FINE] * ring.TAIL_TAU * ring.TIME_SCALE
    table = ring.Point(0, "v0.600", 0.6, 1.0, ring.TABLE, 1.5e9)
    assert table.settle < fast.settle


def test_garbled_trace_fails(tmp_path):
    point = supply_point(1.2e9)
    (tmp_path / f"{point.name}.txt").write_text("0 1\n1 2\n")
    with pytest.raises(ring.BenchError, match="unexpected shape"):
        ring.point_frequency(tmp_path, point, "")


# agreement of a run with one twice as long

def write_run(folder, variant, lines):
    log = folder / "spec" / "ring" / variant / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("# band 0: notes\n" + "\n".join(lines) + "\n")


def test_row_figures_come_from_the_rows():
    names = ring_agreement.row_figures()
    assert {"supply_sens_max", "fmin_mhz", "kvco_ratio_max"} <= names
    assert "span_needed" not in names


@pytest.mark.parametrize("long_value, agree", [(0.0740, True), (0.0700, True), (0.0800, False), (0.0650, False)])
def test_runs_agree_within_five_percent(tmp_path, long_value, agree):
    write_run(tmp_path / "x1", "tt_025C_1v80", ["supply_sens_max = 0.0710", "fmin_mhz = 400", "span_needed = 4.5"])
    write_run(tmp_path / "x2", "tt_025C_1v80", [f"supply_sens_max = {long_value}", "fmin_mhz = 401",
                                                 "span_needed = 9"])
    rows, ok = ring_agreement.compare(tmp_path / "x1", tmp_path / "x2", {"supply_sens_max", "fmin_mhz"})
    assert ok is agree
    assert [row[1] for row in rows] == ["fmin_mhz", "supply_sens_max"]


def test_a_figure_missing_from_one_run_fails(tmp_path):
    write_run(tmp_path / "x1", "tt_025C_1v80", ["supply_sens_max = 0.0710", "fmin_mhz = 400"])
    write_run(tmp_path / "x2", "tt_025C_1v80", ["fmin_mhz = 400"])
    with pytest.raises(ring_agreement.AgreementError, match="missing"):
        ring_agreement.compare(tmp_path / "x1", tmp_path / "x2", {"supply_sens_max", "fmin_mhz"})


def test_other_variants_or_no_run_fail(tmp_path):
    write_run(tmp_path / "x1", "tt_025C_1v80", ["fmin_mhz = 400"])
    write_run(tmp_path / "x2", "ss_125C_1v71", ["fmin_mhz = 400"])
    with pytest.raises(ring_agreement.AgreementError, match="differ"):
        ring_agreement.compare(tmp_path / "x1", tmp_path / "x2", {"fmin_mhz"})
    with pytest.raises(ring_agreement.AgreementError, match="no ring run"):
        ring_agreement.compare(tmp_path / "x1", tmp_path / "none", {"fmin_mhz"})


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path / "x1", "tt_025C_1v80", ["fmin_mhz = 4o0"])
    write_run(tmp_path / "x2", "tt_025C_1v80", ["fmin_mhz = 400"])
    with pytest.raises(ring_agreement.AgreementError, match="not a number"):
        ring_agreement.compare(tmp_path / "x1", tmp_path / "x2", {"fmin_mhz"})


@pytest.mark.parametrize("corner, temp, vdd, expected", [
    ("ss_125C_1v71", "125", "1.71", False),
    ("ss_125C_1v71", "-40", "1.71", True),
    ("ff_n40C_1v89", "-40", "1.89", False),
    ("ff_n40C_1v89", "125", "1.71", True),
    ("tt_025C_1v80", "25", "1.8", False),
])
def test_crossing_is_told_from_the_corner_name(monkeypatch, corner, temp, vdd, expected):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert ring.crossing() is expected


def test_unknown_corner_name_keeps_the_supply_runs(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert ring.crossing() is False


def test_plan_leaves_supply_runs_out_at_a_crossing_only():
    full = {p.tag for p in ring.plan([0], sample=False)}
    crossing = {p.tag for p in ring.plan([0], sample=False, supply=False)}
    sample = {p.tag for p in ring.plan([0], sample=True)}
    assert {"mid", "plus", "minus"} <= full
    assert "mid" in crossing and not {"plus", "minus"} & crossing
    assert sample == {"mid", "plus", "minus"}
    tolerances = {p.tag: p.tolerance for p in ring.plan([0], sample=True)}
    assert tolerances == {"mid": ring.TABLE, "plus": ring.FINE, "minus": ring.FINE}
