import pytest

from benches import logic


def case(failures, checks=10):
    return {"failures": failures, "checks": checks, "notes": []}


def test_misses_are_read_from_their_keys(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("ripple_bench  not built\nlogic_miss_alpha  premise not met\n"
                       "logic_missing  another row\n")
    assert logic.listed_misses(pending) == {"alpha"}


def test_listed_miss_is_left_out_in_either_order():
    for names in (("alpha", "beta"), ("beta", "alpha")):
        cases = {name: case(3 if name == "alpha" else 2) for name in names}
        failures, notes = logic.tally(cases, {"alpha"})
        assert failures == 2
        assert any("listed miss alpha: 3 of 10" in note for note in notes)


def test_listed_case_that_passes_counts_once():
    failures, notes = logic.tally({"alpha": case(0), "beta": case(0)}, {"alpha"})
    assert failures == 1
    assert "alpha passes" in notes[0]


def test_unknown_listed_case_fails():
    with pytest.raises(logic.BenchError, match="gamma"):
        logic.tally({"alpha": case(0)}, {"gamma"})
