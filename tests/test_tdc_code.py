import math
import random

import pytest

from model.tdc_code import FREEZE_EDGES, Decoder, GarbledReading, catch_position, decode_sequence

K = 12


def levels(count, since, spacing):
    """Frozen levels of a 3-stage ring, whose previous phase stays high for half an edge spacing."""
    word = 1 << count % 3
    if since < spacing / 2:
        word |= 1 << (count - 1) % 3
    return word


def ideal_readings(intervals, k=K, freeze_edges=FREEZE_EDGES, late=(), aperture=0.0, arm=2 * K,
                   seed=1, events=None):
    """Readings of an ideal 2-D GRO Vernier for signed intervals in steps (t_fb - t_ref).

    The slow ring makes an edge every k steps and starts on the earlier clock, the fast ring every
    k - 1 steps and starts |interval| later. Both keep their phase from one conversion to the next.
    Conversions listed in late freeze three fast edges after the window. A catch that falls within
    aperture of the next slow edge also sets the latch one row and one column on.
    """
    rng = random.Random(seed)
    slow_time, fast_time = 0.37 * k, 0.81 * (k - 1)
    readings = []
    for n, interval in enumerate(intervals):
        start = abs(interval)

        # catch search from the arming delay on
        edge = math.ceil((fast_time + arm) / (k - 1))
        while True:
            now = edge * (k - 1) - fast_time + start
            window = math.floor((slow_time + now) / k)
            if window == math.floor((slow_time + now - (k - 1)) / k):
                break
            edge += 1
        row, column = (2 + edge) % 3, (2 + window) % 3
        catch = 1 << 3 * row + column
        if (slow_time + now) % k > k - aperture:
            catch |= 1 << 3 * ((row + 1) % 3) + (column + 1) % 3

        # freeze and read out
        delay = freeze_edges + rng.uniform(0.02, 2.98) + (3 if n in late else 0)
        freeze = now + delay * (k - 1)
        slow_count = 2 + math.floor((slow_time + freeze) / k)
        fast_count = 2 + math.floor((fast_time + freeze - start) / (k - 1))
        phase_slow = levels(slow_count, (slow_time + freeze) % k, k)
        phase_fast = levels(fast_count, (fast_time + freeze - start) % (k - 1), k - 1)
        readings.append((int(interval > 0), catch, phase_slow, phase_fast,
                         slow_count // 3 % 4096, fast_count // 3 % 4096))
        if events is not None:
            events.append({"row": row, "column": column,
                           "fast": fast_count - 2 - edge, "slow": slow_count - 2 - window})

        slow_time += freeze
        fast_time += freeze - start
    return readings


def check_conversions(intervals, results):
    assert not results[0][1]
    total_in = total_out = 0.0
    for interval, (e, valid) in zip(intervals[1:], results[1:]):
        assert valid
        assert abs(e - interval) <= 1
        # first-order shaping: the sum of magnitudes stays within a step
        total_in += abs(interval)
        total_out += e if interval > 0 else -e
        assert abs(total_out - total_in) < 1


def sweep(count, span=80.0, seed=2):
    rng = random.Random(seed)
    return [rng.uniform(-span, span) for _ in range(count)]


def test_two_readings_by_hand():
    # catch at fast edge 100 (row 1) in the window of slow edge 91 (column 1), d_f 4, d_s 5
    first = (1, 1 << 4, 0b001, 0b100, 32, 34)
    # catch at fast edge 120 (row 0) in the window of slow edge 110 (column 2), d_f 3, d_s 3
    second = (1, 1 << 2, 0b100, 0b001, 37, 41)
    # 12 * 19 - 11 * 20 = 8
    assert decode_sequence([first, second], freeze_edges=3) == [(0, False), (8, True)]
    assert decode_sequence([first, (0,) + second[1:]], freeze_edges=3)[1] == (-8, True)
    # the second level of a phase that rose half a spacing ago changes nothing
    assert decode_sequence([first[:2] + (0b101,) + first[3:], second], freeze_edges=3)[1] == (8, True)


def test_lap_wrap_at_4096():
    first = (1, 1 << 4, 0b001, 0b100, 4090, 4094)
    second = (1, 1 << 2, 0b100, 0b001, 4095, 5)
    assert decode_sequence([first, second], freeze_edges=3)[1] == (8, True)


def test_ideal_vernier_both_signs():
    intervals = [8.0, 8.4, -3.7, 0.3, -20.5, 40.2, 66.6, -66.6, 7.9, 1.1, -1.1, 12.0, 11.5, 83.3, -83.3]
    intervals += sweep(300)
    check_conversions(intervals, decode_sequence(ideal_readings(intervals)))


def test_ideal_vernier_one_sign_running_sum():
    intervals = [-30.0 - 0.37 * n for n in range(200)]
    results = decode_sequence(ideal_readings(intervals))
    total = 0.0
    for interval, (e, valid) in zip(intervals[1:], results[1:]):
        assert valid
        total += e - interval
        assert abs(total) < 1


def test_ideal_vernier_across_lap_wrap():
    intervals = [70.0] * 1500
    readings = ideal_readings(intervals)
    assert any(b[4] < a[4] for a, b in zip(readings, readings[1:]))
    assert any(b[5] < a[5] for a, b in zip(readings, readings[1:]))
    check_conversions(intervals, decode_sequence(readings))


@pytest.mark.parametrize("freeze_edges", [1, 3, 4, 8])
def test_every_catch_and_freeze_delay(freeze_edges):
    intervals = sweep(600, seed=3)
    events = []
    readings = ideal_readings(intervals, freeze_edges=freeze_edges, events=events)
    check_conversions(intervals, decode_sequence(readings, freeze_edges=freeze_edges))
    assert {(x["row"], x["column"]) for x in events} == {(r, m) for r in range(3) for m in range(3)}
    assert {x["fast"] for x in events} == {freeze_edges, freeze_edges + 1, freeze_edges + 2}
    assert {x["slow"] - x["fast"] for x in events} == {0, 1}


def test_two_latches_read_as_the_earlier_row():
    intervals = sweep(400, seed=4)
    readings = ideal_readings(intervals, aperture=0.3)
    doubled = [r for r in readings if bin(r[1]).count("1") == 2]
    assert len(doubled) > 10
    check_conversions(intervals, decode_sequence(readings))

    # rows 2 and 0 wrap around: the latch in row 2 came first
    assert catch_position(1 << 3 * 2 + 2 | 1 << 0) == (2, 2)
    for row in range(3):
        for column in range(3):
            single = 1 << 3 * row + column
            pair = single | 1 << 3 * ((row + 1) % 3) + (column + 1) % 3
            assert catch_position(single) == catch_position(pair) == (row, column)


def test_freeze_outside_the_window_aliases():
    intervals = sweep(40, seed=5)
    late = {10, 20, 30}
    results = decode_sequence(ideal_readings(intervals, late=late))
    for n, (interval, (e, valid)) in enumerate(zip(intervals, results)):
        if n in late or n - 1 in late:
            # three fast and three slow edges go missing, which moves the catch by 3 steps
            assert valid and abs(e - interval) >= 2
        elif n:
            assert valid and abs(e - interval) <= 1

    # a decoder set for the later window reads them all
    shifted = ideal_readings(intervals, late=set(range(40)))
    check_conversions(intervals, decode_sequence(shifted, freeze_edges=FREEZE_EDGES + 3))


def test_wrong_ratio_is_caught():
    intervals = [40.0 + 3.3 * n for n in range(20)]
    for readings, k in ((ideal_readings(intervals), 2 * K), (ideal_readings(intervals, k=2 * K), K)):
        results = decode_sequence(readings, k=k)
        assert all(valid for _, valid in results[1:])
        assert max(abs(e - t) for t, (e, _) in zip(intervals[1:], results[1:])) > 10


def test_swapped_sign_is_caught():
    readings = ideal_readings([8.0, 25.0, 25.0])
    assert decode_sequence(readings)[2][0] > 20
    flipped = readings[:2] + [(0,) + readings[2][1:]]
    assert decode_sequence(flipped)[2][0] < -20


def test_lap_limit():
    first = (1, 1 << 4, 0b001, 0b100, 32, 34)
    near = (1, 1 << 4, 0b001, 0b100, 32 + 20, 34 + 20)
    assert decode_sequence([first, near])[1] == (60, True)
    for far in ((1, 1 << 4, 0b001, 0b100, 32 + 21, 34), (1, 1 << 4, 0b001, 0b100, 32, 34 + 21)):
        assert decode_sequence([first, far])[1] == (0, False)


def test_upper_lap_bits_are_not_read():
    intervals = [8.0, 8.3, 7.9, 8.1]
    readings = ideal_readings(intervals)
    expected = decode_sequence(readings)
    # bit 7 of the fast lap count still rippling at the sample, and bit 11 of the slow one
    readings[2] = readings[2][:4] + (readings[2][4] ^ 1 << 11, readings[2][5] ^ 1 << 7)
    assert decode_sequence(readings) == expected


def test_rippling_lap_bit_is_invalid():
    intervals = [8.0, 8.3, 7.9, 8.1]
    readings = ideal_readings(intervals)
    # bit 4 of the fast lap count still high at the sample, as when the counter ripples
    readings[2] = readings[2][:5] + (readings[2][5] ^ 1 << 4,)
    results = decode_sequence(readings)
    assert not results[2][1] and not results[3][1]


BAD_CATCHES = {
    "no latch": 0,
    "two latches in a row": 0b000000011,
    "two latches in a column": 0b000001001,
    "two latches a column back": 0b000001010,
    "two latches two rows apart": 0b001000001,
    "three latches": 0b100010001,
}


@pytest.mark.parametrize("reading", [
    pytest.param((1, word, 0b001, 0b100, 33, 35), id=name) for name, word in BAD_CATCHES.items()
] + [
    pytest.param((1, 1 << 4, 0b000, 0b100, 33, 35), id="slow ring all low"),
    pytest.param((1, 1 << 4, 0b001, 0b111, 33, 35), id="fast ring all high"),
    pytest.param((1, 1 << 4, 0b010, 0b100, 33, 35), id="slow edges short of the fast ones"),
])
def test_impossible_reading_is_invalid(reading):
    good = (1, 1 << 4, 0b001, 0b100, 32, 34)
    assert catch_position(BAD_CATCHES["two latches a column back"]) is None
    decoder = Decoder()
    decoder.read(*good)
    assert decoder.read(*reading) == (0, False)
    # the reading after an invalid one has no reference either
    assert decoder.read(*good) == (0, False)
    assert decoder.read(*good)[1]


def test_invalid_reading_keeps_the_decoder_going():
    good = (1, 1 << 4, 0b001, 0b100, 32, 34)
    decoder = Decoder()
    decoder.read(*good)
    assert decoder.read(*good[:4], 32 + 25, 34) == (0, False)
    # a reading too far from its reference is still a reference for the next one
    assert decoder.read(*good[:4], 32 + 31, 34 + 2)[1]
    assert decoder.read(*good, done=False) == (0, False)
    assert decoder.read(*good) == (0, False)
    assert decoder.read(*good, enable=False) == (0, False)
    assert decoder.read(*good) == (0, False)
    assert decoder.read(*good) == (0, True)


@pytest.mark.parametrize("reading", [
    (1, 512, 0b001, 0b100, 32, 34),
    (1, -1, 0b001, 0b100, 32, 34),
    (1, 1 << 4, 8, 0b100, 32, 34),
    (1, 1 << 4, 0b001, -1, 32, 34),
    (1, 1 << 4, 0b001, 0b100, 4096, 34),
    (1, 1 << 4, 0b001, 0b100, 32, -1),
    (2, 1 << 4, 0b001, 0b100, 32, 34),
])
def test_garbled_inputs_fail(reading):
    with pytest.raises(GarbledReading):
        Decoder().read(*reading)
    with pytest.raises(GarbledReading):
        Decoder().read(*reading, done=False)
