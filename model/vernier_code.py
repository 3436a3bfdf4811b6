# Routing function after "Modeling and Implementation of All-Digital Phase-Locked Loop Based on
# Vernier Gated Ring Oscillator Time-to-Digital Converter", section 3.3: slow edge x caught by fast
# edge y reads x*k - y*(k-1) steps. rtl/vernier_decode.sv must match this bit for bit.

K = 12
PHASES = 3
COUNTER_BITS = (12, 5, 5)

# The decoder takes only the low five bits of every counter, which settle within about 0.5 ns of the
# last edge; a carry into the upper bits of the 12-bit counter ripples about 170 ps a bit and can
# still be moving at the logic's sample. Edge counts are therefore known modulo 3 * 32.
COUNT_BITS = 5
EDGE_MODULUS = PHASES << COUNT_BITS

# A ring runs under 16 laps between two catches. A count read while bit 4 still ripples is 48 edges
# off, so a difference of 48 edges or more flags the reading invalid rather than kicking the loop.
MAX_EDGES = 47

# Window base, in fast edges from the catching edge to the freeze, by the number of slow-ring edges
# in the short trim-mode window at full code: (least count, base), in rising order of count. A
# faster chip counts more edges and freezes sooner. The tdc bench's conversions froze 4 or 5 fast
# edges after the catching edge at tt (86 edges at full code) and 5 at ss_hot (67 edges); a catch
# within a picosecond or two of a threshold comes one edge later. ff_cold is not measured yet and
# takes the tt entry.
WINDOW_TABLE = ((0, 4), (77, 3))
MAX_BASE = 12

FIELDS = {
    "done": 1, "sign": 1, "catch": 9, "levels_slow": 3, "levels_fast": 3,
    "count_slow0": 12, "count_slow1": 5, "count_slow2": 5,
    "count_fast0": 12, "count_fast1": 5, "count_fast2": 5,
}


class GarbledReading(ValueError):
    pass


def check_reading(reading):
    if not hasattr(reading, "keys"):
        raise GarbledReading(f"a reading is a mapping of fields, not {type(reading).__name__}")
    missing = set(FIELDS) - set(reading)
    extra = set(reading) - set(FIELDS)
    if missing or extra:
        raise GarbledReading(f"reading lacks {sorted(missing)} or has unknown {sorted(extra)}")
    for name, width in FIELDS.items():
        value = reading[name]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
            raise GarbledReading(f"{name} = {value!r} is not a {width}-bit word")


def last_phase(levels):
    """The phase that rose last in a ring frozen with these levels, or None for 000 and 111."""
    if levels in (0, 0b111):
        return None
    return next(p for p in range(PHASES) if levels >> p & 1 and not levels >> (p + 1) % PHASES & 1)


def clear_phase(levels):
    """The counter whose phase is clear of both transitions next to the frozen state.

    With two phases high, the low one; with one high, that one. Either neighbouring state, had an
    ambiguous level been read the other way, gives a counter just as clear.
    """
    if levels in (0, 0b111):
        return None
    return next(p for p in range(PHASES)
                if (levels >> p & 1) != (levels >> (p + 1) % PHASES & 1) == (levels >> (p + 2) % PHASES & 1))


def ring_edges(levels, counts, cleared):
    """Rising edges since the clear, plus two, from the frozen levels and the three counters.

    CLEARED is the phase that had risen last when the counters were cleared: the phases after it in
    firing order rise once before it does, so a counter's count means one lap more on them.
    """
    last = last_phase(levels)
    if last is None:
        return None
    phase = clear_phase(levels)
    count = counts[phase] % (1 << COUNT_BITS)
    return PHASES * count + (last - phase) % PHASES + (phase - cleared - 1) % PHASES


def window_base(trim_edges, table=WINDOW_TABLE):
    base = table[0][1]
    for least, entry in table:
        if trim_edges >= least:
            base = entry
    return base


