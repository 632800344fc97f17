import numpy as np
import pytest

from benches import ring


def write_point(folder, point, f_final, start_error, tau, stop):
    """A trace as the bench's wrdata writes it, whose frequency settles as
    f_final (1 + start_error exp(-t / tau))."""
    step, _ = point.timing()
    t = np.arange(0, stop + step / 2, step / 4)
    phase = f_final * (t + start_error * tau * (1 - np.exp(-t / tau)))
    diff = 0.4 * np.sin(2 * np.pi * phase)
    op = 1.5 + diff / 2
    np.savetxt(folder / f"{point.name}.txt", np.column_stack((t, diff, t, op)))


def supply_point(f):
    return ring.Point(0, "mid", ring.MID, 1.0, ring.FINE, f)


@pytest.mark.parametrize("start_error", [-3e-3, 3e-3])
def test_point_is_read_at_its_settled_frequency(tmp_path, start_error):
    f = 1.2e9
    point = supply_point(f)
    _, stop = point.timing()
    write_point(tmp_path, point, f, start_error, ring.TAIL_TAU * 0.9, stop)
    value, swing = ring.point_frequency(tmp_path, point, "")
    assert value == pytest.approx(f, rel=ring.FINE)
    assert swing == pytest.approx(0.4, rel=0.01)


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
