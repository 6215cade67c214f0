# ------------------------------------------------------------------------------
# test_measure.py   window doubling bounded by a count of rounds
# ------------------------------------------------------------------------------

import pytest

from seven_carry import measure
from seven_carry.measure import Unsettled

ROUNDS = 3


def search(needed):
    """settle() on stand-in runs where key k settles once its window reaches needed[k]."""
    calls = []

    def simulate(runs, round_number):
        calls.append((round_number, list(runs)))
        return round_number

    def read(folder, number, key, end):
        if end < needed[key]:
            raise Unsettled(f"{key} unsettled at {end:g}")
        return end

    results, unsettled = measure.settle({key: 1.0 for key in needed}, simulate, read,
                                        lambda key, end: 2 * end, ROUNDS)
    return results, unsettled, calls


def test_edge_that_settles_on_the_last_round_passes():
    results, unsettled, calls = search({"last": 2.0 ** ROUNDS})
    assert results == {"last": 2.0 ** ROUNDS}
    assert not unsettled
    assert len(calls) == ROUNDS + 1


def test_edge_one_round_past_the_count_is_left_unsettled():
    results, unsettled, calls = search({"past": 2.0 ** (ROUNDS + 1)})
    assert not results
    assert list(unsettled) == ["past"]
    assert str(unsettled["past"]) == f"past unsettled at {2.0 ** ROUNDS:g}"
    assert len(calls) == ROUNDS + 1


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_only_the_unsettled_key_runs_again(order):
    needed = {"early": 1.0, "late": 4.0}
    results, unsettled, calls = search({key: needed[key] for key in order})
    assert results == {"early": 1.0, "late": 4.0}
    assert not unsettled
    assert [sorted(key for key, _ in runs) for _, runs in calls] == [["early", "late"], ["late"], ["late"]]
