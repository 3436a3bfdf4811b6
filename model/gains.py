"""Proportional and integral gains of the loop filter from the sampled closed loop."""

import math

import numpy as np
from scipy.optimize import brentq

REFERENCE_FREQUENCY = 100e6
BANDWIDTH = 1.5e6
ACQUIRE_BANDWIDTH = 3.0e6
DAMPING = 1.2

# fixed-point scales of the filter parameters in the logic
ALPHA_SCALE = 64
RHO_SCALE = 4096
WORD_SCALE = 64
ALPHA_CODES = 1024
RHO_CODES = 4096


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return value


def phase_gain(fine_gain, dco_period, step, reference_frequency=REFERENCE_FREQUENCY):
    """TDC steps of phase that one fine unit adds in one reference cycle."""
    fine_gain = _positive("fine_gain", fine_gain)
    dco_period = _positive("dco_period", dco_period)
    step = _positive("step", step)
    reference_frequency = _positive("reference_frequency", reference_frequency)
    return fine_gain * dco_period / (step * reference_frequency)


def closed_loop(alpha, rho, gain, frequency, reference_frequency=REFERENCE_FREQUENCY, latency=1):
    """Reference-to-output phase response at FREQUENCY (Hz, array).

    The filter is alpha + rho / (1 - 1/z) with the integral taking the current sample, the fine
    code follows LATENCY reference cycles after the conversion, and the DCO integrates the code
    over the next cycle.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / reference_frequency)
    accumulate = 1 - 1 / z
    loop = gain * (alpha + rho / accumulate) * z ** (-latency) / (z * accumulate)
    return loop / (1 + loop)


def response(alpha, rho, gain, reference_frequency=REFERENCE_FREQUENCY, latency=1):
    """(-3 dB bandwidth in Hz, peaking in dB) of the closed loop."""
    nyquist = reference_frequency / 2
    grid = np.geomspace(nyquist * 1e-4, nyquist * 0.999, 4000)
    level = 20 * np.log10(np.abs(closed_loop(alpha, rho, gain, grid, reference_frequency, latency)))
    peak = int(np.argmax(level))
    below = np.nonzero(level[peak:] < -3)[0]
    if len(below) == 0:
        raise ValueError("closed loop does not fall 3 dB below Nyquist")
    upper = peak + below[0]

    def excess(f):
        h = closed_loop(alpha, rho, gain, f, reference_frequency, latency)
        return 20 * np.log10(abs(h)) + 3

    bandwidth = brentq(excess, grid[upper - 1], grid[upper], xtol=1.0)
    return bandwidth, max(float(level[peak]), 0.0)


def gains(fine_gain, dco_period, step, bandwidth=BANDWIDTH, damping=DAMPING,
          reference_frequency=REFERENCE_FREQUENCY, latency=1):
    """alpha (fine units a step) and rho (fine units a step a cycle) for BANDWIDTH.

    rho follows alpha squared as in the continuous type-II loop of that damping, and alpha is
    solved on the sampled loop so that its -3 dB bandwidth is exactly BANDWIDTH.
    """
    bandwidth = _positive("bandwidth", bandwidth)
    damping = _positive("damping", damping)
    gain = phase_gain(fine_gain, dco_period, step, reference_frequency)
    if bandwidth >= reference_frequency / 10:
        raise ValueError(f"bandwidth {bandwidth} Hz too close to the reference rate")

    def integral(alpha):
        return gain * alpha ** 2 / (4 * damping ** 2)

    def error(alpha):
        return response(alpha, integral(alpha), gain, reference_frequency, latency)[0] - bandwidth

    crossover = 2 * math.pi * bandwidth / (gain * reference_frequency)
    alpha = brentq(error, 0.2 * crossover, 1.5 * crossover, xtol=1e-6)
    rho = integral(alpha)
    achieved, peaking = response(alpha, rho, gain, reference_frequency, latency)
    return {"alpha": alpha, "rho": rho, "bandwidth": achieved, "peaking": peaking, "gain": gain}


def codes(alpha, rho):
    """The logic's ALPHA and RHO parameter codes."""
    alpha_code = round(_positive("alpha", alpha) * ALPHA_SCALE)
    rho_code = round(_positive("rho", rho) * RHO_SCALE)
    if not 0 < alpha_code < ALPHA_CODES or not 0 < rho_code < RHO_CODES:
        raise ValueError(f"alpha {alpha} or rho {rho} outside the logic's range")
    return alpha_code, rho_code


def parameters(fine_gain, dco_period, step, medium_step, reference_frequency=REFERENCE_FREQUENCY,
               latency=1):
    """Filter parameters of pll_logic for both gears; MEDIUM_STEP in fine units.

    LATENCY is 1, or 2 for the logic built with PIPELINE.
    """
    track = gains(fine_gain, dco_period, step, BANDWIDTH, reference_frequency=reference_frequency,
                  latency=latency)
    acquire = gains(fine_gain, dco_period, step, ACQUIRE_BANDWIDTH,
                    reference_frequency=reference_frequency, latency=latency)
    alpha, rho = codes(track["alpha"], track["rho"])
    alpha_acquire, rho_acquire = codes(acquire["alpha"], acquire["rho"])
    medium = round(_positive("medium_step", medium_step) * WORD_SCALE)
    if medium >= 4096:
        raise ValueError(f"medium step {medium_step} outside the fine word")
    return {
        "ALPHA": alpha,
        "RHO": rho,
        "ALPHA_ACQUIRE": alpha_acquire,
        "RHO_ACQUIRE": rho_acquire,
        "MEDIUM_STEP": medium,
    }
