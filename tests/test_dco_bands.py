import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402
from test_dco_fit import FINE, INDUCTANCE, MEDIUM, fake_simulate  # noqa: E402

BASE = 3.4e-12 / 2
COARSE = 70e-15 / 2


def binary(code, weights):
    return sum(weight for i, weight in enumerate(weights) if code >> i & 1)


def model(coarse_weights, medium_weights):
    def frequency(codes):
        coarse, medium, fine = codes
        capacitance = BASE + binary(coarse, coarse_weights) + binary(medium, medium_weights) + fine * FINE
        return 1 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance))
    return frequency


def expected_overlaps(frequency, centre):
    coarse = min((frequency((c + 1, 0, 0)) - frequency((c, 31, 64))) / (frequency((c, 0, 0)) - frequency((c + 1, 0, 0)))
                 for c in range(31))
    medium = min((frequency((centre, m + 1, 0)) - frequency((centre, m, 64)))
                 / (frequency((centre, m, 0)) - frequency((centre, m + 1, 0))) for m in range(31))
    return coarse, medium


@pytest.mark.parametrize("weak_coarse, weak_medium", [(0, 4), (4, 0)])
def test_bands_find_the_worst_carry_in_either_place(monkeypatch, weak_coarse, weak_medium):
    coarse_weights = [COARSE * 2 ** i * (1.15 if i == weak_coarse else 1) for i in range(5)]
    medium_weights = [MEDIUM * 2 ** i * (1.3 if i == weak_medium else 1) for i in range(5)]
    frequency = model(coarse_weights, medium_weights)
    monkeypatch.setattr(dco, "simulate", fake_simulate(frequency))
    survey = dco.bands()
    coarse, medium = expected_overlaps(frequency, survey.coarse)
    assert survey.coarse_overlap == pytest.approx(coarse, rel=1e-3)
    assert survey.medium_overlap == pytest.approx(medium, rel=1e-3)
    assert survey.low == pytest.approx(frequency((31, 31, 64)))
    assert survey.high == pytest.approx(frequency((0, 0, 0)))
    near = frequency((survey.coarse, 0, 0))
    assert survey.fine_step == pytest.approx((near - frequency((survey.coarse, 0, 64))) / 64, rel=0.02)
    assert frequency((survey.coarse, 31, 64)) <= 3.2e9 <= near


def test_covered_range_stops_at_a_gap_above_or_below():
    tops = [3.6e9, 3.5e9, 3.4e9, 3.3e9, 3.2e9 + 5e6, 3.1e9, 3.0e9]
    bottoms = [3.45e9, 3.38e9, 3.29e9, 3.19e9, 3.09e9, 2.98e9, 2.9e9]
    assert dco.covered_range(tops, bottoms) == (2.9e9, 3.6e9, 3)

    # band 0 ends above band 1's top
    above = list(bottoms)
    above[0] = 3.52e9
    assert dco.covered_range(tops, above) == (2.9e9, 3.5e9, 3)

    # band 5 ends above band 6's top
    below = list(bottoms)
    below[5] = 3.02e9
    assert dco.covered_range(tops, below) == (3.02e9, 3.6e9, 3)


def test_covered_range_fails_without_the_target():
    with pytest.raises(ValueError):
        dco.covered_range([3.0e9, 2.9e9], [2.95e9, 2.8e9])


def test_overlap_rejects_a_rising_bank():
    assert dco.overlap_in_steps(3.30e9, 3.25e9, 3.27e9) == pytest.approx(2 / 3)
    with pytest.raises(ValueError):
        dco.overlap_in_steps(3.27e9, 3.25e9, 3.30e9)
