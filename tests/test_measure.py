import numpy as np
import pytest

from model import measure
from model.measure import MeasureError


def square(period, delay, stop, rise=20e-12, high=1.8):
    corners = []
    t = delay
    while t < stop:
        corners += [(t, 0.0), (t + rise, high), (t + period / 2, high), (t + period / 2 + rise, 0.0)]
        t += period
    time, value = zip(*corners)
    return np.array([0.0, *time]), np.array([0.0, *value])


# edges

def test_edges_ramp_exact():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.4, 1.4, 1.8])
    assert measure.edges(time, value, 0.9) == pytest.approx([1.5e-9], abs=1e-18)
    assert measure.edges(time, value, 0.9, "fall").size == 0


def test_edges_rise_and_fall_are_distinct():
    time, value = square(10e-9, 1e-9, 35e-9)
    rises = measure.edges(time, value, 0.9, "rise")
    falls = measure.edges(time, value, 0.9, "fall")
    assert rises == pytest.approx([1.01e-9, 11.01e-9, 21.01e-9, 31.01e-9], abs=1e-15)
    assert falls == pytest.approx([6.01e-9, 16.01e-9, 26.01e-9, 36.01e-9], abs=1e-15)


def test_rise_times_of_a_linear_edge():
    time, value = square(10e-9, 1e-9, 35e-9, rise=100e-12)
    times = measure.rise_times(time, value, 0.18, 1.62)
    assert times == pytest.approx([80e-12] * 4, abs=1e-16)


def test_rise_times_skip_an_edge_cut_at_the_start():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    value = np.array([1.0, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert measure.rise_times(time, value, 0.18, 1.62) == pytest.approx([0.8e-9], abs=1e-18)


def test_rise_times_need_a_whole_edge():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 0.5])
    with pytest.raises(MeasureError):
        measure.rise_times(time, value, 0.18, 1.62)
    with pytest.raises(MeasureError):
        measure.rise_times(time, value, 1.62, 0.18)


def test_edges_sine_interpolated():
    time = np.linspace(0, 5e-9, 5001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time - 0.3)
    expected = (0.3 / (2 * np.pi) + np.arange(5)) * 1e-9
    assert measure.edges(time, value, 0.9) == pytest.approx(expected, abs=2e-15)


@pytest.mark.parametrize("time, value", [
    ([0, 1e-9, 2e-9], [0, 1.8]),
    ([0, 2e-9, 1e-9], [0, 1.8, 0]),
    ([0, 1e-9, 2e-9], [0, np.nan, 0]),
    ([0], [0]),
    ([], []),
])
def test_edges_garbled(time, value):
    with pytest.raises(MeasureError):
        measure.edges(time, value, 0.9)


def test_edges_bad_direction():
    with pytest.raises(MeasureError):
        measure.edges([0, 1], [0, 1], 0.5, "up")


# phase error

def test_phase_error_sign_and_scale():
    reference = np.arange(10) * 10e-9
    late = measure.phase_errors(reference, reference + 120e-12, 15e-12)
    early = measure.phase_errors(reference, reference - 120e-12, 15e-12)
    assert late == pytest.approx(np.full(10, 8.0))
    assert early == pytest.approx(np.full(10, -8.0))


def test_phase_error_picks_nearest_either_side():
    reference = np.array([10e-9, 20e-9, 30e-9])
    before = np.array([9.9e-9, 10.3e-9, 19.9e-9, 20.3e-9, 29.9e-9, 30.3e-9])
    after = np.array([9.7e-9, 10.1e-9, 19.7e-9, 20.1e-9, 29.7e-9, 30.1e-9])
    assert measure.phase_errors(reference, before, 1e-12) == pytest.approx([-100, -100, -100])
    assert measure.phase_errors(reference, after, 1e-12) == pytest.approx([100, 100, 100])


def test_phase_error_missing_edge_is_nan():
    reference = np.arange(4) * 10e-9
    feedback = np.delete(reference + 50e-12, 2)
    errors = measure.phase_errors(reference, feedback, 10e-12)
    assert np.isnan(errors[2])
    assert errors[[0, 1, 3]] == pytest.approx([5, 5, 5])


@pytest.mark.parametrize("reference, feedback, step", [
    ([0, 10e-9], [1e-9], 0),
    ([0], [1e-9], 15e-12),
    ([10e-9, 0], [1e-9], 15e-12),
    ([0, 10e-9], [np.nan], 15e-12),
])
def test_phase_error_garbled(reference, feedback, step):
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback, step)


# lock count

