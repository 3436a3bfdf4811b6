import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402

INDUCTANCE = 1.1e-9
BASE = 3.44e-12 / 2
COARSE = 64e-15 / 2
MEDIUM = 7e-15 / 2
FINE = 0.45e-15 / 2


def tank(codes, fine_unit=FINE, medium_bits=None):
    coarse, medium, fine = codes
    if medium_bits is None:
        medium_c = medium * MEDIUM
    else:
        medium_c = sum(weight for i, weight in enumerate(medium_bits) if medium >> i & 1)
    capacitance = BASE + coarse * COARSE + medium_c + fine * fine_unit
    return 1 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance))


def fake_simulate(model):
    def simulate(codes, name, stop_ns=22.0, settle_ns=6.0, enable_ns=0.0, **_):
        f = model(codes)
        time = np.arange(0, stop_ns * 1e-9, 1 / (50 * f))
        envelope = np.clip((time - enable_ns * 1e-9) / 10e-9, 0, 1) if enable_ns else np.ones_like(time)
        differential = 1.2 * envelope * np.sin(2 * np.pi * f * time)
        wave = dco.Waveform(time, differential, differential, np.full_like(time, 5e-3), np.full_like(time, 4.5e-3))
        result = dco.Measurement(f, 1.2, 5e-3, 4.5e-3, 1.8)
        return result, wave, np.full(5, 1e-5)
    return simulate


def brute_force(model, coarse):
    best = min(((m, f) for m in range(32) for f in range(65)), key=lambda code: abs(model((coarse, *code)) - 3.2e9))
    return abs(model((coarse, *best)) - 3.2e9)


def test_fit_known_answer(monkeypatch):
    monkeypatch.setattr(dco, "simulate", fake_simulate(tank))
    result = dco.fit()
    f_preset = tank((result.coarse, result.medium, result.fine))
    assert result.f_preset == pytest.approx(f_preset)
    assert abs(f_preset - 3.2e9) <= brute_force(tank, result.coarse) + 1e3
    assert 32 - 16 <= result.fine <= 32 + 16
    gain = (tank((result.coarse, result.medium, 8)) - tank((result.coarse, result.medium, 56))) / 48
    assert result.fine_gain == pytest.approx(gain, rel=0.05)
    assert 100e3 < result.fine_gain < 200e3
    assert result.medium_step == pytest.approx(gain * MEDIUM / FINE, rel=0.05)
    assert result.coarse_step == pytest.approx(gain * COARSE / FINE, rel=0.1)
    # the linear ramp of the fake reaches 90 % after 9 ns, checked in 2-cycle windows
    assert result.startup == pytest.approx(9e-9, abs=1e-9)


def test_fit_recentres_on_a_weak_medium_bit(monkeypatch):
    weights = [0.6 * MEDIUM, 2 * MEDIUM, 4 * MEDIUM, 8 * MEDIUM, 16 * MEDIUM]

    def model(codes):
        return tank(codes, medium_bits=weights)

    monkeypatch.setattr(dco, "simulate", fake_simulate(model))
    result = dco.fit()
    assert abs(model((result.coarse, result.medium, result.fine)) - 3.2e9) <= result.fine_gain
    assert 32 - 16 <= result.fine <= 32 + 16


def test_fit_rejects_a_fine_bank_of_the_wrong_sign(monkeypatch):
    def model(codes):
        return tank(codes, fine_unit=-FINE)

    monkeypatch.setattr(dco, "simulate", fake_simulate(model))
    with pytest.raises(ValueError):
        dco.fit()


def test_fit_fails_when_the_target_is_out_of_range(monkeypatch):
    def model(codes):
        return 0.8 * tank(codes)

    monkeypatch.setattr(dco, "simulate", fake_simulate(model))
    with pytest.raises(ValueError):
        dco.fit()
