import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tdc  # noqa: E402
from model.tdc_code import decode_sequence  # noqa: E402
from test_tdc_code import ideal_readings  # noqa: E402

STEP = 15e-12


def square(time, period, delay=0.0):
    return np.where(((time - delay) / period) % 1.0 < 0.5, 1.8, 0.0)


def test_ring_delays_known_periods_both_orders():
    time = np.arange(0, 4e-9, 0.5e-12)
    slow, fast = tdc.ring_delays(time, square(time, 540e-12), square(time, 495e-12, 30e-12), 0.5e-9, 3.9e-9)
    assert slow == pytest.approx(90e-12, rel=2e-3)
    assert fast == pytest.approx(82.5e-12, rel=2e-3)
    fast, slow = tdc.ring_delays(time, square(time, 495e-12), square(time, 540e-12), 0.5e-9, 3.9e-9)
    assert (slow, fast) == (pytest.approx(90e-12, rel=2e-3), pytest.approx(82.5e-12, rel=2e-3))


def test_ring_delays_stopped_ring_fails():
    time = np.arange(0, 4e-9, 0.5e-12)
    with pytest.raises(tdc.BenchError):
        tdc.ring_delays(time, square(time, 540e-12), np.zeros_like(time), 0.5e-9, 3.9e-9)


def test_bisect_finds_the_code():
    # a ring whose delay falls with the code, 0.6 ps a step, 90 ps at code 28.4
    delay = lambda code: 107.0 - 0.6 * code
    code, tried = tdc.bisect(6, delay, lambda d: d > 90.0)
    assert code == 28
    assert [c for c, _ in tried] == [32, 16, 24, 28, 30, 29]


def test_linearity_of_an_ideal_vernier():
    intervals = tdc.sweep_intervals()
    results = decode_sequence(ideal_readings([t / STEP for t in intervals]))
    sweep = tdc.linearity(intervals, results)
    assert sweep["step"] == pytest.approx(STEP, rel=0.02)
    assert sweep["dnl"] < 0.3
    assert sweep["range"] == pytest.approx(1.25e-9)


def test_linearity_catches_doubled_step_and_bad_conversion():
    intervals = tdc.sweep_intervals()
    results = decode_sequence(ideal_readings([t / (2 * STEP) for t in intervals]))
    assert tdc.linearity(intervals, results)["step"] == pytest.approx(2 * STEP, rel=0.02)
    broken = list(results)
    broken[5] = (0, False)
    with pytest.raises(tdc.BenchError):
        tdc.linearity(intervals, broken)
    flipped = [(-e, v) if abs(t) > 600e-12 and t < 0 else (e, v) for t, (e, v) in zip(intervals, results)]
    assert tdc.linearity(intervals, flipped)["range"] < 0.6e-9
