import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402


def sine(f, stop=20e-9, steps_per_cycle=50, phase=0.0, amplitude=0.6):
    time = np.arange(0, stop, 1 / (f * steps_per_cycle))
    return time, amplitude * np.sin(2 * np.pi * f * time + phase)


def test_frequency_known_answer():
    time, signal = sine(3.2e9)
    assert dco.frequency(time, signal, 2e-9) == pytest.approx(3.2e9, rel=1e-6)


def test_frequency_is_not_half_or_double():
    time, signal = sine(1.6e9, stop=30e-9)
    measured = dco.frequency(time, signal, 2e-9)
    assert measured == pytest.approx(1.6e9, rel=1e-6)
    assert abs(measured - 3.2e9) > 1e9


def test_rising_not_falling_crossings():
    f = 3.2e9
    time, signal = sine(f, stop=2e-9)
    edges = dco.rising_crossings(time, signal)
    # sin rises through zero at whole periods, falls at half periods
    assert edges[0] == pytest.approx(1 / f, abs=1e-13)
    assert np.allclose(np.diff(edges), 1 / f, atol=1e-13)


def test_frequency_rejects_garbled_input():
    time, signal = sine(3.2e9)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        dco.frequency(time, broken, 2e-9)
    with pytest.raises(ValueError):
        dco.frequency(time[:-5], signal, 2e-9)
    with pytest.raises(ValueError):
        dco.frequency(time, np.zeros_like(time), 2e-9)
    with pytest.raises(ValueError):
        dco.frequency(time[::-1], signal, 2e-9)


def test_frequency_rejects_aperiodic_crossings():
    time, signal = sine(3.2e9)
    chirp = np.sin(2 * np.pi * 3.2e9 * time * (1 + time / 20e-9))
    with pytest.raises(ValueError):
        dco.frequency(time, chirp, 2e-9)


def test_startup_known_answer():
    f = 3.2e9
    time, carrier = sine(f, stop=60e-9, amplitude=1.0)
    enable = 1e-9
    tau = 4e-9
    envelope = np.where(time > enable, 1 - np.exp(-(time - enable) / tau), 0.0)
    measured = dco.startup_time(time, envelope * carrier, enable, period_s=1 / f)
    expected = tau * np.log(10)
    assert measured == pytest.approx(expected, abs=2 / f)


def test_startup_fails_without_oscillation():
    time = np.linspace(0, 20e-9, 2000)
    with pytest.raises(ValueError):
        dco.startup_time(time, np.zeros_like(time), 1e-9)


def test_nearest_code_either_order():
    # 1/f^2 linear in the code, 3.2 GHz exactly at code 13
    def f(code):
        return 1 / np.sqrt(1 / 3.2e9 ** 2 + (code - 13) * 1.4e-21)

    assert dco.nearest_code(f(16), f(20), 16, 20, 31) == 13
    assert dco.nearest_code(f(20), f(16), 20, 16, 31) == 13
    assert dco.nearest_code(f(0), f(4), 0, 4, 31) == 13


def test_codes_reject_out_of_range():
    with pytest.raises(ValueError):
        dco.bits(32, 5)
    with pytest.raises(ValueError):
        dco.thermometer(65)
    assert dco.bits(19, 5) == [1, 1, 0, 0, 1]
    assert sum(dco.thermometer(40)) == 40
