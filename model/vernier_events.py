import math
from dataclasses import dataclass, field

PHASES = 3
SLOW_SPACING = 180.0
FAST_SPACING = 165.0
STEP = SLOW_SPACING - FAST_SPACING
# every slow phase stays high at least 30 ps longer than a fast phase
SLOW_HIGH = 270.0
FAST_HIGH = 240.0

# arbiter at ss_hot: clean 91 ps after the later edge at 10 ps of margin, 28.8 ps for each factor e
RESOLVE_CLEAN = 91.0
RESOLVE_MARGIN = 10.0
RESOLVE_TAU = 28.8
# a held grant moves to the fast side this long after its slow input falls with the fast one high
GRANT_MOVE = 120.0
# a row lets go of last lap's decision after its phase rises, and its flag rises after that
RELEASE = 20.0
FLAG_RISE = 27.0
# a flag falls when the row before shows its new decision
FLAG_FALL = 200.0
# a catch gate must hold this long to set its latch
CATCH_PULSE = 30.0
# the logic's sample after the earlier edge ends a conversion that has not caught
SAMPLE = 5000.0


def resolve(margin):
    if margin <= 0:
        margin = 1e-3
    if math.isinf(margin):
        return 5.0
    return max(5.0, RESOLVE_CLEAN + RESOLVE_TAU * math.log(RESOLVE_MARGIN / margin))


@dataclass
class Ring:
    spacing: float
    high: float
    last: int = 0
    # time run since the last rising edge
    elapsed: float = 0.0
    counts: list = field(default_factory=lambda: [0, 0, 0])

    def levels_at(self, elapsed, last):
        word = 0
        for back in range(PHASES):
            if elapsed + back * self.spacing < self.high:
                word |= 1 << (last - back) % PHASES
        return word

    def levels(self):
        return self.levels_at(self.elapsed, self.last)

    def edges(self, start, stop):
        """(time, phase) of every rising edge from a release at START up to STOP."""
        time = start + self.spacing - self.elapsed
        phase = (self.last + 1) % PHASES
        out = []
        while time <= stop:
            out.append((time, phase))
            time += self.spacing
            phase = (phase + 1) % PHASES
        return out

    def run(self, start, stop):
        """Run from START to STOP and freeze, counting every edge."""
        edges = self.edges(start, stop)
        for time, phase in edges:
            self.counts[phase] += 1
        if edges:
            self.last = edges[-1][1]
            self.elapsed = stop - edges[-1][0]
        else:
            self.elapsed += stop - start
        return edges

    def clear(self):
        self.counts = [0, 0, 0]

    def counter_words(self):
        return self.counts[0] % 4096, self.counts[1] % 32, self.counts[2] % 32


@dataclass
class Conversion:
    reading: dict
    catch: tuple
    # the catching fast edge and the slow edge that opened its window, counted from the release
    fast_edge: int
    slow_edge: int
    # both edges counted over the model's whole run, and the edges from them to the freeze
    expected: tuple
    since_catch: tuple


