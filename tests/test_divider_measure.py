import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
from model.measure import MeasureError  # noqa: E402

PERIOD = 312.5e-12


def clock(count=200, start=0.1e-9):
    return start + PERIOD * np.arange(count)


def divided(ratio, first=5, delay=0.4 * PERIOD, count=4):
    edges = clock()
    return edges[first + ratio * np.arange(count)] + delay


def test_divides_by_32():
    assert divider.divides_by(clock(), divided(32))
    assert list(divider.counts_between(clock(), divided(32))) == [32, 32, 32]


def test_factor_two_caught():
    assert not divider.divides_by(clock(), divided(16))
    assert not divider.divides_by(clock(), divided(64, count=3))


def test_one_missing_count_caught():
    edges = divided(32)
    edges[2] += PERIOD
    assert not divider.divides_by(clock(), edges)


def test_swapped_arguments_fail():
    with pytest.raises(MeasureError):
        assert not divider.divides_by(divided(32), clock())


def test_garbled_edges_fail():
    bad = divided(32)
    bad[1] = np.nan
    with pytest.raises(MeasureError):
        divider.counts_between(clock(), bad)
    with pytest.raises(MeasureError):
        divider.counts_between(clock(), divided(32)[::-1])
    with pytest.raises(MeasureError):
        divider.counts_between(clock(), divided(32)[:1])
    with pytest.raises(MeasureError):
        divider.counts_between(np.array([]), divided(32))


def first_stage(first=5, delay=0.1e-9):
    # the first stage rises on every second clock edge from FIRST on
    return clock()[first::2] + delay


def test_causal_delay_known_answer():
    release = clock()[4] + 0.3 * PERIOD
    delays = divider.causal_delays(clock(), first_stage(), divided(32, delay=0.65e-9), release)
    assert np.allclose(delays, 0.65e-9, rtol=0, atol=1e-13)


def test_causal_delay_counts_from_first_stage_edge_after_release():
    # a release after the first stage's first edge moves the start by two clock edges
    release = clock()[5] + 0.5 * PERIOD
    delays = divider.causal_delays(clock(), first_stage(), divided(32, delay=0.65e-9), release)
    assert np.allclose(delays, 0.65e-9 - 2 * PERIOD, rtol=0, atol=1e-13)


def test_causal_delay_longer_than_a_period():
    release = clock()[4] + 0.3 * PERIOD
    delays = divider.causal_delays(clock(), first_stage(), divided(32, delay=2.3 * PERIOD), release)
    assert np.allclose(delays, 2.3 * PERIOD, rtol=0, atol=1e-13)


def test_causal_delay_edge_before_clock_fails():
    release = clock()[4] + 0.3 * PERIOD
    with pytest.raises(MeasureError):
        divider.causal_delays(clock(), first_stage(), divided(32, delay=-0.1 * PERIOD), release)
    with pytest.raises(MeasureError):
        divider.causal_delays(clock(), first_stage(), np.array([]), release)
    with pytest.raises(MeasureError):
        divider.causal_delays(clock(), first_stage()[::-1], divided(32), release)


def fake_divider(limit, calls):
    def counts_at(frequency, name, directory=None):
        calls.append(frequency)
        return frequency <= limit
    return counts_at


@pytest.mark.parametrize("limit", [4.1e9, 5.0e9, 6.7e9, 2.2e9])
def test_fmax_search_finds_limit(monkeypatch, limit):
    calls = []
    monkeypatch.setattr(divider, "counts_at", fake_divider(limit, calls))
    found = divider.fmax()
    assert limit / 1.011 <= found <= limit
    assert len(calls) < 16


def test_fmax_search_fails_below_floor(monkeypatch):
    monkeypatch.setattr(divider, "counts_at", fake_divider(0.5e9, []))
    with pytest.raises(MeasureError):
        divider.fmax()


def test_kit_cell_extracted_whole():
    text = divider.kit_cell("sky130_fd_sc_hd__clkinv_16")
    assert text.startswith(".subckt sky130_fd_sc_hd__clkinv_16 A VGND VNB VPB VPWR Y")
    assert text.endswith(".ends") and text.count(".subckt") == 1
    with pytest.raises(Exception):
        divider.kit_cell("sky130_fd_sc_hd__no_such_cell")
