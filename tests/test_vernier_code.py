import random

import pytest

from model import vernier_code as tdc_code
from model.vernier_code import (FIELDS, WINDOW_TABLE, Decoder, GarbledReading, catch_position,
                            clear_phase, decode_sequence, last_phase, ring_edges, window_base)
from model.vernier_events import FAST_SPACING, SLOW_SPACING, STEP, Plane, Ring, routed, true_catch

K = 12
# levels of a 3-stage ring in firing order of its states, each entered by the transition named
TRANSITIONS = [(0b101, "rise", 0), (0b001, "fall", 2), (0b011, "rise", 1),
               (0b010, "fall", 0), (0b110, "rise", 2), (0b100, "fall", 1)]


def ideal_readings(intervals, k=K, base=None, seed=1, events=None):
    """Readings of the event model for signed intervals in steps (t_fb - t_ref), from a power-up
    clear with phase 2 of both rings risen last, frozen inside the window of the table's first entry
    (or of BASE)."""
    rng = random.Random(seed)
    base = WINDOW_TABLE[0][1] if base is None else base
    plane = Plane((2, 37.0), (2, 91.0))
    plane.clear()
    readings = []
    for interval in intervals:
        conversion = plane.convert(interval * STEP * K / k, (base + rng.uniform(0.02, 2.98)) * FAST_SPACING)
        readings.append(conversion.reading)
        if events is not None:
            events.append(conversion)
    return readings


def sweep(count, span=80.0, seed=2):
    rng = random.Random(seed)
    return [rng.uniform(-span, span) for _ in range(count)]


def check_conversions(intervals, results, tolerance=1):
    assert not results[0][1]
    total_in = total_out = 0.0
    for interval, (e, valid) in zip(intervals[1:], results[1:]):
        assert valid
        assert abs(e - interval) <= tolerance
        # first-order shaping: the sum of magnitudes stays within a step
        total_in += abs(interval)
        total_out += e if interval > 0 else -e
        assert abs(total_out - total_in) < 1


def ring_state(edges, two_high, cleared=2):
    """Levels and counters of a ring cleared with phase CLEARED risen last, after EDGES edges."""
    ring = Ring(180.0, 270.0, cleared, 100.0)
    ring.clear()
    ring.run(0.0, edges * 180.0 - 80.0 + (0.0 if two_high else 120.0))
    return ring.levels(), ring.counter_words()


def make_reading(slow, fast, catch, sign=1, done=1):
    return {"done": done, "sign": sign, "catch": catch, "levels_slow": slow[0], "levels_fast": fast[0],
            **{f"count_slow{p}": slow[1][p] for p in range(3)},
            **{f"count_fast{p}": fast[1][p] for p in range(3)}}


# counter choice

def test_levels_of_every_state():
    assert [last_phase(levels) for levels, _, _ in TRANSITIONS] == [0, 0, 1, 1, 2, 2]
    assert [clear_phase(levels) for levels, _, _ in TRANSITIONS] == [1, 0, 2, 1, 0, 2]
    assert last_phase(0) is None and last_phase(0b111) is None
    assert clear_phase(0) is None and clear_phase(0b111) is None


def chosen_counts(levels, counts, moving):
    """Edge counts read with the in-flight phase's counter at each value it may hold."""
    results = set()
    for offset in (-1, 0, 1, 17):
        disturbed = list(counts)
        disturbed[moving] = (disturbed[moving] + offset) % 32
        results.add(ring_edges(levels, disturbed, 2))
    return results


@pytest.mark.parametrize("state", range(6))
def test_counter_choice_with_either_level(state):
    # a ring frozen on the transition into STATE, at every lap: the moving phase's level may be read
    # either way and its counter may hold anything, yet each reading gives one edge count
    before_levels, _, _ = TRANSITIONS[state - 1]
    levels, kind, moving = TRANSITIONS[state]
    for lap in range(40):
        edges = 3 * lap + state // 2 + 1
        after = ring_state(edges, state % 2 == 0)
        before = ring_state(edges - (kind == "rise"), state % 2 == 1)
        assert after[0] == levels and before[0] == before_levels
        assert clear_phase(levels) != moving and clear_phase(before_levels) != moving
        assert {x % 96 for x in chosen_counts(levels, after[1], moving)} == {(edges + 2) % 96}
        expected_before = edges + 1 if kind == "rise" else edges + 2
        assert {x % 96 for x in chosen_counts(before_levels, after[1], moving)} == {expected_before % 96}


