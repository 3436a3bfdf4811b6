import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tdc_shaping  # noqa: E402


def test_shaped_readings_keep_their_sum_within_a_step():
    # first-order shaping: each reading is the interval plus the difference of two residues
    interval = 8.37
    readings = np.floor(interval * np.arange(1, 32)) - np.floor(interval * np.arange(31))
    assert set(readings) == {8, 9}
    sums = tdc_shaping.running_sums(readings)
    assert sums.max() - sums.min() <= tdc_shaping.SUM_LIMIT


def test_white_errors_walk_out_of_a_step():
    rng = np.random.default_rng(3)
    readings = np.round(8.37 + rng.normal(0, 1.5, 31))
    sums = tdc_shaping.running_sums(readings)
    assert sums.max() - sums.min() > tdc_shaping.SUM_LIMIT
