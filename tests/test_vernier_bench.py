import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vernier_tdc  # noqa: E402

STEP = 15e-12


def sweep(step=STEP, offset=0.0, flip=None):
    results = []
    for interval in vernier_tdc.sweep_intervals(STEP):
        value = round(interval / step + np.sign(interval) * offset)
        if flip is not None and flip(interval):
            value = -value
        results.append({"interval": interval, "e": int(value), "valid": True})
    return results


def test_transfer_of_an_ideal_tdc():
    found = vernier_tdc.transfer(sweep())
    assert found["step"] == pytest.approx(STEP, rel=0.01)
    assert abs(found["offset"]) < 0.6
    assert found["range"] == pytest.approx(1.2e-9)
    assert found["wrong_sign"] == 0


def test_transfer_catches_a_doubled_step_and_an_offset():
    assert vernier_tdc.transfer(sweep(2 * STEP))["step"] == pytest.approx(2 * STEP, rel=0.01)
    assert vernier_tdc.transfer(sweep(offset=-3))["offset"] == pytest.approx(-3, abs=0.6)


def test_transfer_range_stops_at_a_wrong_sign_on_either_side():
    positive = vernier_tdc.transfer(sweep(flip=lambda t: t > 0.8e-9))
    negative = vernier_tdc.transfer(sweep(flip=lambda t: t < -0.5e-9))
    assert positive["range"] == pytest.approx(0.7e-9)
    assert negative["range"] == pytest.approx(0.35e-9)
    assert positive["wrong_sign"] == 2


def test_transfer_fails_with_too_few_conversions():
    results = sweep()
    for result in results[3:]:
        result["valid"] = False
    with pytest.raises(vernier_tdc.BenchError):
        vernier_tdc.transfer(results)


def test_predict_finds_the_setting_of_a_charge_limited_ring():
    # tau = a / I + c with the ring's own mirror currents
    def tau(setting):
        return 6e-8 / vernier_tdc.mirror_current("slow", *setting) + 25e-12

    tried = [((3, 63), tau((3, 63))), ((1, 32), tau((1, 32)))]
    band, code = vernier_tdc.predict("slow", tried, 90e-12)
    assert tau((band, code)) == pytest.approx(90e-12, rel=0.005)
    tried.reverse()
    assert vernier_tdc.predict("slow", tried, 90e-12) == (band, code)


def test_predict_refuses_an_unreachable_delay():
    def tau(setting):
        return 6e-8 / vernier_tdc.mirror_current("fast", *setting) + 95e-12

    tried = [((3, 255), tau((3, 255))), ((1, 128), tau((1, 128)))]
    with pytest.raises(vernier_tdc.BenchError):
        vernier_tdc.predict("fast", tried, 90e-12)


def test_predict_takes_the_latest_delay_of_a_setting_tried_twice():
    def tau(setting):
        return 6e-8 / vernier_tdc.mirror_current("fast", *setting) + 30e-12

    target = tau((1, 150))
    tried = [((3, 255), tau((3, 255))), ((1, 128), tau((1, 128))),
             ((1, 144), target - 0.02e-12), ((1, 144), tau((1, 144)))]
    band, code = vernier_tdc.predict("fast", tried, target)
    assert band == 1 and abs(code - 150) <= 1


def test_predict_passes_over_a_pair_whose_delay_rises_with_current():
    def tau(setting):
        return 6e-8 / vernier_tdc.mirror_current("fast", *setting) + 30e-12

    target = tau((1, 208))
    # an early window read below the target at a code under it, against two settled windows above it
    tried = [((3, 255), tau((3, 255))), ((1, 195), target - 0.7e-12),
             ((1, 192), tau((1, 192))), ((1, 203), tau((1, 203)))]
    with pytest.raises(vernier_tdc.BenchError):
        vernier_tdc.predict("fast", [tried[1], tried[3]], target)
    band, code = vernier_tdc.predict("fast", tried, target, trusted={(1, 192), (1, 203)})
    assert band == 1 and abs(code - 208) <= 1


def test_ring_delay_from_merged_edges():
    edges = 1e-9 + 2 * 90e-12 * np.arange(30)
    assert vernier_tdc.ring_delay(edges) == pytest.approx(90e-12, rel=1e-9)
    with pytest.raises(vernier_tdc.BenchError):
        vernier_tdc.ring_delay(edges[:4])


def test_gap_spread_of_evenly_and_unevenly_spaced_phases():
    even = 180e-12 * np.arange(40)
    assert vernier_tdc.gap_spread(even) == pytest.approx(0.0, abs=1e-18)
    uneven = np.concatenate([[0.0], np.cumsum(np.tile([187e-12, 177e-12, 179e-12], 13))])
    assert vernier_tdc.gap_spread(uneven) == pytest.approx(10e-12, rel=1e-6)


def plane_window(slow_gaps, fast_gaps, drift=0.0, count=120):
    """A trim window's edge lists at the exact ratio, each ring's gaps repeating by phase, with the first
    30 fast gaps DRIFT longer."""
    tau_slow = 90e-12
    tau_fast = tau_slow / vernier_tdc.RATIO

    def edges(tau, gaps, stretch):
        pattern = np.asarray(gaps, dtype=float)
        spacing = np.tile(pattern / pattern.mean() * 2 * tau, count // 3)
        spacing[:30] *= 1 + stretch
        return np.concatenate([[0.0], np.cumsum(spacing)])

    return {"slow": tau_slow, "fast": tau_fast, "slow_edges": edges(tau_slow, slow_gaps, 0.0),
            "fast_edges": edges(tau_fast, fast_gaps, drift), "first_phases": {"slow": 1, "fast": 1}}


def test_plane_dnl_takes_the_settled_end_of_the_window():
    even = np.full((3, 3), -0.36e-12)
    assert vernier_tdc.plane_dnl(plane_window([1, 1, 1], [1, 1, 1]), even)["dnl"] < 0.02
    assert vernier_tdc.plane_dnl(plane_window([1, 1, 1], [1, 1, 1], drift=0.006), even)["dnl"] < 0.02
    # the whole window, drifting start included, reads the drift as a ratio error
    whole = vernier_tdc.plane_dnl(plane_window([1, 1, 1], [1, 1, 1], drift=0.006), even, edges=200)
    assert whole["dnl"] > 0.3


def test_plane_dnl_reads_uneven_phase_spacing():
    even = np.full((3, 3), -0.36e-12)
    found = vernier_tdc.plane_dnl(plane_window([187.3, 177.3, 179.0], [170.8, 161.7, 163.4]), even)
    assert 0.6 < found["dnl"] < 0.8
