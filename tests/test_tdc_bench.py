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


def phases(time, period, delay=0.0):
    """The three rising-edge phases of a ring, each a third of a period after the one before."""
    return [square(time, period, delay + k * period / 3) for k in range(3)]


def test_ring_delays_known_periods_both_orders():
    time = np.arange(0, 4e-9, 0.5e-12)
    slow, fast = tdc.ring_delays(time, phases(time, 540e-12), phases(time, 495e-12, 30e-12), 0.5e-9, 3.9e-9)
    assert slow == pytest.approx(90e-12, rel=2e-3)
    assert fast == pytest.approx(82.5e-12, rel=2e-3)
    fast, slow = tdc.ring_delays(time, phases(time, 495e-12), phases(time, 540e-12), 0.5e-9, 3.9e-9)
    assert (slow, fast) == (pytest.approx(90e-12, rel=2e-3), pytest.approx(82.5e-12, rel=2e-3))


def test_ring_delays_stopped_ring_fails():
    time = np.arange(0, 4e-9, 0.5e-12)
    stopped = [np.zeros_like(time)] * 3
    with pytest.raises(tdc.BenchError):
        tdc.ring_delays(time, phases(time, 540e-12), stopped, 0.5e-9, 3.9e-9)


def model_rings(slow_delay, fast_delay):
    runs = []

    def window(slow, fast, name):
        runs.append((slow, fast))
        return slow_delay(slow) * 1e-12, fast_delay(fast) * 1e-12

    return window, runs


def test_trim_finds_both_codes(monkeypatch):
    # slow ring 90 ps near code 28, fast ring 90.2 * 11/12 = 82.68 ps near code 246
    window, runs = model_rings(lambda c: 107.0 - 0.6 * c, lambda c: 95.0 - 0.05 * c)
    monkeypatch.setattr(tdc, "trim_window", window)
    codes = tdc.trim()
    assert (codes["slow"], codes["fast"]) == (28, 246)
    assert codes["step"] == pytest.approx(2 * (90.2e-12 - 82.7e-12), abs=0.05e-12)
    assert len(runs) <= tdc.TRIM_RUNS


def test_trim_follows_a_curved_ring(monkeypatch):
    # delay inverse to a starved current, fitted to transistor rings at tt
    slow_delay = lambda c: 13269.0 / (119.3 + c)
    fast_delay = lambda c: 107735.0 / (1150.0 + c)
    window, _ = model_rings(slow_delay, fast_delay)
    monkeypatch.setattr(tdc, "trim_window", window)
    codes = tdc.trim()
    assert codes["slow"] == min(range(64), key=lambda c: abs(slow_delay(c) - 90.0))
    assert codes["tau_slow"] / codes["tau_fast"] == pytest.approx(12 / 11, rel=1e-3)


def test_trim_fails_on_a_ring_out_of_reach(monkeypatch):
    window, _ = model_rings(lambda c: 130.0 - 0.1 * c, lambda c: 95.0 - 0.05 * c)
    monkeypatch.setattr(tdc, "trim_window", window)
    with pytest.raises(tdc.BenchError):
        tdc.trim()


def test_secant_code_both_directions():
    assert tdc.secant_code([(0, 107.0), (63, 69.2)], 90.0, 6) == 28
    assert tdc.secant_code([(63, 69.2), (0, 107.0)], 90.0, 6) == 28
    assert tdc.secant_code([(0, 10.0), (255, 265.0)], 100.0, 8) == 90
    assert tdc.secant_code([(0, 10.0), (255, 265.0)], 900.0, 8) == 255


def test_secant_code_skips_a_step_against_the_trend():
    # fast-ring tries of a trim at tt: codes 247 and 248 step the wrong way across a DAC carry
    tried = [(192, 85.62), (248, 81.20), (247, 81.11), (255, 80.69), (255, 80.67)]
    assert tdc.secant_code(tried, 82.66, 8) == 228
    assert tdc.secant_code([(5, 3.0), (5, 3.0)], 4.0, 6) == 5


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