def test_lock_cycles_counts_tail():
    errors = np.array([20, 12, 9, 7, 11, 10, 8, 6, 9, 8])
    flags = np.ones(10, dtype=bool)
    assert measure.lock_cycles(errors, flags, 8) == 5
    assert measure.lock_cycles(errors, flags, 8, tolerance=3) == 8


def test_lock_cycles_needs_flag():
    errors = np.full(6, 8.0)
    flags = np.array([1, 1, 1, 0, 1, 1])
    assert measure.lock_cycles(errors, flags, 8) == 2
    assert measure.lock_cycles(errors, np.ones(6), 8) == 6


def test_lock_cycles_sign_of_offset():
    errors = np.full(5, -8.0)
    assert measure.lock_cycles(errors, np.ones(5), 8) == 0
    assert measure.lock_cycles(errors, np.ones(5), -8) == 5


def test_lock_cycles_missing_cycle_breaks_lock():
    errors = np.array([8, np.nan, 8, 8])
    assert measure.lock_cycles(errors, np.ones(4), 8) == 2


@pytest.mark.parametrize("errors, flags", [
    ([], []),
    ([8, 8], [1]),
    ([8, 8], [1, 2]),
])
def test_lock_cycles_garbled(errors, flags):
    with pytest.raises(MeasureError):
        measure.lock_cycles(errors, flags, 8)


# frequency

def test_reading_offset_over_locked_decoded_cycles():
    errors = np.array([20.0, 13.0, 13.2, 12.8, 13.0])
    readings = np.array([9.0, 8.0, np.nan, 7.8, 8.0])
    flags = np.array([False, True, True, True, True])
    assert measure.reading_offset(errors, readings, flags) == pytest.approx(-5.0)


def test_reading_offset_needs_a_locked_reading():
    with pytest.raises(MeasureError):
        measure.reading_offset([13.0, 13.0], [np.nan, 8.0], [True, False])
    with pytest.raises(MeasureError):
        measure.reading_offset([13.0], [8.0, 8.0], [True, True])


def test_frequency_least_squares():
    rng = np.random.default_rng(3)
    period = 1 / 3.2e9
    times = np.arange(3200) * period + 1e-9 + rng.uniform(-2e-12, 2e-12, 3200)
    assert measure.frequency(times, 0, 2e-6) == pytest.approx(3.2e9, rel=2e-6)
    assert measure.frequency(times, 0, 0.5e-6) == pytest.approx(3.2e9, rel=2e-5)


def test_frequency_window():
    times = np.concatenate([np.arange(10) * 1e-9, 10e-9 + np.arange(1, 11) * 0.5e-9])
    assert measure.frequency(times, 0, 9.5e-9) == pytest.approx(1e9)
    assert measure.frequency(times, 10.1e-9, 20e-9) == pytest.approx(2e9)


@pytest.mark.parametrize("times, start, stop", [
    ([0, 1e-9], 0, 1e-8),
    ([0, 1e-9, 2e-9, 3e-9], 1e-8, 0),
    ([0, 2e-9, 1e-9, 3e-9], 0, 1e-8),
])
def test_frequency_garbled(times, start, stop):
    with pytest.raises(MeasureError):
        measure.frequency(times, start, stop)


# cycle counts

def test_counts_between():
    dco = np.arange(1, 200) * 1.0
    bounds = np.array([0.5, 32.5, 63.5, 96.5])
    assert list(measure.counts_between(dco, bounds)) == [32, 31, 33]


def test_counts_between_garbled():
    with pytest.raises(MeasureError):
        measure.counts_between([1.0, 2.0], [3.0])


# step mismatch

def test_step_mismatch_known_value():
    reference = 8 + 6 * np.exp(-np.arange(64) / 10)
    deviation = np.sqrt(np.mean((reference - 8) ** 2))
    shifted = reference + 0.5
    assert measure.step_mismatch(shifted, reference, 8) == pytest.approx(100 * 0.5 / deviation)
    assert measure.step_mismatch(reference, reference, 8) == 0


def test_step_mismatch_scaled_response():
    reference = 8 + 6 * np.exp(-np.arange(64) / 10)
    doubled = 8 + 12 * np.exp(-np.arange(64) / 10)
    assert measure.step_mismatch(doubled, reference, 8) == pytest.approx(100)
    assert measure.step_mismatch(reference, doubled, 8) == pytest.approx(50)


@pytest.mark.parametrize("response, reference", [
    ([8, 9], [8, 9, 10]),
    ([8, np.nan], [9, 8]),
    ([8, 8], [8, 8]),
    ([9], [9]),
])
def test_step_mismatch_garbled(response, reference):
    with pytest.raises(MeasureError):
        measure.step_mismatch(response, reference, 8)
