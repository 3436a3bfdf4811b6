# Routing function after "Modeling and Implementation of All-Digital Phase-Locked Loop Based on
# Vernier Gated Ring Oscillator Time-to-Digital Converter", section 3.3: slow edge x caught by fast
# edge y reads x*k - y*(k-1) steps. rtl/tdc_decode.sv must match this bit for bit.

K = 12
PHASES = 3
FREEZE_EDGES = 5
LAP_MODULUS = 4096
# The counters have twelve bits for the trim windows, but a conversion needs only the laps since the
# previous catch, under 16, so the decoder takes the differences of the low five bits. A carry into
# the upper bits ripples about 170 ps a bit (1.04 ns to bit 7 in the settling run at tt) and can
# still be moving at the logic's sample, while bit 4 settles within about 0.5 ns of the last edge.
LAP_BITS = 5
# Between two catches a ring runs at most from one catch to its freeze (FREEZE_EDGES + 2 fast edges,
# about 1.2 ns) and then from its start to the next catch (|T| + k fast edges, at most 7 ns with
# fb_clk 5 ns ahead): under 16 laps. A lap count read while its counter still ripples can be off by
# the weight of a high bit, so a difference over 20 laps flags the reading invalid, not a kick.
MAX_LAPS = 20


class GarbledReading(ValueError):
    pass


def catch_position(catch):
    """(fast row, slow column) of the catch latches, or None for a pattern the rings cannot make.

    A second latch can only follow the first one row and one column later, and the first is used.
    """
    bits = [(row, column) for row in range(PHASES) for column in range(PHASES)
            if catch >> (PHASES * row + column) & 1]
    if len(bits) == 1:
        return bits[0]
    if len(bits) == 2:
        for (row, column), later in (bits, bits[::-1]):
            if later == ((row + 1) % PHASES, (column + 1) % PHASES):
                return row, column
    return None


def last_phase(levels):
    """The phase that rose last in a frozen ring, or None when the levels show no single one."""
    found = [p for p in range(PHASES) if levels >> p & 1 and not levels >> (p + 1) % PHASES & 1]
    return found[0] if len(found) == 1 else None


def edges_since_catch(row, column, phase_slow, phase_fast, freeze_edges=FREEZE_EDGES):
    """Slow and fast edges between the catch and the freeze, or None if they do not fit.

    The fast count lies in freeze_edges .. freeze_edges + 2, so its phase fixes it. The slow count
    starts at the edge that opened the catch window, and the next slow edge follows the catch by
    less than a step, so the slow ring makes as many edges as the fast ring or one more.
    """
    fast = freeze_edges + (phase_fast - row - freeze_edges) % PHASES
    extra = (phase_slow - column - fast) % PHASES
    if extra > 1:
        return None
    return fast + extra, fast


class Decoder:
    """Keeps the previous reading and turns each new one into e = (t_fb - t_ref) / step."""

    def __init__(self, k=K, freeze_edges=FREEZE_EDGES):
        self.k = k
        self.freeze_edges = freeze_edges
        self.previous = None

    def read(self, sign, catch, phase_slow, phase_fast, lap_slow, lap_fast, done=True, enable=True):
        if sign not in (0, 1):
            raise GarbledReading(f"sign {sign} is not a bit")
        if not 0 <= catch < 1 << PHASES * PHASES:
            raise GarbledReading(f"catch word {catch} is wider than 9 bits")
        for levels in (phase_slow, phase_fast):
            if not 0 <= levels < 1 << PHASES:
                raise GarbledReading(f"phase word {levels} is wider than 3 bits")
        for lap in (lap_slow, lap_fast):
            if not 0 <= lap < LAP_MODULUS:
                raise GarbledReading(f"lap count {lap} is outside 12 bits")

        current = self.position(catch, phase_slow, phase_fast, lap_slow, lap_fast)
        if not enable or not done:
            current = None
        previous, self.previous = self.previous, current
        if current is None or previous is None:
            return 0, False

        laps_slow = (lap_slow - previous[0]) % (1 << LAP_BITS)
        laps_fast = (lap_fast - previous[2]) % (1 << LAP_BITS)
        if laps_slow > MAX_LAPS or laps_fast > MAX_LAPS:
            return 0, False
        slow = PHASES * laps_slow + current[1] - previous[1]
        fast = PHASES * laps_fast + current[3] - previous[3]
        magnitude = self.k * slow - (self.k - 1) * fast
        e = magnitude if sign else -magnitude
        return max(-2047, min(2047, e)), True

    def position(self, catch, phase_slow, phase_fast, lap_slow, lap_fast):
        """Laps and edge offsets of the catch, as (lap_slow, slow, lap_fast, fast), or None.

        The edge count at the catch is 3 * lap + offset. The offsets drop freeze_edges, which
        cancels between readings.
        """
        caught = catch_position(catch)
        slow_phase, fast_phase = last_phase(phase_slow), last_phase(phase_fast)
        if caught is None or slow_phase is None or fast_phase is None:
            return None
        edges = edges_since_catch(*caught, slow_phase, fast_phase, self.freeze_edges)
        if edges is None:
            return None
        slow_edges, fast_edges = edges
        return (lap_slow, slow_phase - (slow_edges - self.freeze_edges),
                lap_fast, fast_phase - (fast_edges - self.freeze_edges))


def decode_sequence(readings, k=K, freeze_edges=FREEZE_EDGES):
    """e and valid for a list of (sign, catch, phase_slow, phase_fast, lap_slow, lap_fast) readings."""
    decoder = Decoder(k, freeze_edges)
    return [decoder.read(*reading) for reading in readings]