class Plane:
    """Two ideal rings, in picoseconds, and the plane's catch of decided signals qualified by
    freshness flags, giving the readings that the decoder takes."""

    def __init__(self, slow_state=(0, 0.0), fast_state=(0, 0.0), arm=True):
        self.slow = Ring(SLOW_SPACING, SLOW_HIGH, *slow_state)
        self.fast = Ring(FAST_SPACING, FAST_HIGH, *fast_state)
        self.arm = arm
        self.slow_total = 0
        self.fast_total = 0

    def clear(self):
        self.slow.clear()
        self.fast.clear()

    def reading(self, done=0, sign=0, catch=0):
        """The read-out as it stands: latched levels and every counter's bits."""
        slow_words = self.slow.counter_words()
        fast_words = self.fast.counter_words()
        return {
            "done": done, "sign": sign, "catch": catch,
            "levels_slow": self.slow.levels(), "levels_fast": self.fast.levels(),
            "count_slow0": slow_words[0], "count_slow1": slow_words[1], "count_slow2": slow_words[2],
            "count_fast0": fast_words[0], "count_fast1": fast_words[1], "count_fast2": fast_words[2],
        }

    def free_run(self, duration):
        """A trim-mode window: both rings run together, and the plane takes no catch."""
        self.slow_total += len(self.slow.run(0.0, duration))
        self.fast_total += len(self.fast.run(0.0, duration))

    def slow_rises(self, edges):
        """Rise times of each slow phase in the ring's own running time, the release at zero."""
        rises = {p: [] for p in range(PHASES)}
        for back in reversed(range(PHASES)):
            rises[(self.slow.last - back) % PHASES].append(-(self.slow.elapsed + back * SLOW_SPACING))
        for time, phase in edges:
            rises[phase].append(time)
        return rises

    def decisions(self, fast_time, fast_phase, rises):
        """Per slow column: (decision, visible from, moved to fast at or None) for one fast edge."""
        out = []
        for column in range(PHASES):
            before = [t for t in rises[column] if t <= fast_time]
            after = [t for t in rises[column] if t > fast_time]
            latest = before[-1] if before else None
            if latest is not None and fast_time - latest < SLOW_HIGH:
                margin = fast_time - latest
                moved = None
                fall = latest + SLOW_HIGH
                if fall + GRANT_MOVE < fast_time + FAST_HIGH:
                    moved = fall + GRANT_MOVE
                out.append(("slow", fast_time + resolve(margin), moved))
            else:
                margin = after[0] - fast_time if after else math.inf
                out.append(("fast", fast_time + resolve(margin), None))
        return out

    def convert(self, interval, freeze_delay):
        """One conversion of |INTERVAL| ps, frozen FREEZE_DELAY ps after the catching fast edge."""
        span = abs(interval)
        slow_edges = self.slow.edges(0.0, SAMPLE)
        fast_edges = self.fast.edges(span, SAMPLE)
        rises = self.slow_rises(slow_edges)

        # Each row's decisions hold from their resolution to the row's next release; a row whose
        # phase was frozen high takes its first sample only at its next rise.
        fast_levels = self.fast.levels()
        shown = {}
        flags = {}
        row_edges = {p: [] for p in range(PHASES)}
        for index, (time, phase) in enumerate(fast_edges):
            row_edges[phase].append((index, time))
        for index, (time, phase) in enumerate(fast_edges):
            following = [t for n, t in row_edges[phase] if n > index]
            end = following[0] + RELEASE if following else math.inf
            before_row = (phase - 1) % PHASES
            later = [t for n, t in row_edges[before_row] if n > index]
            flag_end = later[0] + FLAG_FALL if later else math.inf
            flags[index] = (time + RELEASE + FLAG_RISE, flag_end)
            shown[index] = [(kind, visible, moved, end) for kind, visible, moved in
                            self.decisions(time, phase, rises)]
        if not self.arm:
            for phase in range(PHASES):
                if fast_levels >> phase & 1:
                    first = row_edges[phase][0][1] if row_edges[phase] else math.inf
                    # the frozen-high phase samples at the release
                    fake = [(kind, visible, moved, first + RELEASE) for kind, visible, moved in
                            self.decisions(span, phase, rises)]
                    shown[("release", phase)] = fake

        def showing(decision, kind, at):
            shown_kind, visible, moved, end = decision
            if not visible <= at < end:
                return False
            if moved is not None and at >= moved:
                shown_kind = "fast"
            return shown_kind == kind

        # catch (i, m) = slow first (i-1, m) and fast first (i-1, m+1) and fast first (i, m+1) and
        # row i fresh, set when it holds for a full pulse
        candidates = []
        for index in range(1, len(fast_edges)):
            time, row = fast_edges[index]
            previous = shown[index - 1]
            current = shown[index]
            flag_start, flag_end = flags[index]
            for column in range(PHASES):
                nxt = (column + 1) % PHASES
                starts = [previous[column][1], previous[nxt][1], current[nxt][1], flag_start]
                ends = [previous[column][3], previous[nxt][3], current[nxt][3], flag_end]
                moves = [d[2] for d in (previous[column],) if d[2] is not None]
                start = max(starts)
                stop = min(ends + moves)
                if stop - start >= CATCH_PULSE and showing(previous[column], "slow", start) \
                        and showing(previous[nxt], "fast", start) and showing(current[nxt], "fast", start):
                    candidates.append((start + CATCH_PULSE, index, row, column))
        if not self.arm:
            for phase in range(PHASES):
                fake = shown.get(("release", phase))
                if fake is None:
                    continue
                for index in range(len(fast_edges)):
                    time, row = fast_edges[index]
                    if row != (phase + 1) % PHASES or index > 2:
                        continue
                    for column in range(PHASES):
                        nxt = (column + 1) % PHASES
                        start = max(fake[column][1], fake[nxt][1], shown[index][nxt][1])
                        if showing(fake[column], "slow", start) and showing(fake[nxt], "fast", start) \
                                and showing(shown[index][nxt], "fast", start):
                            candidates.append((start + CATCH_PULSE, index, row, column))

        slow_before, fast_before = self.slow_total, self.fast_total
        if candidates:
            _, index, row, column = min(candidates)
            catch_time = fast_edges[index][0]
            freeze = catch_time + freeze_delay
            catch = 1 << PHASES * row + column
            window = [n for n, (t, p) in enumerate(slow_edges) if t <= catch_time]
            slow_edge = window[-1] if window else -1
        else:
            index = slow_edge = None
            freeze = SAMPLE
            catch = 0
        slow_run = self.slow.run(0.0, freeze)
        fast_run = self.fast.run(span, freeze)
        self.slow_total += len(slow_run)
        self.fast_total += len(fast_run)

        reading = self.reading(done=1, sign=int(interval > 0), catch=catch)
        if index is None:
            return Conversion(reading, None, None, None, None, None)
        since = (len(slow_run) - 1 - slow_edge, len(fast_run) - 1 - index)
        expected = (slow_before + slow_edge, fast_before + index)
        return Conversion(reading, (row, column), index, slow_edge, expected, since)


def true_catch(plane, interval):
    """Fast and slow edge indices of the first coincidence after the blind first fast edge, and
    the margin of the catching edge to the next slow edge.

    Fast edges i - 1 and i both fall after slow edge m and before slow edge m + 1, counted from the
    release by the edge times alone.
    """
    span = abs(interval)
    slow = [t for t, _ in plane.slow.edges(0.0, SAMPLE)]
    fast = [t for t, _ in plane.fast.edges(span, SAMPLE)]
    for index in range(1, len(fast)):
        window = [n for n, t in enumerate(slow) if t <= fast[index - 1]]
        if not window:
            continue
        m = window[-1]
        if m + 1 < len(slow) and fast[index] < slow[m + 1]:
            return index, m, slow[m + 1] - fast[index]
    return None


def routed(k, previous, current):
    slow = current[0] - previous[0]
    fast = current[1] - previous[1]
    return k * slow - (k - 1) * fast