def test_a_wrong_counter_choice_is_caught(monkeypatch):
    # the counter of the phase risen last is on the moving transition in half of the states
    monkeypatch.setattr(tdc_code, "clear_phase", last_phase)
    failures = 0
    for state in range(6):
        levels, _, moving = TRANSITIONS[state]
        counts = ring_state(3 * 5 + state // 2 + 1, state % 2 == 0)[1]
        failures += len(chosen_counts(levels, counts, moving)) > 1
    assert failures == 3


@pytest.mark.parametrize("cleared", range(3))
@pytest.mark.parametrize("two_high", [False, True])
def test_counts_from_any_clear_state(cleared, two_high):
    # counters cleared with any phase risen last give the edges since the clear on every counter
    for edges in range(1, 200):
        levels, counts = ring_state(edges, two_high, cleared)
        assert ring_edges(levels, counts, cleared) % 96 == (edges + 2) % 96
    # with the clear state taken wrongly some counter choices read a lap wrong
    wrong = {(ring_edges(*ring_state(edges, two_high, cleared), (cleared + 1) % 3) - edges) % 96
             for edges in range(1, 60)}
    assert len(wrong) > 1


# window table

def test_window_table():
    assert window_base(0) == WINDOW_TABLE[0][1]
    for least, base in WINDOW_TABLE:
        assert window_base(least) == base
        if least:
            assert window_base(least - 1) != base
    assert window_base(4095) == WINDOW_TABLE[-1][1]
    assert window_base(30, ((0, 6), (31, 5))) == 6 and window_base(31, ((0, 6), (31, 5))) == 5
    for table in [((0, 4),), ((0, 4), (1, 3), (2, 2), (3, 1)), ((50, 3), (20, 4)), ((0, 13), (9, 2))]:
        with pytest.raises(ValueError):
            Decoder(table=table)


def window_reading(row, column, slow_since, fast_since, lap, cleared=2):
    """A reading caught on (ROW, COLUMN) with the given edges from the catch to the freeze.

    The catching fast edge is edge 3 * lap + row + 1 since the clear and the slow edge that opened
    its window 3 * (lap + 2) + column + 1, which the decoder reads back as those plus two.
    """
    fast_catch = 3 * lap + (row - cleared - 1) % 3 + 3
    slow_catch = 3 * (lap + 2) + (column - cleared - 1) % 3 + 3
    slow = ring_state(slow_catch + slow_since - 2, lap % 2 == 0, cleared)
    fast = ring_state(fast_catch + fast_since - 2, lap % 3 == 0, cleared)
    return make_reading(slow, fast, 1 << 3 * row + column), (slow_catch, fast_catch)


def table_cases():
    return [pytest.param(least + 3, base, id=f"entry{index}")
            for index, (least, base) in enumerate(WINDOW_TABLE)]



@pytest.mark.parametrize("trim_edges, base", table_cases())
def test_every_catch_inside_each_window(trim_edges, base):
    decoded = 0
    for row in range(3):
        for column in range(3):
            for fast_since in range(base, base + 3):
                for slow_since in (fast_since, fast_since + 1):
                    for lap, previous_lap in ((7, 3), (40, 28)):
                        first, first_edges = window_reading((row + 1) % 3, column, base + 1, base + 1, previous_lap)
                        second, edges = window_reading(row, column, slow_since, fast_since, lap)
                        decoder = Decoder()
                        assert decoder.read(first, trim_edges=trim_edges) == (0, False)
                        expected = routed(K, first_edges, edges)
                        assert decoder.read(second, trim_edges=trim_edges) == (expected, True)
                        decoded += 1
    assert decoded == 9 * 6 * 2


@pytest.mark.parametrize("trim_edges, base", table_cases())
def test_counts_just_outside_each_window(trim_edges, base):
    for row in range(3):
        for column in range(3):
            first, first_edges = window_reading(row, column, base + 1, base + 1, 3)
            # a slow count that is not the fast count or one more is flagged
            for fast_since in range(base, base + 3):
                for slow_since in (fast_since - 1, fast_since + 2):
                    second, _ = window_reading(row, column, slow_since, fast_since, 7)
                    decoder = Decoder()
                    decoder.read(first, trim_edges=trim_edges)
                    assert decoder.read(second, trim_edges=trim_edges) == (0, False)
                    # and is no reference for the next reading
                    assert decoder.read(first, trim_edges=trim_edges) == (0, False)
            # Both rings one edge past the window alias by a lap of the plane: three slow and three
            # fast edges, 3 steps, which no count in the reading can show (R37).
            for fast_since, error in ((base + 3, 3), (base - 1, -3)):
                if fast_since < 0:
                    continue
                for slow_since in (fast_since, fast_since + 1):
                    second, edges = window_reading(row, column, slow_since, fast_since, 7)
                    decoder = Decoder()
                    decoder.read(first, trim_edges=trim_edges)
                    e, valid = decoder.read(second, trim_edges=trim_edges)
                    assert valid and e == routed(K, first_edges, edges) + error


def test_direct_base_overrides_the_table():
    first, first_edges = window_reading(0, 0, 6, 6, 3)
    second, edges = window_reading(1, 2, 7, 7, 8)
    for trim_edges in (0, 80, 4000):
        decoder = Decoder(base=6)
        decoder.read(first, trim_edges=trim_edges)
        assert decoder.read(second, trim_edges=trim_edges) == (routed(K, first_edges, edges), True)
    assert decode_sequence([first, second], base=6) == [(0, False), (routed(K, first_edges, edges), True)]


# event model: conversions from the rows that a previous conversion leaves

def stepped_intervals(plane, rng):
    """Intervals across a whole slow window, and ones with the newest slow edge 0 to 100 ps before
    each of the first three fast edges. The least is 0.05 ps, since a margin under about 0.01 ps
    misses its coincidence in the arbiter and catches twelve edges later."""
    intervals = [300.0 + step * 3.0 for step in range(61)]
    start_slow = SLOW_SPACING - plane.slow.elapsed
    start_fast = FAST_SPACING - plane.fast.elapsed
    for edge in range(3):
        for before in [0.05, *range(10, 101, 10)]:
            for slow_edge in range(8):
                span = start_slow + slow_edge * SLOW_SPACING + before - start_fast - edge * FAST_SPACING
                if span >= 0:
                    intervals.append(span)
                    break
    return [x if rng.random() < 0.7 else -x for x in intervals]


def prior_state(kind, seed):
    """A plane and its decoder as a real previous conversion leaves them, ready for a reference
    conversion."""
    rng = random.Random(seed)
    plane = Plane((seed % 3, rng.uniform(0.0, 179.0)), (seed // 3 % 3, rng.uniform(0.0, 164.0)))
    decoder = Decoder()
    if kind == "wake":
        # standby scrambles the counters' low bits; wake runs the trim window, then clears
        plane.slow.counts = [rng.randrange(4096) for _ in range(3)]
        plane.fast.counts = [rng.randrange(4096) for _ in range(3)]
        plane.free_run(rng.uniform(100.0, 400.0) * 4)
    plane.clear()
    decoder.read(plane.reading(), restart=True)
    last = None
    if kind == "trim":
        plane.free_run(rng.uniform(100.0, 400.0) * 4)
    elif kind == "conversion":
        for _ in range(2):
            last = plane.convert(rng.uniform(-1200.0, 1200.0), (4 + rng.uniform(0.02, 2.98)) * FAST_SPACING)
            decoder.read(last.reading)
    return plane, decoder, last


def copy_plane(plane):
    other = Plane((plane.slow.last, plane.slow.elapsed), (plane.fast.last, plane.fast.elapsed), plane.arm)
    other.slow.counts, other.fast.counts = list(plane.slow.counts), list(plane.fast.counts)
    other.slow_total, other.fast_total = plane.slow_total, plane.fast_total
    return other


@pytest.mark.parametrize("kind", ["power-up", "trim", "conversion", "wake"])
def test_conversions_from_the_rows_left_behind(kind):
    rng = random.Random(kind)
    rows, frozen_high, count, missed = set(), set(), 0, 0
    for seed in range(12):
        start, decoder, last = prior_state(kind, seed)
        rows.add((start.fast.last + 1) % 3)
        frozen_high.add(bin(start.fast.levels()).count("1"))
        for interval in stepped_intervals(start, rng):
            plane = copy_plane(start)
            reference = Decoder()
            reference.cleared, reference.previous = decoder.cleared, decoder.previous
            fast_edge, slow_edge, margin = true_catch(plane, interval)
            first = plane.convert(interval, (4 + rng.uniform(0.02, 2.98)) * FAST_SPACING)
            e, valid = reference.read(first.reading)
            if margin < 0.02:
                # too close for the arbiter: the coincidence recurs every twelve edges and is lost
                assert first.catch is None and not valid
                missed += 1
                continue
            # the catch at the coincidence, whatever the stale rows held
            assert (first.fast_edge, first.slow_edge) == (fast_edge, slow_edge)
            if last is not None:
                expected = routed(K, last.expected, first.expected)
                assert valid and e == (expected if interval > 0 else -expected)
                assert abs(e - interval / STEP) < 1
            following = rng.uniform(-1000.0, 1000.0)
            second = plane.convert(following, (4 + rng.uniform(0.02, 2.98)) * FAST_SPACING)
            e, valid = reference.read(second.reading)
            if second.catch is None:
                assert not valid
                missed += 1
                continue
            expected = routed(K, first.expected, second.expected)
            assert valid and e == (expected if following > 0 else -expected)
            assert abs(e - following / STEP) < 1
            count += 1
    assert rows == {0, 1, 2} and frozen_high == {1, 2}
    assert count > 12 * 90 and missed < count / 100


def test_an_unarmed_row_frozen_high_catches_wrongly():
    # the model must see the hazard that arming removes, or the test above proves nothing
    rng = random.Random(7)
    wrong = 0
    for seed in range(12):
        start, _, _ = prior_state("power-up", seed)
        start.arm = False
        for interval in stepped_intervals(start, rng):
            plane = copy_plane(start)
            caught = true_catch(plane, interval)[:2]
            first = plane.convert(interval, 4.5 * FAST_SPACING)
            wrong += (first.fast_edge, first.slow_edge) != caught
    assert wrong > 20


def test_ideal_vernier_both_signs():
    intervals = [8.0, 8.4, -3.7, 0.3, -20.5, 40.2, 66.6, -66.6, 7.9, 1.1, -1.1, 12.0, 11.5, 83.3, -83.3]
    intervals += sweep(300)
    events = []
    results = decode_sequence(ideal_readings(intervals, events=events))
    check_conversions(intervals, results)
    assert {x.catch for x in events} == {(r, m) for r in range(3) for m in range(3)}
    base = WINDOW_TABLE[0][1]
    assert {x.since_catch[1] for x in events} == {base, base + 1, base + 2}
    assert {x.since_catch[0] - x.since_catch[1] for x in events} == {0, 1}


def test_ideal_vernier_across_counter_wrap():
    intervals = [70.0] * 1500
    readings = ideal_readings(intervals)
    assert any(b["count_slow0"] < a["count_slow0"] for a, b in zip(readings, readings[1:]))
    assert any(b["count_fast1"] < a["count_fast1"] for a, b in zip(readings, readings[1:]))
    check_conversions(intervals, decode_sequence(readings))


def test_swapped_sign_is_caught():
    readings = ideal_readings([8.0, 25.0, 25.0])
    assert decode_sequence(readings)[2][0] > 20
    flipped = readings[:2] + [dict(readings[2], sign=0)]
    assert decode_sequence(flipped)[2][0] < -20


def test_wrong_ratio_is_caught():
    intervals = [40.0 + 3.3 * n for n in range(20)]
    results = decode_sequence(ideal_readings(intervals), k=2 * K)
    assert all(valid for _, valid in results[1:])
    assert max(abs(e - t) for t, (e, _) in zip(intervals[1:], results[1:])) > 10


# consistency

GOOD = ideal_readings([8.0, 8.3, 7.9, 8.1, 8.2])


def decode_with(change, at=2):
    readings = [dict(r) for r in GOOD]
    readings[at].update(change)
    return decode_sequence(readings)


BAD_CATCHES = {
    "no latch": 0,
    "two latches in a row": 0b000000011,
    "two latches in a column": 0b000001001,
    "a latch and the next row and column": 0b000010001,
    "three latches": 0b100010001,
}


@pytest.mark.parametrize("change", [
    pytest.param({"catch": word}, id=name) for name, word in BAD_CATCHES.items()
] + [
    pytest.param({"done": 0}, id="no done"),
    pytest.param({"levels_slow": 0b000}, id="slow ring all low"),
    pytest.param({"levels_fast": 0b111}, id="fast ring all high"),
])
def test_impossible_reading_is_invalid(change):
    assert all(valid for _, valid in decode_sequence(GOOD)[1:])
    results = decode_with(change)
    assert results[2] == (0, False)
    # the reading after it has no reference either
    assert results[3] == (0, False)
    assert results[4][1]


def test_catch_patterns():
    for row in range(3):
        for column in range(3):
            assert catch_position(1 << 3 * row + column) == (row, column)
    assert sum(catch_position(word) is not None for word in range(512)) == 9


def moved(reading, ring, laps):
    return dict(reading, **{f"count_{ring}{p}": (reading[f"count_{ring}{p}"] + laps) % (4096 if p == 0 else 32)
                            for p in range(3)})


@pytest.mark.parametrize("ring, weight", [("slow", K), ("fast", -(K - 1))])
def test_edge_limit(ring, weight):
    decoder = Decoder()
    decoder.read(GOOD[1])
    far = moved(GOOD[1], ring, 16)
    assert decoder.read(far) == (0, False)
    assert decoder.read(far) == (0, False)
    assert decoder.read(moved(far, ring, 15)) == (weight * 45, True)


def test_upper_counter_bits_are_not_read():
    expected = decode_sequence(GOOD)
    readings = [dict(r) for r in GOOD]
    readings[2]["count_slow0"] ^= 1 << 11
    readings[3]["count_fast0"] ^= 1 << 7
    assert decode_sequence(readings) == expected


def test_rippling_bit_4_is_invalid():
    readings = [dict(r) for r in GOOD]
    for field in ("count_fast0", "count_fast1", "count_fast2"):
        readings[2][field] ^= 1 << 4
    results = decode_sequence(readings)
    assert not results[2][1] and not results[3][1] and results[4][1]


def test_restart_and_disable_leave_no_reference():
    decoder = Decoder()
    decoder.read(GOOD[0])
    assert decoder.read(GOOD[1])[1]
    assert decoder.read(GOOD[2], restart=True) == (0, False)
    assert decoder.read(GOOD[3]) == (0, False)
    assert decoder.read(GOOD[4])[1]
    assert decoder.read(GOOD[0], enable=False) == (0, False)
    assert decoder.read(GOOD[1]) == (0, False)


def test_restart_takes_the_clear_state():
    decoder = Decoder()
    decoder.read(dict(GOOD[0], levels_slow=0b011, levels_fast=0b100), restart=True)
    assert decoder.cleared == (1, 2)
    decoder.read(dict(GOOD[0], levels_slow=0b000, levels_fast=0b001), restart=True)
    assert decoder.cleared == (2, 0)


# garbled inputs

@pytest.mark.parametrize("change", [
    {"catch": 512}, {"catch": -1}, {"levels_slow": 8}, {"levels_fast": -1}, {"count_slow0": 4096},
    {"count_slow1": 32}, {"count_fast2": 32}, {"count_fast0": -1}, {"sign": 2}, {"done": 2},
    {"sign": True}, {"catch": 1.0}, {"count_slow1": "3"}, {"extra": 0},
])
def test_garbled_inputs_fail(change):
    reading = dict(GOOD[1], **change)
    with pytest.raises(GarbledReading):
        Decoder().read(reading)
    with pytest.raises(GarbledReading):
        Decoder().read(reading, restart=True)


@pytest.mark.parametrize("field", list(FIELDS))
def test_missing_field_fails(field):
    reading = dict(GOOD[1])
    del reading[field]
    with pytest.raises(GarbledReading):
        Decoder().read(reading)


def test_other_garbled_forms_fail():
    with pytest.raises(GarbledReading):
        Decoder().read(tuple(GOOD[1].values()))
    with pytest.raises(GarbledReading):
        Decoder().read(GOOD[1], trim_edges=4096)
