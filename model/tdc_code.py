# Routing function after "Modeling and Implementation of All-Digital Phase-Locked Loop Based on
# Vernier Gated Ring Oscillator Time-to-Digital Converter", section 3.3: slow edge x caught by fast
# edge y reads x*k - y*(k-1) steps. rtl/tdc_decode.sv must match this bit for bit.

K = 12
PHASES = 3
LAP_MODULUS = 4096
MAX_LAPS = 63


class GarbledReading(ValueError):
    pass


def plane_bits(plane):
    """The nine plane bits, p0 first, from an integer word or a sequence of bits."""
    if isinstance(plane, int):
        if not 0 <= plane < 1 << 9:
            raise GarbledReading(f"plane word {plane} is wider than 9 bits")
        return [(plane >> n) & 1 for n in range(9)]
    bits = [int(b) for b in plane]
    if len(bits) != 9 or any(b not in (0, 1) for b in bits):
        raise GarbledReading(f"plane {plane!r} is not nine bits")
    return bits


def leading_column(row):
    """The slow window in which a fast edge landed: the set bit whose successor is clear."""
    found = [m for m in range(PHASES) if row[m] and not row[(m + 1) % PHASES]]
    if len(found) != 1:
        raise GarbledReading(f"row {row} has no single leading column")
    return found[0]


def catch_position(plane):
    """(fast row, slow column) of the catch, where two consecutive fast edges share a window."""
    bits = plane_bits(plane)
    leads = [leading_column(bits[PHASES * i:PHASES * i + PHASES]) for i in range(PHASES)]
    rows = [i for i in range(PHASES) if leads[(i - 1) % PHASES] == leads[i]]
    if len(rows) != 1:
        raise GarbledReading(f"plane {bits} shows {len(rows)} catches")
    return rows[0], leads[rows[0]]


def edge_offsets(row, column):
    """Slow and fast edge offsets of the catch within their laps.

    The rings stop after the fast edge that follows the catch and the two slow edges that follow
    the catch window, so each lap count already includes those edges.
    """
    return (column + 2) % PHASES - 2, (row + 1) % PHASES - 1


class Decoder:
    """Keeps the previous reading and turns each new one into e = (t_fb - t_ref) / step."""

    def __init__(self, k=K):
        self.k = k
        self.previous = None

    def read(self, sign, plane, lap_slow, lap_fast, done=True, enable=True):
        if not enable or not done:
            self.previous = None
            return 0, False
        for lap in (lap_slow, lap_fast):
            if not 0 <= lap < LAP_MODULUS:
                raise GarbledReading(f"lap count {lap} is outside 12 bits")
        try:
            row, column = catch_position(plane)
        except GarbledReading:
            self.previous = None
            return 0, False
        current = (lap_slow, lap_fast, row, column)
        previous, self.previous = self.previous, current
        if previous is None:
            return 0, False

        laps_slow = (lap_slow - previous[0]) % LAP_MODULUS
        laps_fast = (lap_fast - previous[1]) % LAP_MODULUS
        if laps_slow > MAX_LAPS or laps_fast > MAX_LAPS:
            return 0, False
        slow_now, fast_now = edge_offsets(row, column)
        slow_before, fast_before = edge_offsets(previous[2], previous[3])
        slow = PHASES * laps_slow + slow_now - slow_before
        fast = PHASES * laps_fast + fast_now - fast_before
        magnitude = self.k * slow - (self.k - 1) * fast
        return (magnitude if sign else -magnitude), True


def decode_sequence(readings, k=K):
    """e and valid for a list of (sign, plane, lap_slow, lap_fast) readings."""
    decoder = Decoder(k)
    return [decoder.read(*reading) for reading in readings]
