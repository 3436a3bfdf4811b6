import numpy as np

from model.measure import MeasureError

K = 12
PHASES = 3
RESOLUTION = 1e-18


def _edge_times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} edges must be a finite vector of two or more times")
    spacing = np.diff(values)
    if np.any(spacing <= 0):
        raise MeasureError(f"{name} edges must increase strictly")
    # a ring's rising edges come one pair of stages apart, so a gap or a doubled edge is a lost read-out
    typical = np.median(spacing)
    if np.any(spacing > 1.5 * typical) or np.any(spacing < 0.5 * typical):
        raise MeasureError(f"{name} edges are not evenly spaced, an edge is missing or doubled")
    return values


def _offsets(offsets):
    offsets = np.zeros((PHASES, PHASES)) if offsets is None else np.asarray(offsets, dtype=float)
    if offsets.shape != (PHASES, PHASES) or not np.all(np.isfinite(offsets)):
        raise MeasureError("comparator offsets must be a finite 3 x 3 table")
    return offsets


def plane_offsets(thresholds, first_slow=0, first_fast=0):
    """Offsets in edge order from the nine comparators' thresholds in plane order.

    THRESHOLDS[i][m] is the slow-minus-fast arrival difference below which comparator (fast phase i,
    slow phase m) sees the slow edge first, so its offset is minus that. Edge n of a ring's edge list
    belongs to phase (n + first) % 3 of that ring. A missing or non-finite threshold fails.
    """
    table = np.asarray(thresholds, dtype=float)
    if table.shape != (PHASES, PHASES) or not np.all(np.isfinite(table)):
        raise MeasureError("the plane needs nine finite thresholds, one for each comparator")
    return -np.roll(table, (-first_fast, -first_slow), axis=(0, 1))


def first_catch(interval, slow, fast, offsets, blind=1):
    """(fast edge, slow edge) of the first catch with the fast ring started INTERVAL after the slow one.

    Edge times are from each ring's own start, rising edges of all three phases in firing order.
    Comparator (row, column) sees the slow edge first when slow + offset < interval + fast. Fast edge
    n catches slow window j when fast edge n - 1 is past slow edge j and fast edge n is not yet past
    slow edge j + 1. The first BLIND fast edges take no part.
    """
    for n in range(blind + 1, fast.size):
        before = interval + fast[n - 1]
        passed = np.nonzero(slow + offsets[(n - 1) % PHASES, np.arange(slow.size) % PHASES] < before)[0]
        if passed.size == 0:
            continue
        j = passed[-1]
        if j + 1 >= slow.size:
            raise MeasureError("the slow edges run out before a catch")
        if interval + fast[n] < slow[j + 1] + offsets[n % PHASES, (j + 1) % PHASES]:
            return n, j
    raise MeasureError(f"no catch within {fast.size} fast edges at {interval * 1e12:.2f} ps")


def reading(interval, slow, fast, offsets=None, k=K, blind=1):
    """Routing-function reading k * j - (k - 1) * n of the first catch."""
    n, j = first_catch(interval, _edge_times(slow, "slow"), _edge_times(fast, "fast"), _offsets(offsets), blind)
    return k * j - (k - 1) * n


def thresholds(slow, fast, low, high, offsets=None, k=K, blind=1):
    """Code transitions of the plane between intervals LOW and HIGH, as (interval, code above it).

    Every decision that can change a catch flips where interval = slow edge + offset - fast edge, so
    the reading is constant between two such points and is evaluated once in each gap.
    """
    slow, fast, offsets = _edge_times(slow, "slow"), _edge_times(fast, "fast"), _offsets(offsets)
    if not high > low:
        raise MeasureError("the interval span is empty")
    rows = np.arange(fast.size) % PHASES
    columns = np.arange(slow.size) % PHASES
    flips = (slow[None, :] + offsets[rows[:, None], columns[None, :]] - fast[:, None]).ravel()
    # flips that differ by rounding alone are one flip, so no gap is evaluated on a flip itself
    flips = np.sort(flips[(flips > low) & (flips < high)])
    flips = flips[np.concatenate([[True], np.diff(flips) > RESOLUTION])] if flips.size else flips
    points = np.concatenate([[low], flips, [high]])
    codes = [k * j - (k - 1) * n for n, j in
             (first_catch(0.5 * (a + b), slow, fast, offsets, blind) for a, b in zip(points[:-1], points[1:]))]
    return [(float(points[g + 1]), int(codes[g + 1])) for g in range(len(codes) - 1) if codes[g + 1] != codes[g]]


def linearity(slow, fast, low, high, offsets=None, k=K, blind=1):
    """Mean step and DNL of the codes wholly inside [LOW, HIGH].

    A code skipped between two transitions has zero width. Codes that fall as the interval grows, or a
    span with under three transitions, fail.
    """
    found = thresholds(slow, fast, low, high, offsets, k, blind)
    if len(found) < 3:
        raise MeasureError(f"only {len(found)} code transitions between {low * 1e12:.1f} and {high * 1e12:.1f} ps")
    levels = np.array([level for level, _ in found])
    codes = np.array([code for _, code in found])
    if np.any(np.diff(codes) < 1):
        bad = int(np.nonzero(np.diff(codes) < 1)[0][0])
        raise MeasureError(f"code {codes[bad]} is followed by {codes[bad + 1]} at {levels[bad + 1] * 1e12:.2f} ps")
    widths = []
    for g in range(len(codes) - 1):
        widths += [0.0] * int(codes[g + 1] - codes[g] - 1) + [levels[g + 1] - levels[g]]
    widths = np.array(widths)
    step = float(widths.mean())
    dnl = widths / step - 1
    return {"step": step, "dnl": float(np.abs(dnl).max()), "widths": widths, "levels": levels}
