import math

import pytest

from model.tdc_code import Decoder, GarbledReading, catch_position, decode_sequence, plane_bits

K = 12


def word(rows):
    return sum(bit << (3 * i + m) for i, row in enumerate(rows) for m, bit in enumerate(row))


def ideal_readings(intervals, k=K, lag=0.6, stop=17.3, arm=40.0, slow_start=5.3, fast_start=2.1):
    """Readings of an ideal 2-D GRO Vernier for signed intervals in steps (t_fb - t_ref)."""
    slow_time, fast_time = slow_start, fast_start
    slow_laps = fast_laps = 0
    slow_reached = math.floor(slow_time / k)
    fast_reached = math.floor(fast_time / (k - 1))
    readings = []
    for interval in intervals:
        late = abs(interval)

        def slow_edge_before(t):
            return math.floor((slow_time + t) / k)

        first = fast_reached + 1
        n = first + 1
        while True:
            t_n = late + n * (k - 1) - fast_time
            t_prev = late + (n - 1) * (k - 1) - fast_time
            if t_n >= arm and slow_edge_before(t_n) == slow_edge_before(t_prev):
                break
            n += 1
        t_stop = t_n + stop
        rows = {}
        for edge in range(n - 2, n + 2):
            t_edge = late + edge * (k - 1) - fast_time
            if t_edge > t_stop or edge < first:
                continue
            newest = slow_edge_before(t_edge)
            since = slow_time + t_edge - newest * k
            row = [0, 0, 0]
            row[newest % 3] = 1
            if since < lag * k:
                row[(newest - 1) % 3] = 1
            rows[edge % 3] = row
        new_slow = math.floor((slow_time + t_stop) / k)
        new_fast = math.floor((fast_time + t_stop - late) / (k - 1))
        slow_laps += sum(1 for s in range(slow_reached + 1, new_slow + 1) if s % 3 == 0)
        fast_laps += sum(1 for f in range(fast_reached + 1, new_fast + 1) if f % 3 == 0)
        slow_reached, fast_reached = new_slow, new_fast
        slow_time += t_stop
        fast_time += t_stop - late
        plane = word([rows[i] for i in range(3)])
        readings.append((int(interval > 0), plane, slow_laps % 4096, fast_laps % 4096))
    return readings


def test_catch_position_by_hand():
    # rows 0 and 1 both land in window 1, row 2 already in window 2
    assert catch_position(word([[0, 1, 0], [1, 1, 0], [0, 0, 1]])) == (1, 1)
    # rows 2 and 0 share window 0, row 1 still in window 2
    assert catch_position(word([[1, 0, 0], [0, 0, 1], [1, 0, 1]])) == (0, 0)


def test_two_readings_by_hand_both_signs():
    first = word([[0, 1, 0], [1, 1, 0], [0, 0, 1]])   # row 1, column 1
    second = word([[0, 0, 1], [0, 1, 0], [0, 1, 1]])  # row 0, column 2
    assert catch_position(second) == (0, 2)
    # slow 3*1 + 1 - 0 = 4 edges, fast 3*1 + 1 - 2 = 2 edges, 12*4 - 11*2 = 26
    assert decode_sequence([(1, first, 100, 200), (1, second, 101, 201)]) == [(0, False), (26, True)]
    assert decode_sequence([(1, first, 100, 200), (0, second, 101, 201)]) == [(0, False), (-26, True)]


def test_lap_wrap_at_4096():
    first = word([[0, 1, 0], [1, 1, 0], [0, 0, 1]])
    second = word([[0, 0, 1], [0, 1, 0], [0, 1, 1]])
    # slow 3*2 + 1 - 0 = 7, fast 3*5 + 1 - 2 = 14, 12*7 - 11*14 = -70
    results = decode_sequence([(1, first, 4095, 4094), (1, second, 1, 3)])
    assert results[1] == (-70, True)
    unwrapped = decode_sequence([(1, first, 95, 94), (1, second, 97, 99)])
    assert unwrapped[1] == results[1]


def test_ideal_vernier_both_signs():
    intervals = [8.0, 8.4, -3.7, 0.3, -20.5, 40.2, 66.6, -66.6, 7.9, 1.1, -1.1, 12.0, 11.5]
    results = decode_sequence(ideal_readings(intervals))
    assert not results[0][1]
    total_in = 0.0
    total_out = 0
    for interval, (e, valid) in zip(intervals[1:], results[1:]):
        assert valid
        assert abs(e - interval) < 2.0
        assert (e > 0) == (interval > 0) or abs(interval) < 1.0
        total_in += abs(interval)
        total_out += abs(e)
    # first-order shaping: the running sum never drifts by a step
    assert abs(total_out - total_in) < 1.5


def test_ideal_vernier_across_lap_wrap():
    intervals = [70.0] * 400
    results = decode_sequence(ideal_readings(intervals))
    assert all(valid for _, valid in results[1:])
    assert all(abs(e - 70.0) <= 1 for e, _ in results[1:])


def test_swapped_sign_is_caught():
    readings = ideal_readings([8.0, 25.0, 25.0])
    results = decode_sequence(readings)
    assert results[2][0] > 0
    flipped = readings[:2] + [(0,) + readings[2][1:]]
    assert decode_sequence(flipped)[2][0] < 0


@pytest.mark.parametrize("rows", [
    [[0, 0, 0], [1, 1, 0], [0, 0, 1]],   # a row with no edge
    [[1, 1, 1], [1, 1, 0], [0, 0, 1]],   # a row with every phase high
    [[0, 1, 0], [0, 1, 0], [1, 1, 0]],   # three edges in one window
    [[1, 0, 0], [0, 1, 0], [0, 0, 1]],   # no catch
])
def test_garbled_plane_is_invalid(rows):
    with pytest.raises(GarbledReading):
        catch_position(word(rows))
    good = word([[0, 1, 0], [1, 1, 0], [0, 0, 1]])
    decoder = Decoder()
    decoder.read(1, good, 10, 10)
    assert decoder.read(1, word(rows), 11, 11) == (0, False)
    # the reading after a garbled one has no reference either
    assert decoder.read(1, good, 12, 12) == (0, False)
    assert decoder.read(1, good, 13, 13)[1]


def test_garbled_inputs_fail():
    with pytest.raises(GarbledReading):
        plane_bits(1 << 9)
    with pytest.raises(GarbledReading):
        plane_bits([1, 0, 1])
    with pytest.raises(GarbledReading):
        Decoder().read(1, 0b010011010, 4096, 0)
    decoder = Decoder()
    good = word([[0, 1, 0], [1, 1, 0], [0, 0, 1]])
    decoder.read(1, good, 10, 10)
    assert decoder.read(1, good, 10 + 64, 10) == (0, False)
    decoder.read(1, good, 10, 10)
    assert decoder.read(1, good, 11, 11, done=False) == (0, False)
