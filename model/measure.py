import numpy as np


class MeasureError(ValueError):
    pass


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError("time and value must be equal-length vectors")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, value


def _edge_list(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge times must be a finite vector")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must increase strictly")
    return edges


def edges(time, value, threshold, direction="rise"):
    """Threshold crossing times, linearly interpolated between samples."""
    time, value = _series(time, value)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    above = value >= threshold
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def rise_times(time, value, low, high):
    """Time from each crossing of LOW to the crossing of HIGH that completes that rising edge."""
    if not low < high:
        raise MeasureError("the low threshold must lie under the high one")
    starts = edges(time, value, low, "rise")
    ends = edges(time, value, high, "rise")
    falls = edges(time, value, low, "fall")
    times = []
    for end in ends:
        before = starts[starts < end]
        if before.size == 0:
            continue
        if np.any((falls > before[-1]) & (falls < end)):
            continue
        times.append(end - before[-1])
    if not times:
        raise MeasureError("no complete rising edge between the two thresholds")
    return np.array(times)


def phase_errors(reference, feedback, step):
    """Phase error of each reference edge in steps, positive when the feedback edge comes later.

    Each reference edge is paired with the nearest feedback edge within half the local
    reference period; a reference edge with none gets NaN.
    """
    reference = _edge_list(reference)
    feedback = _edge_list(feedback)
    if not step > 0:
        raise MeasureError("step must be positive")
    if reference.size < 2:
        raise MeasureError("at least two reference edges are needed")
    period = np.diff(reference)
    half = 0.5 * np.concatenate([period[:1], np.minimum(period[:-1], period[1:]), period[-1:]])
    errors = np.full(reference.size, np.nan)
    if feedback.size == 0:
        return errors
    position = np.searchsorted(feedback, reference)
    for i, t in enumerate(reference):
        candidates = [feedback[j] for j in (position[i] - 1, position[i]) if 0 <= j < feedback.size]
        nearest = min(candidates, key=lambda x: abs(x - t))
        if abs(nearest - t) < half[i]:
            errors[i] = (nearest - t) / step
    return errors


def lock_cycles(errors, flags, target, tolerance=2.0):
    """Consecutive cycles at the end with |e - target| <= tolerance and the lock flag up."""
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags)
    if errors.ndim != 1 or flags.shape != errors.shape:
        raise MeasureError("errors and flags must be equal-length vectors")
    if errors.size == 0:
        raise MeasureError("no cycles to count")
    if flags.dtype != bool and not np.all(np.isin(flags, (0, 1))):
        raise MeasureError("lock flags must be 0 or 1")
    good = (np.abs(errors - target) <= tolerance) & flags.astype(bool)
    bad = np.nonzero(~good)[0]
    return int(errors.size if bad.size == 0 else errors.size - 1 - bad[-1])


def reading_offset(errors, readings, flags):
    """Mean of a TDC's reading less the phase error over the cycles with the lock flag up.

    READINGS holds NaN where a conversion did not decode; those cycles are left out.
    """
    errors = np.asarray(errors, dtype=float)
    readings = np.asarray(readings, dtype=float)
    flags = np.asarray(flags)
    if errors.ndim != 1 or readings.shape != errors.shape or flags.shape != errors.shape:
        raise MeasureError("errors, readings and flags must be equal-length vectors")
    if flags.dtype != bool and not np.all(np.isin(flags, (0, 1))):
        raise MeasureError("lock flags must be 0 or 1")
    used = flags.astype(bool) & np.isfinite(readings) & np.isfinite(errors)
    if not used.any():
        raise MeasureError("no decoded reading while the lock flag is up")
    return float(np.mean(readings[used] - errors[used]))


def frequency(edge_times, start, stop):
    """Least-squares frequency of the edges between start and stop."""
    edge_times = _edge_list(edge_times)
    if not stop > start:
        raise MeasureError("the window must have stop > start")
    window = edge_times[(edge_times >= start) & (edge_times <= stop)]
    if window.size < 3:
        raise MeasureError(f"only {window.size} edges in the window, at least 3 are needed")
    count = np.arange(window.size, dtype=float)
    slope = np.polyfit(count, window, 1)[0]
    return 1.0 / slope


def counts_between(edge_times, bounds):
    """Edges of one clock in each interval (bounds[i], bounds[i + 1]] of another."""
    edge_times = _edge_list(edge_times)
    bounds = _edge_list(bounds)
    if bounds.size < 2:
        raise MeasureError("at least two bounds are needed")
    return np.diff(np.searchsorted(edge_times, bounds, side="right"))


def step_mismatch(response, reference, target):
    """RMS difference of two phase-error responses, in percent of the reference's RMS deviation."""
    response = np.asarray(response, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if response.ndim != 1 or reference.shape != response.shape or response.size < 2:
        raise MeasureError("responses must be equal-length vectors of two or more cycles")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(reference))):
        raise MeasureError("a response holds a missing cycle")
    deviation = np.sqrt(np.mean((reference - target) ** 2))
    if deviation == 0:
        raise MeasureError("the reference response has no step")
    return 100.0 * np.sqrt(np.mean((response - reference) ** 2)) / deviation
