import numpy as np
import pytest

from model.measure import MeasureError
from model.tdc_linearity import first_catch, linearity, plane_offsets, reading, thresholds

STEP = 15e-12
K = 12
TAU_SLOW = K * STEP / 2
TAU_FAST = (K - 1) * STEP / 2


def rings(count=80, slow_error=None):
    slow = 2 * TAU_SLOW * np.arange(count)
    fast = 2 * TAU_FAST * np.arange(count)
    if slow_error is not None:
        slow = slow + slow_error(np.arange(count))
    return slow, fast


def test_ideal_rings_give_equal_steps():
    slow, fast = rings()
    result = linearity(slow, fast, 100e-12, 640e-12)
    assert result["step"] == pytest.approx(STEP, rel=1e-9)
    assert result["dnl"] < 1e-6
    assert len(result["widths"]) >= 30


def test_reading_is_the_interval_in_steps_less_a_constant():
    slow, fast = rings()
    values = [reading(t, slow, fast) for t in (200.5e-12, 215.5e-12, 230.5e-12, 320.5e-12)]
    assert np.diff(values).tolist() == [1, 1, 6]


def test_a_late_slow_phase_moves_its_thresholds():
    # slow phase 1 late by a fifth of a step widens the codes on one side of its thresholds
    slow, fast = rings(slow_error=lambda j: np.where(j % 3 == 1, 0.2 * STEP, 0.0))
    result = linearity(slow, fast, 100e-12, 640e-12)
    assert result["dnl"] == pytest.approx(0.2, abs=0.02)
    assert result["step"] == pytest.approx(STEP, rel=0.01)


def test_comparator_offset_counts_once():
    slow, fast = rings()
    offsets = np.zeros((3, 3))
    offsets[1, 2] = 0.3 * STEP
    assert linearity(slow, fast, 100e-12, 640e-12, offsets)["dnl"] == pytest.approx(0.3, abs=0.02)
    offsets[1, 2] = -0.3 * STEP
    assert linearity(slow, fast, 100e-12, 640e-12, offsets)["dnl"] == pytest.approx(0.3, abs=0.02)


def test_wrong_ratio_shows_as_dnl():
    # about k (k - 2) times the ratio error, in steps
    slow, fast = rings()
    result = linearity(slow * 1.003, fast, 100e-12, 640e-12)
    assert 0.25 < result["dnl"] < 0.45
    # at 1 % some codes are skipped, each a zero width
    result = linearity(slow * 1.01, fast, 100e-12, 640e-12)
    assert result["dnl"] == pytest.approx(1.0)
    assert np.count_nonzero(result["widths"] == 0) >= 1


def test_first_fast_edge_is_blind():
    slow, fast = rings()
    n, j = first_catch(1e-12, slow, fast, np.zeros((3, 3)), blind=1)
    assert n >= 2
    n0, _ = first_catch(1e-12, slow, fast, np.zeros((3, 3)), blind=0)
    assert n0 < n or n0 == n


def test_transitions_step_by_one_code():
    slow, fast = rings()
    found = thresholds(slow, fast, 100e-12, 400e-12)
    codes = [code for _, code in found]
    assert np.all(np.diff(codes) == 1)
    levels = [level for level, _ in found]
    assert np.allclose(np.diff(levels), STEP)


def test_too_few_edges_fail():
    slow, fast = rings(count=10)
    with pytest.raises(MeasureError):
        linearity(slow, fast, 100e-12, 640e-12)


def test_missing_threshold_fails():
    # a slow edge lost from the read-out leaves a gap of two pairs of stages
    slow, fast = rings()
    with pytest.raises(MeasureError):
        linearity(np.delete(slow, 20), fast, 100e-12, 640e-12)
    with pytest.raises(MeasureError):
        linearity(slow, np.delete(fast, 7), 100e-12, 640e-12)


def test_garbled_inputs_fail():
    slow, fast = rings()
    with pytest.raises(MeasureError):
        linearity(slow[::-1], fast, 100e-12, 640e-12)
    with pytest.raises(MeasureError):
        linearity(slow, fast, 100e-12, 640e-12, offsets=np.zeros((2, 3)))
    with pytest.raises(MeasureError):
        linearity(slow, fast, 640e-12, 100e-12)


def code_density(slow, fast, low, high, offsets, spacing=0.01e-12):
    """DNL from readings on a fine grid of intervals, the slow way the thresholds replace."""
    grid = np.arange(low, high, spacing)
    values = np.array([reading(t, slow, fast, offsets) for t in grid])
    changes = np.nonzero(np.diff(values))[0]
    levels = grid[changes + 1]
    widths = []
    for g in range(len(changes) - 1):
        jump = values[changes[g + 1] + 1] - values[changes[g + 1]]
        widths += [0.0] * int(jump - 1) + [levels[g + 1] - levels[g]]
    widths = np.array(widths)
    return np.abs(widths / widths.mean() - 1).max()


# nine unequal thresholds in plane order (row fast phase, column slow phase), in steps
UNEQUAL = np.array([[0.05, -0.12, 0.21], [-0.03, 0.17, -0.26], [0.09, -0.07, 0.14]])


def test_nine_unequal_thresholds_give_the_code_density_dnl():
    slow, fast = rings()
    offsets = plane_offsets(UNEQUAL * STEP, first_slow=1, first_fast=1)
    found = linearity(slow, fast, 200e-12, 470e-12, offsets)["dnl"]
    assert found > 0.2
    assert found == pytest.approx(code_density(slow, fast, 200e-12, 470e-12, offsets), abs=0.005)


def test_worst_pair_counts_in_either_order():
    # edge-order comparators (1, 1) and (2, 2) set neighbouring code transitions, so their
    # difference is the widest or narrowest code; the seven others sit within 0.007 steps of zero
    slow, fast = rings()
    table = np.array([[0.001, 0.002, 0.003], [0.004, 0.0, 0.005], [0.006, 0.007, 0.0]])
    for first, second in ((0.2, -0.15), (-0.15, 0.2)):
        table[1, 1], table[2, 2] = first, second
        result = linearity(slow, fast, 100e-12, 640e-12, plane_offsets(table * STEP))
        assert result["dnl"] == pytest.approx(0.35, abs=0.02)


def test_thresholds_follow_the_ring_phases():
    # with each ring's edge list starting at phase 1, plane comparator (1, 1) acts on edge-order (0, 0)
    table = np.zeros((3, 3))
    table[1, 1] = 0.3 * STEP
    offsets = plane_offsets(table, first_slow=1, first_fast=1)
    assert offsets[0, 0] == pytest.approx(-0.3 * STEP)
    assert np.count_nonzero(offsets) == 1
    slow, fast = rings()
    moved = linearity(slow, fast, 100e-12, 640e-12, offsets)
    direct = np.zeros((3, 3))
    direct[0, 0] = -0.3 * STEP
    assert moved["dnl"] == pytest.approx(linearity(slow, fast, 100e-12, 640e-12, direct)["dnl"], abs=1e-9)
    assert np.allclose(moved["levels"], linearity(slow, fast, 100e-12, 640e-12, direct)["levels"])


def test_a_missing_threshold_fails():
    table = UNEQUAL * STEP
    with pytest.raises(MeasureError):
        plane_offsets(table.ravel()[:8])
    gap = table.copy()
    gap[2, 1] = np.nan
    with pytest.raises(MeasureError):
        plane_offsets(gap)
    with pytest.raises(MeasureError):
        plane_offsets(table[:2])
