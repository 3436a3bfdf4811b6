import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import plane  # noqa: E402


def catch(interval_ps, held=False):
    slow, fast, _, _ = plane.edges(interval_ps * 1e-12, held)
    return plane.expected(slow, fast)[0]


def test_catch_inside_a_step():
    index, edge, margin = catch(52.25)
    assert index == 3
    assert edge == pytest.approx(plane.SLOW_START + 52.25e-12 + 4 * plane.FAST_STEP)
    assert margin == pytest.approx(7.25e-12)


def test_threshold_moves_the_catch_one_fast_edge():
    below, above = catch(59.9), catch(60.1)
    assert below[0] != above[0]
    assert above[1] - below[1] == pytest.approx(plane.FAST_STEP)
    assert below[2] == pytest.approx(0.1e-12)
    assert above[2] == pytest.approx(0.1e-12)


@pytest.mark.parametrize("interval_ps", [30.5, 37.0, 45.5, 52.0, 59.5, 66.0, 88.25])
def test_catching_edges_share_a_slow_window(interval_ps):
    slow, fast, _, _ = plane.edges(interval_ps * 1e-12, False)
    index, edge, _ = plane.expected(slow, fast)[0]
    j = [t for t, _ in fast].index(edge)
    earlier = fast[j - 1][0]
    window = [t for t, _ in slow if t <= earlier][-1]
    assert 0 <= earlier - window < plane.STEP
    assert edge < window + plane.SLOW_STEP
    assert index == 3 * fast[j][1] + [p for t, p in slow if t == window][0]


def test_a_held_fast_phase_is_not_an_edge():
    assert catch(52.25, held=True) == catch(52.25, held=False)
