import numpy as np

from model import measure

# transitions of a 3-stage ring n0 -> n1 -> n2 -> n0, each stage an inverter, in firing order:
# n0 rises, n1 falls, n2 rises, n0 falls, n1 rises, n2 falls
STATES = 6


def transition_index(node, rising):
    index = node if node % 2 == 0 else node + 3
    return index if rising else (index + 3) % STATES


def schmitt_edges(time, wave, low, high):
    """Rising crossings of HIGH and falling crossings of LOW, each after the other kind, as (times, rising).

    A node frozen near mid-rail can wander across a single threshold and back, which would count two
    transitions that the ring never made.
    """
    rises = measure.edges(time, wave, high, "rise")
    falls = measure.edges(time, wave, low, "fall")
    merged = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    kept, state = [], None
    for t, rising in merged:
        if rising != state:
            kept.append((t, rising))
            state = rising
    return np.array([t for t, _ in kept]), np.array([r for _, r in kept], dtype=bool)


def transitions(time, nodes, low, high):
    """Every transition of the ring's NODES (in firing order) between LOW and HIGH, as sorted
    (times, indices)."""
    times, indices = [], []
    for node, wave in enumerate(nodes):
        found, rising = schmitt_edges(time, wave, low, high)
        times.append(found)
        indices.append(np.array([transition_index(node, bool(r)) for r in rising], dtype=int))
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


def steady_fit(times, indices, first, last):
    """Transition times FIRST to LAST - 1 fitted as a steady ring: a stage delay and one offset for
    each transition of the lap, which holds the rise and fall delays apart."""
    count = np.arange(first, last)
    design = np.column_stack([count] + [(indices[count] == state).astype(float) for state in range(STATES)])
    coefficients, *_ = np.linalg.lstsq(design, times[count], rcond=None)
    return coefficients


def fitted_time(coefficients, anchor, anchor_index, count):
    """The fitted ring's time at a COUNT that may lie between transitions, with transition ANCHOR of
    index ANCHOR_INDEX."""
    delay, offsets = coefficients[0], coefficients[1:]
    whole = int(np.floor(count))

    def at(value):
        return delay * value + offsets[(anchor_index + value - anchor) % STATES]

    return at(whole) + (count - whole) * (at(whole + 1) - at(whole))


def continuous_count(coefficients, anchor, anchor_index, moment):
    """The fitted ring's transition count at MOMENT, with transition ANCHOR of index ANCHOR_INDEX."""
    delay, offsets = coefficients[0], coefficients[1:]

    def at(count):
        return delay * count + offsets[(anchor_index + count - anchor) % STATES]

    count = int(np.floor((moment - offsets.mean()) / delay))
    for _ in range(4 * STATES):
        if at(count) > moment:
            count -= 1
        elif at(count + 1) <= moment:
            count += 1
        else:
            break
    return count + (moment - at(count)) / (at(count + 1) - at(count))


def restart_losses(times, indices, runs, settle=STATES):
    """Time each ring run lost at its restart against a ring that had never stopped, NaN for the first.

    RUNS holds each conversion's (enable, freeze) times, or None where the ring did not run. Each run
    is fitted from its SETTLE-th transition to its last before the freeze. The loss is the time at
    which this run's fit reaches the count at which the previous run's fit stood at its freeze, less
    this run's enable.
    """
    losses, previous = [], None
    for run in runs:
        loss = np.nan
        inside = np.nonzero((times > run[0]) & (times < run[1]))[0] if run else np.array([], dtype=int)
        if inside.size >= 2 * settle:
            first = inside[0] + settle
            fit = steady_fit(times, indices, first, inside[-1])
            if previous is not None:
                old_fit, old_first, freeze = previous
                frozen = continuous_count(old_fit, old_first, indices[old_first], freeze)
                loss = fitted_time(fit, first, indices[first], frozen) - run[0]
            previous = (fit, first, run[1])
        else:
            previous = None
        losses.append(loss)
    return np.array(losses)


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
