import math

import numpy as np
import pytest

from model import gains

REFERENCE = 100e6
TYPICAL = {"fine_gain": 150e3, "dco_period": 1 / 3.2e9, "step": 15e-12}


def sampled_loop(alpha, rho, fine_gain, dco_period, step, frequency):
    """Closed loop written as one rational function of z.

    Conversion at edge n, fine code from edge n + 1, phase at edge n + 2:
    H(z) = g((a + r) z - a) / (z^3 - 2 z^2 + (1 + g (a + r)) z - g a).
    """
    g = fine_gain * dco_period / (step * REFERENCE)
    z = np.exp(2j * np.pi * frequency / REFERENCE)
    numerator = g * ((alpha + rho) * z - alpha)
    denominator = z ** 3 - 2 * z ** 2 + (1 + g * (alpha + rho)) * z - g * alpha
    return numerator / denominator


def figures(alpha, rho, **loop):
    frequency = np.linspace(1e3, 20e6, 200001)
    level = 20 * np.log10(np.abs(sampled_loop(alpha, rho, frequency=frequency, **loop)))
    peak = np.argmax(level)
    upper = peak + np.nonzero(level[peak:] < -3)[0][0]
    return frequency[upper], level[peak]


def test_typical_gains():
    result = gains.gains(**TYPICAL)
    assert result["alpha"] == pytest.approx(2.28, abs=0.08)
    assert result["rho"] == pytest.approx(0.0283, abs=0.0015)
    bandwidth, peaking = figures(result["alpha"], result["rho"], **TYPICAL)
    assert bandwidth == pytest.approx(1.5e6, rel=0.005)
    assert 0.9 < peaking < 1.3


def test_crossover_formula_misses_bandwidth():
    # alpha set for a 1.5 MHz crossover overshoots once the latency is counted
    crossover = 2 * math.pi * 1.5e6 * 15e-12 / (150e3 / 3.2e9)
    rho = 0.03125 * crossover ** 2 / (4 * 1.2 ** 2)
    bandwidth, _ = figures(crossover, rho, **TYPICAL)
    assert 2.0e6 < bandwidth < 2.2e6
    assert gains.gains(**TYPICAL)["alpha"] < 0.8 * crossover


@pytest.mark.parametrize("fine_gain,dco_period,step", [
    (130e3, 1 / 3.12e9, 12e-12),
    (170e3, 1 / 3.28e9, 18e-12),
    (150e3, 1 / 3.2e9, 15e-12),
])
def test_bandwidth_across_corners(fine_gain, dco_period, step):
    loop = {"fine_gain": fine_gain, "dco_period": dco_period, "step": step}
    result = gains.gains(**loop)
    bandwidth, peaking = figures(result["alpha"], result["rho"], **loop)
    assert bandwidth == pytest.approx(1.5e6, rel=0.005)
    assert 0.9 < peaking < 1.3


def test_fine_gain_scaling():
    low = gains.gains(fine_gain=75e3, dco_period=TYPICAL["dco_period"], step=15e-12)
    typical = gains.gains(**TYPICAL)
    assert low["alpha"] == pytest.approx(2 * typical["alpha"], rel=1e-3)
    assert low["rho"] == pytest.approx(2 * typical["rho"], rel=1e-3)


def test_factor_two_in_gain_is_caught():
    # gains for twice the true fine gain leave the real loop at about half the bandwidth
    wrong = gains.gains(fine_gain=300e3, dco_period=TYPICAL["dco_period"], step=15e-12)
    bandwidth, _ = figures(wrong["alpha"], wrong["rho"], **TYPICAL)
    assert bandwidth < 0.8e6


def test_missing_latency_is_caught():
    wrong = gains.gains(**TYPICAL, latency=0)
    bandwidth, peaking = figures(wrong["alpha"], wrong["rho"], **TYPICAL)
    assert bandwidth > 1.6e6 or peaking > 1.5


def test_acquisition_gear():
    result = gains.gains(**TYPICAL, bandwidth=3e6)
    bandwidth, peaking = figures(result["alpha"], result["rho"], **TYPICAL)
    assert bandwidth == pytest.approx(3e6, rel=0.005)
    assert peaking < 1.5


def test_parameter_codes():
    codes = gains.parameters(**TYPICAL, medium_step=16.7)
    assert codes["ALPHA"] == round(gains.gains(**TYPICAL)["alpha"] * 64)
    assert codes["RHO"] == round(gains.gains(**TYPICAL)["rho"] * 4096)
    assert 250 < codes["ALPHA_ACQUIRE"] < 270
    assert codes["MEDIUM_STEP"] == 1069


@pytest.mark.parametrize("bad", [
    {"fine_gain": 0},
    {"fine_gain": -150e3},
    {"fine_gain": float("nan")},
    {"step": float("inf")},
    {"dco_period": "fast"},
    {"dco_period": None},
])
def test_garbled_input_fails(bad):
    loop = dict(TYPICAL, **bad)
    with pytest.raises((ValueError, TypeError)):
        gains.gains(**loop)


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        gains.codes(20.0, 0.03)
    with pytest.raises(ValueError):
        gains.parameters(**TYPICAL, medium_step=80)
