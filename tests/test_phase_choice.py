import sys
from itertools import product
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from tdc_control import CHOICE, POSITION, RISE, decode  # noqa: E402

STATES = {position: state for state, position in POSITION.items()}


def phase_entering(position):
    """The phase whose transition leads into a position, and whether it rises."""
    before, after = STATES[(position - 1) % 6], STATES[position % 6]
    phase = next(k for k in range(3) if before[k] != after[k])
    return phase, after[phase] == 1


def rises(phase, start, end):
    return sum(1 for place in range(start + 1, end + 1) if place % 6 == RISE[phase])


def edge_count(start, end):
    return sum(rises(phase, start, end) for phase in range(3))


@pytest.mark.parametrize("cleared", range(6))
def test_every_freeze_decodes_within_the_transition_in_flight(cleared):
    for place in range(cleared, cleared + 6 * 20):
        phase, rising = phase_entering(place + 1)
        counted = [rises(k, cleared, place) for k in range(3)]
        states = (STATES[place % 6], STATES[(place + 1) % 6])
        late = (0, 1) if rising else (0,)
        for state, extra in product(states, late):
            counts = list(counted)
            counts[phase] += extra
            count, chosen = decode(state, counts, STATES[cleared])
            assert chosen != phase
            assert count in (edge_count(cleared, place), edge_count(cleared, place + 1))


def test_each_state_chooses_the_phase_clear_of_both_neighbours():
    for position, chosen in CHOICE.items():
        entering, _ = phase_entering(position)
        leaving, _ = phase_entering(position + 1)
        assert chosen not in (entering, leaving)


def test_two_counters_are_not_enough():
    blocked = [{phase_entering(p)[0], phase_entering(p + 1)[0]} for p in range(6)]
    for pair in ({0, 1}, {0, 2}, {1, 2}):
        assert any(pair <= suspects for suspects in blocked)
