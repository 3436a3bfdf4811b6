import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clock_path  # noqa: E402
from model.measure import MeasureError  # noqa: E402

PERIOD = 325e-12


def dco(count=160, start=50e-9):
    return start + PERIOD * np.arange(count)


def divided(ratio, first=3, count=4, delay=0.3 * PERIOD):
    return dco()[first + ratio * np.arange(count)] + delay


def test_right_division_reads_one():
    assert clock_path.cycle_ratios(dco(), divided(32), 32) == (1.0, 1.0, 3)
    assert clock_path.cycle_ratios(dco(), divided(2, count=40), 2) == (1.0, 1.0, 39)


def test_half_rate_reads_two():
    longest, shortest, periods = clock_path.cycle_ratios(dco(), divided(4, count=30), 2)
    assert (longest, shortest, periods) == (2.0, 2.0, 29)


def test_missed_edge_reads_long_and_extra_edge_short():
    edges = np.delete(divided(8, count=12), 5)
    assert clock_path.cycle_ratios(dco(), edges, 8)[:2] == (2.0, 1.0)
    edges = np.sort(np.append(divided(8, count=12), dco()[45] + 0.3 * PERIOD))
    longest, shortest, _ = clock_path.cycle_ratios(dco(), edges, 8)
    assert longest == 1.0 and shortest == pytest.approx(2 / 8)


def test_no_edge_gives_the_window_as_a_bound():
    assert clock_path.cycle_ratios(dco(), np.array([]), 32) == (159 / 32, 159 / 32, 0)
    assert clock_path.cycle_ratios(dco(), divided(32, count=1), 32) == (159 / 32, 159 / 32, 0)


def test_garbled_edges_fail():
    bad = divided(32)
    bad[1] = np.nan
    with pytest.raises(MeasureError):
        clock_path.cycle_ratios(dco(), bad, 32)
    with pytest.raises(MeasureError):
        clock_path.cycle_ratios(dco(), divided(32)[::-1], 32)
    with pytest.raises(MeasureError):
        clock_path.cycle_ratios(dco(count=40), divided(32, count=1), 32)


def falls(count=40, start=50e-9, every=2, shift=0.0):
    return start + PERIOD * (every * np.arange(count) + shift)


def test_aligned_falls_read_small_skew():
    assert clock_path.fall_skew(falls(10, every=8), falls(40, every=2, shift=-0.06), PERIOD) \
        == pytest.approx(0.06)


def test_one_period_off_reads_one():
    assert clock_path.fall_skew(falls(10, every=8, shift=1.0), falls(40, every=2), PERIOD) == pytest.approx(1.0)
    assert clock_path.fall_skew(falls(10, every=8, shift=-1.0), falls(40, every=2), PERIOD) == pytest.approx(1.0)


def test_worst_of_unequal_skews_in_both_orders():
    compared = falls(40, every=2)
    compared[[8, 24]] += np.array([0.3, 0.1]) * PERIOD
    assert clock_path.fall_skew(falls(10, every=8), compared, PERIOD) == pytest.approx(0.3)
    compared = falls(40, every=2)
    compared[[8, 24]] += np.array([0.1, 0.3]) * PERIOD
    assert clock_path.fall_skew(falls(10, every=8), compared, PERIOD) == pytest.approx(0.3)


def test_skew_garbled_input_fails():
    with pytest.raises(MeasureError):
        clock_path.fall_skew(falls(10, every=8), np.array([]), PERIOD)
    with pytest.raises(MeasureError):
        clock_path.fall_skew(falls(10, every=8), falls(40)[::-1], PERIOD)
    with pytest.raises(MeasureError):
        clock_path.fall_skew(falls(10, every=8), falls(40), -PERIOD)
