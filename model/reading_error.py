import numpy as np

from model import measure

# transitions of a 3-stage ring n0 -> n1 -> n2 -> n0, each stage an inverter, in firing order:
# n0 rises, n1 falls, n2 rises, n0 falls, n1 rises, n2 falls
STATES = 6


def transition_index(node, rising):
    index = node if node % 2 == 0 else node + 3
    return index if rising else (index + 3) % STATES


def transitions(time, nodes, threshold):
    """Every crossing of THRESHOLD on the ring's NODES (in firing order) as sorted (times, indices)."""
    times, indices = [], []
    for node, wave in enumerate(nodes):
        for rising in (True, False):
            found = measure.edges(time, wave, threshold, "rise" if rising else "fall")
            times.append(found)
            indices.append(np.full(found.size, transition_index(node, rising)))
    times, indices = np.concatenate(times), np.concatenate(indices)
    order = np.argsort(times, kind="stable")
    return times[order], indices[order]


def lap_position(times, indices, freeze, stages=6):
    """Where in its lap a ring stood at FREEZE, in stage delays from n0's rise (0 to 6).

    The last transition before the freeze gives the whole stages, and the time since it, over the
    mean stage delay of the STAGES transitions before it, the fraction. NaN where the ring made
    fewer transitions than that before the freeze.
    """
    before = np.nonzero(times < freeze)[0]
    if before.size < stages + 1:
        return np.nan
    last = before[-1]
    delay = (times[last] - times[last - stages]) / stages
    fraction = min((freeze - times[last]) / delay, 0.999)
    return float(indices[last] + fraction)


def features(positions):
    """Harmonics of a lap position, over the lap and over one stage."""
    angle = 2 * np.pi * np.asarray(positions, dtype=float)
    return np.column_stack([np.cos(angle / STATES), np.sin(angle / STATES), np.cos(angle), np.sin(angle)])


def correlated_part(errors, regressors):
    """RMS of the part of ERRORS that REGRESSORS explain: the least-squares fit's rms and the
    leave-one-out estimate, sqrt(var(errors) - mean squared prediction error), which is near zero
    when the fit only follows noise."""
    errors = np.asarray(errors, dtype=float)
    design = np.column_stack([np.ones(errors.size), regressors])
    if errors.size <= design.shape[1] + 2:
        raise measure.MeasureError(f"{errors.size} errors are too few for {design.shape[1]} terms")
    coefficients, *_ = np.linalg.lstsq(design, errors, rcond=None)
    fitted = design @ coefficients
    hat = design @ np.linalg.pinv(design.T @ design) @ design.T
    leverage = np.clip(np.diag(hat), 0.0, 1 - 1e-9)
    left_out = (errors - fitted) / (1 - leverage)
    explained = np.var(errors) - np.mean(left_out ** 2)
    return float(np.std(fitted - fitted.mean())), float(np.sqrt(max(explained, 0.0)))


def structure(errors, segments, lags):
    """Variance of the running sum's change over each lag, from pairs within one segment.

    For e = q[n] - q[n - 1] + w[n], with q the quantisation residue and w an unshaped error, the
    change over L conversions has variance 2 var(q) + L var(w).
    """
    errors = np.asarray(errors, dtype=float)
    segments = np.asarray(segments)
    variances = []
    for lag in lags:
        changes = []
        for segment in np.unique(segments):
            total = np.cumsum(errors[segments == segment])
            changes.append(total[lag:] - total[:-lag])
        changes = np.concatenate(changes)
        variances.append(float(np.mean(changes ** 2)) if changes.size >= 4 else np.nan)
    return np.array(variances)


def shaping(errors, segments, lags=range(1, 9)):
    """Shaped and unshaped rms of ERRORS from a straight line through structure() over LAGS, and
    the span of the running sum within each segment.

    Returns (shaped rms, unshaped rms, largest span). A first-order shaped error alone gives a
    bounded running sum (a span of a step or two) and no slope.
    """
    lags = np.array(list(lags))
    variances = structure(errors, segments, lags)
    used = np.isfinite(variances)
    if used.sum() < 3:
        raise measure.MeasureError("too few conversions in a row to fit the running sum's spread")
    slope, intercept = np.polyfit(lags[used], variances[used], 1)
    spans = []
    for segment in np.unique(segments):
        total = np.cumsum(np.asarray(errors, dtype=float)[np.asarray(segments) == segment])
        spans.append(float(np.ptp(np.concatenate([[0.0], total]))))
    shaped = np.sqrt(max(intercept, 0.0))
    return float(shaped), float(np.sqrt(max(slope, 0.0))), max(spans)


def segments_of(valid):
    """A label for each run of consecutive valid conversions; invalid ones get -1."""
    labels, label, previous = [], -1, False
    for ok in valid:
        if ok and not previous:
            label += 1
        labels.append(label if ok else -1)
        previous = bool(ok)
    return np.array(labels)
