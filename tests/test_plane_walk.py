import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import plane_walk  # noqa: E402

# thresholds and drivers' leads in ps: comparator 2's threshold lies beyond the first bracket, and
# comparator 6's drivers put it 4 ps off its source skew
THRESHOLDS = np.array([-0.86, -1.38, 6.20, 0.01, -0.52, -0.91, -1.12, -0.33, -2.20])
LEADS = np.array([0.25, 1.35, -0.30, -3.49, 4.72, 1.23, -4.00, 0.28, 2.41])


def model_plane(thresholds, leads, undecided=(), reach=0.02e-12):
    """Arbiters that see the slow edge first when their arrival difference is below the threshold."""
    calls = []

    def runs(skews):
        calls.append(list(skews))
        results = []
        for k, skew in enumerate(skews):
            arrival = skew + leads[k] * 1e-12
            margin = arrival - thresholds[k] * 1e-12
            decision = "none" if k in undecided and abs(margin) < reach else "sf" if margin < 0 else "ff"
            results.append({"arrival": arrival, "decision": decision, "first_lap": "sf"})
        return results

    return runs, calls


def test_nine_thresholds_in_one_search():
    runs, calls = model_plane(THRESHOLDS, LEADS)
    found, record = plane_walk.thresholds(runs)
    assert np.allclose(np.array(found) * 1e12, THRESHOLDS, atol=plane_walk.RESOLUTION * 1e12)
    assert record["runs"] == len(calls)
    # every skew of a run is one comparator's own, so one deck serves all nine
    assert all(len(skews) == plane_walk.COMPARATORS for skews in calls)
    # the widened comparator costs runs that the others do not
    assert record["runs"] <= 25


def test_thresholds_in_either_order():
    reversed_runs, _ = model_plane(THRESHOLDS[::-1], LEADS[::-1])
    found, _ = plane_walk.thresholds(reversed_runs)
    assert np.allclose(np.array(found)[::-1] * 1e12, THRESHOLDS, atol=plane_walk.RESOLUTION * 1e12)


def test_each_bracket_end_is_proved_by_a_run():
    # a comparator whose threshold sits at its bracket's end still has both decisions on record
    thresholds = np.full(9, -0.5)
    thresholds[4] = plane_walk.BRACKET * 1e12 - 0.001
    runs, _ = model_plane(thresholds, np.zeros(9))
    found, record = plane_walk.thresholds(runs)
    assert found[4] * 1e12 == pytest.approx(thresholds[4], abs=plane_walk.RESOLUTION * 1e12)
    for k in range(9):
        assert record["below"][k]["decision"] == "sf" and record["above"][k]["decision"] == "ff"


def test_undecided_comparator_is_closed_by_both_decisions():
    runs, _ = model_plane(THRESHOLDS, LEADS, undecided=(3,), reach=0.002e-12)
    found, record = plane_walk.thresholds(runs)
    assert record["undecided"][3] is not None
    assert record["below"][3]["decision"] == "sf" and record["above"][3]["decision"] == "ff"
    assert found[3] * 1e12 == pytest.approx(THRESHOLDS[3], abs=plane_walk.RESOLUTION * 1e12)


def test_a_wide_undecided_band_ends_inside_it():
    runs, _ = model_plane(THRESHOLDS, LEADS, undecided=(3,), reach=0.3e-12)
    found, record = plane_walk.thresholds(runs)
    assert found[3] * 1e12 == pytest.approx(THRESHOLDS[3], abs=0.3)
    assert record["runs"] < plane_walk.MOST_RUNS


def test_no_threshold_within_reach_fails():
    thresholds = np.full(9, -0.5)
    thresholds[7] = 40.0
    runs, _ = model_plane(thresholds, np.zeros(9))
    with pytest.raises(plane_walk.WalkError):
        plane_walk.thresholds(runs)
