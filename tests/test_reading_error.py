import numpy as np
import pytest

from model import reading_error
from model.measure import MeasureError

VDD = 1.8
STAGE = 90e-12
# node levels after each transition of the firing order, from n0's rise
STATE_LEVELS = ((1, 1, 0), (1, 0, 0), (1, 0, 1), (0, 0, 1), (0, 1, 1), (0, 1, 0))


def ring_waves(time, start, stop, first=0, stage=STAGE, edge=20e-12):
    """A 3-stage ring's nodes (in firing order) running from START to STOP, starting after transition
    FIRST - 1, held in between."""
    count = np.clip(np.floor((np.minimum(time, stop) - start) / stage) + 1, 0, None).astype(int)
    levels = []
    for node in range(3):
        wave = np.zeros(time.size)
        for state, high in enumerate(STATE_LEVELS):
            wave[(first + count - 1) % 6 == state] = high[node]
        levels.append(wave * VDD)
    # finite edges, so that crossings fall where the transitions do
    width = max(1, int(round(edge / (time[1] - time[0]))))
    kernel = np.ones(width) / width
    return [np.convolve(np.pad(wave, width, mode="edge"), kernel, mode="same")[width:-width] for wave in levels]


def test_transition_order_alternates_round_the_ring():
    order = sorted((reading_error.transition_index(node, rising), node, rising)
                   for node in range(3) for rising in (True, False))
    assert [(node, rising) for _, node, rising in order] == [
        (0, True), (1, False), (2, True), (0, False), (1, True), (2, False)]


def test_lap_position_places_the_freeze_in_its_stage():
    time = np.arange(0, 3e-9, 1e-12)
    stop = 1.0e-9 + 10.4 * STAGE
    nodes = ring_waves(time, 1.0e-9, stop)
    times, indices = reading_error.transitions(time, nodes, 0.25 * VDD, 0.75 * VDD)
    assert np.allclose(np.diff(times), STAGE, atol=2e-12)
    # the first rise counts at 0.75 of vdd, a quarter of its 20 ps edge late
    assert times[0] == pytest.approx(1.005e-9, abs=2e-12)
    assert np.all(np.diff(indices) % 6 == 1)
    position = reading_error.lap_position(times, indices, stop)
    last = indices[times < stop][-1]
    assert position == pytest.approx(last + 0.4 - 5e-12 / STAGE, abs=0.02)


def test_lap_position_needs_a_lap_of_transitions():
    times = np.arange(4) * STAGE
    assert np.isnan(reading_error.lap_position(times, np.arange(4) % 6, 1e-9))


def test_correlated_part_finds_a_dependence_on_the_position():
    rng = np.random.default_rng(3)
    positions = rng.uniform(0, 6, 80)
    errors = 1.0 * np.cos(2 * np.pi * positions) + rng.normal(0, 0.3, positions.size)
    fitted, left_out = reading_error.correlated_part(errors, reading_error.features(positions))
    assert fitted == pytest.approx(1 / np.sqrt(2), rel=0.15)
    assert left_out == pytest.approx(1 / np.sqrt(2), rel=0.15)


def test_correlated_part_of_noise_is_small_once_left_out():
    rng = np.random.default_rng(4)
    positions = rng.uniform(0, 6, 80)
    errors = rng.normal(0, 1.0, positions.size)
    fitted, left_out = reading_error.correlated_part(errors, reading_error.features(positions))
    assert fitted > 0.1
    assert left_out < fitted


def test_correlated_part_needs_more_errors_than_terms():
    with pytest.raises(MeasureError):
        reading_error.correlated_part(np.zeros(6), reading_error.features(np.zeros(6)))


def test_shaped_error_has_a_bounded_running_sum():
    rng = np.random.default_rng(5)
    residues = rng.uniform(0, 1, 201)
    errors = np.diff(residues)
    shaped, unshaped, span = reading_error.shaping(errors, np.zeros(errors.size))
    assert span <= 1
    assert shaped == pytest.approx(np.sqrt(2 / 12), rel=0.25)
    assert unshaped < 0.1


def test_white_error_is_unshaped():
    rng = np.random.default_rng(6)
    errors = rng.normal(0, 1.0, 400)
    shaped, unshaped, span = reading_error.shaping(errors, np.zeros(errors.size))
    assert unshaped == pytest.approx(1.0, rel=0.3)
    assert span > 5


def test_running_sum_restarts_in_every_chain():
    errors = np.array([1.0] * 10 + [-1.0] * 10)
    _, _, span = reading_error.shaping(errors, np.repeat([0, 1], 10))
    assert span == pytest.approx(10)


def test_segments_follow_the_valid_conversions():
    labels = reading_error.segments_of([True, True, False, True, False, False, True])
    assert list(labels) == [0, 0, -1, 1, -1, -1, 2]


def test_a_node_wandering_about_mid_rail_makes_no_transition():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.where(time < 0.2e-9, 0.0, 0.5 * VDD) + 0.05 * VDD * np.sin(2 * np.pi * time / 0.1e-9)
    wave = np.where(time > 0.8e-9, VDD, wave)
    found, rising = reading_error.schmitt_edges(time, wave, 0.25 * VDD, 0.75 * VDD)
    assert found.size == 1 and rising[0]
    assert found[0] == pytest.approx(0.8e-9, abs=2e-12)


def ring_runs(lost):
    """Transitions of a ring with stage delays alternating 80 and 100 ps that runs 2 ns in every
    10 ns and loses LOST[n] at its n-th restart."""
    times, indices, runs, count = [], [], [], 0
    position = 0.0
    for n, loss in enumerate(lost):
        start = 1e-9 + n * 10e-9
        stop = start + 2e-9
        moment = start + loss - position
        while True:
            delay = 80e-12 if count % 2 == 0 else 100e-12
            if moment + delay >= stop:
                position = stop - moment
                break
            moment += delay
            times.append(moment)
            indices.append(count % 6)
            count += 1
        runs.append((start, stop))
    return np.array(times), np.array(indices), runs


def test_restart_losses_give_the_time_lost_at_each_restart():
    lost = [0.0, 0.0, 30e-12, -12e-12, 55e-12]
    times, indices, runs = ring_runs(lost)
    found = reading_error.restart_losses(times, indices, runs)
    assert np.isnan(found[0])
    assert np.allclose(found[1:], lost[1:], atol=0.5e-12)


def test_a_ring_that_did_not_run_breaks_the_losses():
    times, indices, runs = ring_runs([0.0, 10e-12, 0.0, 20e-12])
    runs[1] = None
    found = reading_error.restart_losses(times, indices, runs)
    assert np.isnan(found[:3]).all()
    assert found[3] == pytest.approx(20e-12, abs=0.5e-12)