def catch_position(catch):
    """(fast row, slow column) of the one catch latch set, or None for any other pattern."""
    if catch == 0 or catch & (catch - 1):
        return None
    index = catch.bit_length() - 1
    return index // PHASES, index % PHASES


def catch_edges(row, column, last_slow, last_fast, base):
    """Slow and fast edges from the catch to the freeze, or None where they disagree.

    The fast count runs from the catching edge and lies in base .. base + 2, so the levels fix it.
    The slow count runs from the edge that opened the catch window, and the next slow edge follows
    the catching edge within a step, so the slow ring has made as many edges since or one more.
    """
    fast = base + (last_fast - row - base) % PHASES
    extra = (last_slow - column - fast) % PHASES
    if extra > 1:
        return None
    return fast + extra, fast


class Decoder:
    """Turns each reading into e = (t_fb - t_ref) / step against the reading before it.

    A reading is a mapping of FIELDS. restart marks the counters as just cleared, with the rings
    frozen at the levels of that reading, and leaves no previous reading. trim_edges is the count of
    slow-ring edges in the trim-mode window, which places the catch-to-freeze window through the
    table, unless base sets the window directly.
    """

    def __init__(self, k=K, table=WINDOW_TABLE, base=None):
        if not 2 <= len(table) <= 3 or list(table) != sorted(table):
            raise ValueError("the window table has two or three entries in rising order of count")
        for least, entry in (*table, (0, base if base is not None else 0)):
            if not 0 <= entry <= MAX_BASE or not 0 <= least < 1 << 12:
                raise ValueError(f"window entry ({least}, {entry}) out of range")
        self.k = k
        self.table = tuple(table)
        self.base = base
        self.cleared = (PHASES - 1, PHASES - 1)
        self.previous = None

    def read(self, reading, restart=False, enable=True, trim_edges=0):
        check_reading(reading)
        if not 0 <= trim_edges < 1 << 12:
            raise GarbledReading(f"trim edge count {trim_edges} is outside 12 bits")

        if restart:
            self.cleared = tuple(PHASES - 1 if last_phase(reading[f"levels_{ring}"]) is None
                                 else last_phase(reading[f"levels_{ring}"]) for ring in ("slow", "fast"))
            self.previous = None
            return 0, False

        current = self.position(reading, trim_edges) if enable else None
        previous, self.previous = self.previous, current
        if current is None or previous is None:
            return 0, False

        slow = (current[0] - previous[0]) % EDGE_MODULUS
        fast = (current[1] - previous[1]) % EDGE_MODULUS
        if slow > MAX_EDGES or fast > MAX_EDGES:
            self.previous = None
            return 0, False
        magnitude = self.k * slow - (self.k - 1) * fast
        e = magnitude if reading["sign"] else -magnitude
        return max(-2047, min(2047, e)), True

    def position(self, reading, trim_edges=0):
        """Slow and fast edge counts at the catch, both offset alike, or None if inconsistent."""
        if not reading["done"]:
            return None
        caught = catch_position(reading["catch"])
        edges = [ring_edges(reading[f"levels_{ring}"], [reading[f"count_{ring}{p}"] for p in range(PHASES)],
                            cleared) for ring, cleared in zip(("slow", "fast"), self.cleared)]
        if caught is None or None in edges:
            return None
        base = self.base if self.base is not None else window_base(trim_edges, self.table)
        since = catch_edges(*caught, last_phase(reading["levels_slow"]), last_phase(reading["levels_fast"]), base)
        if since is None:
            return None
        return edges[0] - since[0], edges[1] - since[1]


def decode_sequence(readings, k=K, table=WINDOW_TABLE, base=None, trim_edges=0):
    """e and valid for a list of readings, the first decoded after a restart of its own."""
    decoder = Decoder(k, table, base)
    return [decoder.read(reading, trim_edges=trim_edges) for reading in readings]
