import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cycles  # noqa: E402
from model.measure import MeasureError  # noqa: E402

STEP = 15e-12
DCO_PERIOD = 10e-9 / 32
PRESET = 33.0
TARGET = 8.0
EDGES = cycles.CYCLES + cycles.WARM_UP + 2


def run(offsets, corrections, drop=None, extra=None):
    """Divided edges after every 32nd DCO edge, reference edges OFFSETS steps off the target ahead."""
    dco = 5e-9 + DCO_PERIOD * np.arange(32 * (EDGES + 1) + 1)
    feedback = dco[::32] + 3e-12
    reference = feedback[1:EDGES + 1] - (8 + np.asarray(offsets, dtype=float)) * STEP
    if drop is not None:
        dco = np.delete(dco, drop)
    if extra is not None:
        dco = np.sort(np.append(dco, extra))
    time = np.linspace(0, feedback[-1] + 5e-9, 40001)
    fine = np.full(time.size, PRESET)
    for n, correction in enumerate(corrections):
        fine[time >= reference[n + 1] + 1e-9] = PRESET + correction
    return {"time": time, "fine": fine, "reference": reference, "feedback": feedback, "dco": dco}


def test_all_right():
    data = run([4] * EDGES, [-3] * (EDGES - 1))
    assert cycles.right_cycles(data, STEP, PRESET, TARGET) == (cycles.WARM_UP, cycles.CYCLES)


def test_wrong_sign_is_never_right():
    data = run([4] * EDGES, [3] * (EDGES - 1))
    assert cycles.right_cycles(data, STEP, PRESET, TARGET)[1] == 0


def test_sign_follows_the_error():
    offsets = ([4, -4] * EDGES)[:EDGES]
    right = [-np.sign(x) * 2 for x in offsets[:-1]]
    wrong = [np.sign(x) * 2 for x in offsets[:-1]]
    assert cycles.right_cycles(run(offsets, right), STEP, PRESET, TARGET)[1] == cycles.CYCLES
    assert cycles.right_cycles(run(offsets, wrong), STEP, PRESET, TARGET)[1] == 0


def test_miscount_fails_its_cycle():
    corrections = [-3] * (EDGES - 1)
    short = run([4] * EDGES, corrections, drop=32 * 5 + 10)
    long = run([4] * EDGES, corrections, extra=5e-9 + DCO_PERIOD * (32 * 5 + 10.5))
    assert cycles.right_cycles(short, STEP, PRESET, TARGET)[1] == cycles.CYCLES - 1
    assert cycles.right_cycles(long, STEP, PRESET, TARGET)[1] == cycles.CYCLES - 1


def test_no_correction_or_no_error_is_not_right():
    assert cycles.right_cycles(run([4] * EDGES, [0] * (EDGES - 1)), STEP, PRESET, TARGET)[1] == 0
    assert cycles.right_cycles(run([0] * EDGES, [-3] * (EDGES - 1)), STEP, PRESET, TARGET)[1] == 0


def test_wrong_edge_count_fails():
    data = run([4] * EDGES, [-3] * (EDGES - 1))
    data["reference"] = data["reference"][:-1]
    with pytest.raises(MeasureError):
        cycles.right_cycles(data, STEP, PRESET, TARGET)


def test_garbled_edges_fail():
    data = run([4] * EDGES, [-3] * (EDGES - 1))
    data["feedback"] = data["feedback"][::-1]
    with pytest.raises(MeasureError):
        cycles.right_cycles(data, STEP, PRESET, TARGET)


def test_lock_point_moves_the_error():
    # 4 steps past the target is on the lock point of a TDC that reads 4 steps low, so no sign is clear
    data = run([4] * EDGES, [-3] * (EDGES - 1))
    assert cycles.right_cycles(data, STEP, PRESET, TARGET + 4)[1] == 0
    assert cycles.right_cycles(data, STEP, PRESET, TARGET - 2)[1] == cycles.CYCLES


def test_warm_up_is_judged_apart():
    # correction n follows conversion n, and conversion 0 closes the start-up period
    corrections = [3] * (1 + cycles.WARM_UP) + [-3] * (EDGES - 2 - cycles.WARM_UP)
    assert cycles.right_cycles(run([4] * EDGES, corrections), STEP, PRESET, TARGET) == (0, cycles.CYCLES)
    corrections = [-3] * (1 + cycles.WARM_UP) + [3] * (EDGES - 2 - cycles.WARM_UP)
    assert cycles.right_cycles(run([4] * EDGES, corrections), STEP, PRESET, TARGET) == (cycles.WARM_UP, 0)


def test_rest_level_sets_the_correction():
    # lines one unit above the rest level read as a rise, whatever the word did
    data = run([4] * EDGES, [0.8] * (EDGES - 1))
    assert cycles.right_cycles(data, STEP, PRESET, TARGET)[1] == 0
    assert cycles.right_cycles(data, STEP, PRESET + 1.6, TARGET)[1] == cycles.CYCLES
