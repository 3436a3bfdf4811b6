#!/usr/bin/env python3
"""The TDC's ring trim on a deck of the rings, their phase buffers, tdc_control and the bias.

The trim-mode windows run one after another in one transient from one power-up solve, as the logic
runs them: each window is opened and closed on ref_clk, and the codes change while both rings are
frozen. The search picks each next setting from the windows before it while the run goes on.
"""

import math
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngshared  # noqa: E402
import ngspice  # noqa: E402
from model import ring_dac  # noqa: E402
from model.measure import edges, rise_times  # noqa: E402


K = 12
TAU_SLOW = 90e-12
RATIO = K / (K - 1)
SLOW_BITS = 6
FAST_BITS = 8
BAND_BITS = 2
SLOW_TOLERANCE = 0.01
RATIO_TOLERANCE = 0.0005
REFERENCE_PERIOD = 10e-9
FULL = {"slow": (3, (1 << SLOW_BITS) - 1), "fast": (3, (1 << FAST_BITS) - 1)}
START = {"slow": (1, 1 << SLOW_BITS - 1), "fast": (1, 1 << FAST_BITS - 1)}
# the second window's codes at each corner, where the trim ended there, so that a corner or sample near
# them needs no second band change and no second travel of the holds
CORNER_START = {
    "tt": {"slow": (1, 13), "fast": (2, 67)},
    "ff_cold": {"slow": (0, 10), "fast": (0, 35)},
    "ss_hot": {"slow": (1, 31), "fast": (3, 215)},
}
# the rails and replica gates where the trim at each corner left them, read over the first 0.4 ns of
# its last freeze: the search from CORNER_START starts its deck there, and the full-code window runs in
# a deck of its own from power-up
CORNER_RAILS = {
    "tt": {"slow": {"g": 1.2036, "vt": 0.3295}, "fast": {"g": 1.1785, "vt": 0.3030}},
    "ss_hot": {"slow": {"g": 1.0475, "vt": 0.1971}, "fast": {"g": 1.0142, "vt": 0.1550}},
    "ff_cold": {"slow": {"g": 1.3794, "vt": 0.4946}, "fast": {"g": 1.3463, "vt": 0.4627}},
}
TRIM_RUNS = 10
BRACKET_STEPS = 4
# the most codes that one bracket step moves on the pair's own slope
BRACKET_JUMP = 12
# bracket rounds, each with its own fresh windows where the chosen code missed when run again
SETTLED_ROUNDS = 4
# a coarse window reads the rings up to 1.5 % slow while the holds travel after a band change
NEAR = 0.03
SLOW_MOVES = 2

# time step: 50 steps a slow lap while a ring runs or a source moves, the step d_cosim tolerates while
# both rings are frozen
RUNNING_STEP = 10e-12
FROZEN_STEP = 50e-12
EDGE = 50e-12
CODE_RAMP = 100e-12

# window sequence: trim rises ahead of the opening ref_clk edge and falls after it, so the next edge
# closes the window; codes change once both enables are low
POWER_UP = 1.0e-9
TRIM_LEAD = 0.3e-9
TRIM_HOLD = 0.2e-9
REFERENCE_HIGH = 0.5e-9
CLOSE_DELAY = 0.1e-9
FROZEN_WAIT = 0.4e-9
NEXT_OPEN = 0.6e-9
STOP = 2e-6

# a window measures each ring from 1.5 ns after its first edge, over spans of six laps, and closes
# once the last two spans agree within the window's tolerance; the first window also settles the
# hold from its power-up level
SETTLE = 1.5e-9
SPAN_LAPS = 6
FLOOR = 5e-3
COARSE = 1e-3
FINE = 3e-5
# a settled window also has both replica gates moving less than this, since the replica loop settles
# over some 20 ns from power-up
HOLD_RATES = {FLOOR: 5e6, FINE: 0.1e6}
# the step check's windows, the second with a 1 ps step
STEP_CHECK_WINDOW = 8e-9
FINE_STEP = 1e-12
LONGEST_WINDOW = float(os.environ.get("RING_TRIM_LONGEST", 250e-9))

# the load cells' ports on each phase: three arbiters, the catch, a phase latch and a counter
LOADS = {
    "sq0": [("tdc_arbiter", "s", 3), ("phase_latch", "sq0", 1), ("lap_counter12", "clk", 1)],
    "sq1": [("tdc_arbiter", "s", 3), ("phase_latch", "sq1", 1), ("lap_counter5", "clk", 1)],
    "sq2": [("tdc_arbiter", "s", 3), ("phase_latch", "sq2", 1), ("lap_counter5", "clk", 1)],
    "fq0": [("tdc_arbiter", "f", 3), ("tdc_catch", "fq0", 1), ("phase_latch", "fq0", 1),
            ("lap_counter12", "clk", 1)],
    "fq1": [("tdc_arbiter", "f", 3), ("tdc_catch", "fq1", 1), ("phase_latch", "fq1", 1),
            ("lap_counter5", "clk", 1)],
    "fq2": [("tdc_arbiter", "f", 3), ("tdc_catch", "fq2", 1), ("phase_latch", "fq2", 1),
            ("lap_counter5", "clk", 1)],
    "en_f": [("tdc_catch", "en_f", 1)],
}
RINGS = ("slow", "fast")
PHASES = {"slow": ("sq0", "sq1", "sq2"), "fast": ("fq0", "fq1", "fq2")}
RAIL_NODES = ("vt", "g")
# the DAC's local diode and the starving mirror's gate, logged with the rails
MIRROR_NODES = ("pd", "ng")


class BenchError(RuntimeError):
    pass


class Trimmed(Exception):
    """A settled window has met both targets; its codes are the trim's."""


def mirror_current(ring, band, code):
    """Starving current of a ring in DAC units: the band legs scale the base and the trim units alike, and
    each set band bit takes its cut off the base."""
    spec = ring_dac.SLOW if ring == "slow" else ring_dac.FAST
    legs = spec["starve"] + sum(count for count, bits in spec["bands"] if all(band >> bit & 1 for bit in bits))
    base = spec["base"] - sum(cut for bit, cut in enumerate(spec["cuts"]) if band >> bit & 1)
    return legs / spec["starve"] * (base + spec["unit"] * code)


def settings(ring):
    bits = SLOW_BITS if ring == "slow" else FAST_BITS
    return [(band, code) for band in range(1 << BAND_BITS) for code in range(1 << bits)]


def predict(ring, tried, target, prefer=None, trusted=()):
    """The band and code whose current two tries near TARGET put at TARGET, on tau = a / I + c.

    A setting tried more than once counts with its latest delay. The pair is the one nearest the target
    that brackets it, or else the two nearest, among the pairs that fit a delay falling with current
    towards a floor below the target; pairs of TRUSTED settings come first.

    Of the settings that give about that current, one in band PREFER is taken where it keeps two codes
    of room on both sides, since a change of band moves the freeze hold far and it takes some 100 ns to
    follow, and otherwise the one whose code is nearest its DAC's middle, so that the trim keeps room
    on both sides.
    """
    # a coarse window's delay moves with the hold it starts from, so two windows at one setting can lie
    # either side of the target, and a settled window and a scaled early one can disagree in order
    latest = {}
    for setting, tau in tried:
        current = mirror_current(ring, *setting)
        latest.pop(round(current, 9), None)
        latest[round(current, 9)] = (setting, current, tau)
    points = list(latest.values())
    if len(points) < 2:
        raise BenchError(f"{ring} ring: two tries are needed to predict its code")

    def rank(pair):
        (s0, _, t0), (s1, _, t1) = pair
        both_trusted = s0 in trusted and s1 in trusted
        brackets = (t0 - target) * (t1 - target) < 0
        return (not both_trusted, not brackets, abs(t0 - target) + abs(t1 - target))

    pairs = sorted(((p, q) for n, p in enumerate(points) for q in points[n + 1:]), key=rank)
    fits = []
    for (_, i0, t0), (_, i1, t1) in pairs:
        a = (t0 - t1) / (1 / i0 - 1 / i1)
        fits.append((a, t0 - a / i0))
    usable = [(a, c) for a, c in fits if a > 0 and target > c]
    a, c = usable[0] if usable else fits[0]
    if a <= 0:
        raise BenchError(f"{ring} ring: its delay does not move with its current")
    if not target > c:
        raise BenchError(f"{ring} ring cannot reach {target * 1e12:.2f} ps (floor {c * 1e12:.2f} ps)")
    wanted = a / (target - c)
    bits = SLOW_BITS if ring == "slow" else FAST_BITS
    candidates = settings(ring)
    best = min(abs(mirror_current(ring, *s) - wanted) for s in candidates)
    close = [s for s in candidates if abs(mirror_current(ring, *s) - wanted) <= best + 1e-9 * wanted
             or abs(mirror_current(ring, *s) / wanted - 1) < 0.5 * RATIO_TOLERANCE]
    if prefer is not None:
        # the band's nearest setting, if the wanted current lies within its reach
        own = min((s for s in candidates if s[0] == prefer), key=lambda s: abs(mirror_current(ring, *s) - wanted))
        step = mirror_current(ring, prefer, 1) - mirror_current(ring, prefer, 0)
        if 2 <= own[1] <= (1 << bits) - 3 and abs(mirror_current(ring, *own) - wanted) <= step:
            return own
    return min(close, key=lambda s: (abs(s[1] - (1 << bits - 1)), s))


def ring_delay(rising):
    """Stage delay from a ring's merged rising edges over whole laps: six stage delays a lap."""
    rising = np.asarray(rising)
    rising = rising[:rising.size - rising.size % 3]
    if rising.size < 6:
        raise BenchError(f"only {rising.size} ring edges in the window")
    # each phase is fitted on its own edges: a fit over the merged edges tilts with the ring's uneven
    # phase gaps by an amount that depends on the phase the span starts at, up to 0.1 % under mismatch
    laps = [np.polyfit(np.arange(rising[phase::3].size), rising[phase::3], 1)[0] for phase in range(3)]
    return float(np.mean(laps)) / 6


def netlist_text():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise ngspice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    return Path(netlist).read_text()


def subcircuit(text, cell):
    """CELL's ports and its cards, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    cards = []
    for line in match.group(1).splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards[0].split(), cards[1:]


def flat_devices(text, cell, nets=None, path=""):
    """CELL's transistors with every subcircuit instance expanded, as (name, drain, gate, source, body,
    model and parameters) on the nets of the cell's own ports, an inner net named by its instance path."""
    ports, cards = subcircuit(text, cell)
    nets = dict(zip(ports, ports)) if nets is None else nets
    name = lambda net: nets.get(net, f"{path}{net}")  # noqa: E731
    devices = []
    for card in cards:
        fields = card.split()
        if not fields[0].upper().startswith("X"):
            continue
        if len(fields) >= 6 and "fet" in fields[5]:
            devices.append((f"{path}{fields[0]}", *map(name, fields[1:5]), " ".join(fields[5:])))
            continue
        connections = [field for field in fields[1:] if "=" not in field]
        inner_ports, _ = subcircuit(text, connections[-1])
        if len(inner_ports) != len(connections) - 1:
            raise BenchError(f"{cell}: {fields[0]} has {len(connections) - 1} nets for {connections[-1]}'s "
                             f"{len(inner_ports)} ports")
        inner = dict(zip(inner_ports, map(name, connections[:-1])))
        devices += flat_devices(text, connections[-1], inner, f"{path}{fields[0]}.")
    return devices


def port_loads(text, cell, port):
    """A subcircuit of CELL's devices gated by PORT, however deep, so that the net it loads sees their gate
    charge and nothing else.

    A terminal on a rail or on the port stays there. A terminal on a net that reaches a gate or leaves
    the cell is a logic node, which swings against the port when the port switches it: it goes to an
    ideal inverted copy of the port, so that the gate-drain charge counts twice, as the Miller effect
    has it. A terminal on a node inside a stack goes to the device's own rail.
    """
    ports, _ = subcircuit(text, cell)
    devices = flat_devices(text, cell)
    rails = {"vdd", "vss"}
    logic = {gate for _, _, gate, _, _, _ in devices} | set(ports)
    loads = []
    for name, drain, gate, source, body, model in devices:
        if gate != port:
            continue
        rail = "vss" if "nfet" in model else "vdd"

        def node(net):
            if net in rails:
                return net
            if net == port:
                return "in"
            return "in_b" if net in logic else rail
        loads.append(f"{name.replace('.', '_')} {node(drain)} in {node(source)} {node(body)} {model}")
    if not loads:
        raise BenchError(f"{cell} has no device gated by {port}")
    inverse = ["ein_b in_b vss vdd in 1"] if any(" in_b " in load for load in loads) else []
    return "\n".join([f".subckt ring_load_{cell}_{port} vdd vss in", *inverse, *loads, ".ends"])


def load_cells(text=None):
    """The load subcircuits of every cell and port in LOADS."""
    text = netlist_text() if text is None else text
    needed = sorted({(cell, port) for loads in LOADS.values() for cell, port, _ in loads})
    return "\n".join(port_loads(text, cell, port) for cell, port in needed)


def deck(title, rails=None):
    vdd = ngspice.corner()["vdd"]
    loads = []
    for net, cells in LOADS.items():
        for cell, port, count in cells:
            loads += [f"xload_{net}_{cell}_{n} vdd 0 {net} ring_load_{cell}_{port}" for n in range(count)]
    codes = [f"v{net} {net} 0 dc 0 external" for net in code_nets()]
    ports = {ring: " ".join([*(f"b{ring[0]}{i}" for i in range(BAND_BITS)),
                             *(f"t{ring[0]}{i}" for i in range(SLOW_BITS if ring == "slow" else FAST_BITS))])
             for ring in RINGS}
    state = power_up_state(rails=rails)
    return f"""* {title}
{ngspice.includes()}
{load_cells()}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
* reference through the reference buffer from 50 ohm, as in the whole TDC's decks
vref ref_source 0 dc 0 external
rref ref_source ref_in 50
xrefbuf vdd 0 ref_in ref_clk refbuf
cwire_ref ref_clk 0 20f
xfbbuf vdd 0 0 fb_clk refbuf
cwire_fb fb_clk 0 20f
vtdc_en tdc_en 0 0
vtrim trim 0 dc 0 external
vcaught caught 0 0
vfinish finish 0 dc 0 external
{chr(10).join(codes)}
xcontrol vdd 0 tdc_en trim ref_clk fb_clk caught en_s en_s_b en_f en_f_b clr_catch sign done phase_clk tdc_control
xslow vdd 0 vbn en_s en_s_b {ports['slow']} sq0 sq1 sq2 gro_slow
xfast vdd 0 vbn en_f en_f_b {ports['fast']} fq0 fq1 fq2 gro_fast
* the plane's, phase latches' and counters' input devices on every phase
{chr(10).join(loads)}
.ic {state}
.option method=trap klu
.end
"""


def code_nets():
    return ([f"bs{i}" for i in range(BAND_BITS)] + [f"ts{i}" for i in range(SLOW_BITS)]
            + [f"bf{i}" for i in range(BAND_BITS)] + [f"tf{i}" for i in range(FAST_BITS)])


def code_levels(setting):
    vdd = ngspice.corner()["vdd"]
    (slow_band, slow), (fast_band, fast) = setting["slow"], setting["fast"]
    levels = {f"bs{i}": slow_band >> i & 1 for i in range(BAND_BITS)}
    levels.update({f"ts{i}": slow >> i & 1 for i in range(SLOW_BITS)})
    levels.update({f"bf{i}": fast_band >> i & 1 for i in range(BAND_BITS)})
    levels.update({f"tf{i}": fast >> i & 1 for i in range(FAST_BITS)})
    return {net: vdd * bit for net, bit in levels.items()}


def power_up_state(prefix="", control="xcontrol", rails=None):
    """.ic terms of the power-up state: rings and their copies at (vdd, 0, vdd), the trim window closed and the sign latch cleared. RAILS, as
    {ring: {node: level}}, starts the rails and replica gates elsewhere."""
    vdd = ngspice.corner()["vdd"]
    terms = []
    for ring in RINGS:
        terms += [f"v({prefix}x{ring}.{node})={level}" for node, level in zip(("a", "b", "c", "da", "db", "dc"), (vdd, 0, vdd) * 2)]
        levels = rails[ring] if rails else {}
        terms += [f"v({prefix}x{ring}.{node})={level:.4f}" for node, level in sorted(levels.items())]
    terms += [f"v({prefix}{control}.w_b)={vdd}", f"v({prefix}sign)=0", f"v({prefix}{control}.sign_b)={vdd}"]
    return " ".join(terms)


class Level:
    """A source level that ramps linearly to each new value from the time it is given."""

    def __init__(self, value=0.0, ramp=EDGE):
        self.moves = [(0.0, value, value)]
        self.ramp = ramp

    def set(self, at, value):
        start = self(at)
        self.moves.append((at, start, value))

    def __call__(self, time):
        for at, start, value in reversed(self.moves):
            if time >= at:
                if time >= at + self.ramp:
                    return value
                return start + (value - start) * (time - at) / self.ramp
        return self.moves[0][1]

    def moving(self, time, margin=0.1e-9):
        return any(at - margin <= time <= at + self.ramp + margin for at, _, _ in self.moves[1:])


class Session:
    """The windows of one trim run in one transient; SEARCH is a generator that yields (setting, tolerance)
    pairs and is sent each window's result."""

    def __init__(self, search, log=None, length=None, running_step=RUNNING_STEP):
        self.search = search
        self.length = length
        self.running_step = running_step
        self.log = log
        self.vdd = ngspice.corner()["vdd"]
        self.reference = Level()
        self.trim = Level()
        self.codes = {net: Level(ramp=CODE_RAMP) for net in code_nets()}
        self.time = []
        self.waves = {name: [] for name in self.vectors()}
        self.windows = []
        self.state = "power-up"
        self.window = None
        self.outcome = None
        self.last = None
        first, tolerance = next(search)
        for net, level in code_levels(first).items():
            self.codes[net] = Level(level, CODE_RAMP)
        self.request(first, tolerance, at=POWER_UP)

    @staticmethod
    def vectors():
        names = [phase for ring in RINGS for phase in PHASES[ring]] + ["en_s", "en_f"]
        return names + [f"x{ring}.{node}" for ring in RINGS for node in RAIL_NODES + MIRROR_NODES]

    def request(self, setting, tolerance, at):
        """Set SETTING's codes from AT and open a window after them."""
        for net, level in code_levels(setting).items():
            self.codes[net].set(at, level)
        opening = at + CODE_RAMP + NEXT_OPEN
        self.trim.set(opening - TRIM_LEAD, self.vdd)
        self.trim.set(opening + TRIM_HOLD, 0.0)
        self.reference.set(opening, self.vdd)
        self.reference.set(opening + REFERENCE_HIGH, 0.0)
        self.window = {"setting": setting, "tolerance": tolerance, "open": opening, "edges": {r: [] for r in RINGS},
                       "length": self.length,
                       "close": None, "frozen": None, "index": len(self.windows)}
        self.state = "waiting"

    def sources(self):
        sources = {"vref": self.reference, "vtrim": self.trim}
        sources.update({f"v{net}": level for net, level in self.codes.items()})
        return sources

    def max_step(self, time):
        moving = self.reference.moving(time) or self.trim.moving(time)
        moving = moving or any(level.moving(time) for level in self.codes.values())
        running = self.state in ("running", "closing") or (
            self.state == "waiting" and time >= self.window["open"] - 0.1e-9)
        return self.running_step if running or moving else FROZEN_STEP

    def point(self, time, values):
        values = {name: values[f"v({name})" if f"v({name})" in values else name] for name in self.waves}
        if self.last is not None:
            previous_time, previous = self.last
            half = 0.5 * self.vdd
            for ring in RINGS:
                for phase in PHASES[ring]:
                    v0, v1 = previous[phase], values[phase]
                    if v0 < half <= v1 and self.window is not None and self.state in ("running", "closing", "waiting"):
                        crossing = previous_time + (half - v0) * (time - previous_time) / (v1 - v0)
                        if crossing >= self.window["open"]:
                            self.window["edges"][ring].append(crossing)
        self.last = (time, values)
        self.time.append(time)
        for name, value in values.items():
            self.waves[name].append(value)
        self.advance(time, values)

    def advance(self, time, values):
        window = self.window
        if self.state == "waiting" and time >= window["open"]:
            self.state = "running"
        elif self.state == "running":
            if window["length"] is not None:
                done = time >= window["open"] + window["length"] and self.settled(window, time, force=True) is not None
            else:
                done = self.settled(window, time)
            if done:
                window["close"] = time + CLOSE_DELAY
                self.reference.set(window["close"], self.vdd)
                self.reference.set(window["close"] + REFERENCE_HIGH, 0.0)
                self.state = "closing"
            elif time - window["open"] > LONGEST_WINDOW:
                moved = max(window.get("moved", {0: np.inf}).values())
                raise BenchError(f"the ring delays still moved {moved * 100:.3f} % between the last spans "
                                 f"after {LONGEST_WINDOW * 1e9:.0f} ns at {describe(window['setting'])}")
        elif self.state == "closing" and time > window["close"]:
            if max(values["en_s"], values["en_f"]) < 0.1 * self.vdd:
                window["frozen"] = time
                self.state = "frozen"
        elif self.state == "frozen" and time >= window["frozen"] + FROZEN_WAIT:
            result = self.measure(window)
            self.windows.append(result)
            try:
                setting, tolerance = self.search.send(result)
            except StopIteration as stop:
                self.outcome = stop.value
                self.state = "done"
                self.run.finished = True
                return
            self.request(setting, tolerance, time)

    def settled(self, window, time, force=False):
        """Both rings measured over two spans of SPAN_LAPS laps after their settle time, the last two agreeing
        within the window's tolerance. FORCE takes the spans whatever they agree to."""
        span = 3 * SPAN_LAPS
        count = sum(len(found) for found in window["edges"].values())
        if window.get("checked") == count and not force:
            return False
        window["checked"] = count
        moved = {}
        for ring in RINGS:
            found = np.array(window["edges"][ring])
            if found.size == 0:
                return False
            found = found[found >= found[0] + SETTLE]
            if found.size < 2 * span + 1 or found.size % 3:
                return None if force else False
            last, before = ring_delay(found[-span:]), ring_delay(found[-2 * span:-span])
            moved[ring] = abs(last / before - 1)
        window["moved"] = moved
        if force:
            return True
        limit = HOLD_RATES.get(window["tolerance"], np.inf)
        if np.isfinite(limit):
            rates = self.hold_rates(time)
            window["hold_rates"] = rates
            if max(rates.values()) > limit:
                return False
        return max(moved.values()) <= window["tolerance"]

    def hold_rates(self, time):
        """Each replica gate's rate of change over the last slow span."""
        times = np.array(self.time[-4000:])
        inside = times >= time - 3 * SPAN_LAPS * 2 * TAU_SLOW
        rates = {}
        for ring in RINGS:
            gate = np.array(self.waves[f"x{ring}.g"][-4000:])[inside]
            rates[ring] = abs(np.polyfit(times[inside], gate, 1)[0]) if inside.sum() > 2 else np.inf
        return rates

    def measure(self, window):
        time = np.array(self.time)
        waves = {name: np.array(values) for name, values in self.waves.items()}
        close = window["close"]
        result = {"setting": window["setting"], "codes": (*window["setting"]["slow"], *window["setting"]["fast"]),
                  "open": window["open"], "close": close, "moved": window["moved"], "rails": {}}
        span = 3 * SPAN_LAPS
        frozen = (time >= window["frozen"]) & (time <= window["frozen"] + FROZEN_WAIT)
        for ring in RINGS:
            found = np.array(window["edges"][ring])
            found = found[found <= close]
            settled = found[found >= found[0] + SETTLE]
            settled = settled[:settled.size - settled.size % 3]
            result[ring] = ring_delay(settled[-span:])
            result[f"{ring}_edges"] = found - found[0]
            result[f"{ring}_start"] = float(found[0])
            # the phase that rises first, since a window starts wherever the last one froze the ring
            firsts = [np.concatenate([rises[rises >= window["open"]], [np.inf]])[0] for rises in
                      (edges(time, waves[phase], 0.5 * self.vdd, "rise") for phase in PHASES[ring])]
            result.setdefault("first_phases", {})[ring] = int(np.argmin(firsts))
            lap = (time >= close - 6 * result[ring]) & (time < close)
            rail = {node: float(waves[f"x{ring}.{node}"][lap].mean()) for node in RAIL_NODES}
            result["rails"][ring] = {"running": rail, "frozen": {node: float(waves[f"x{ring}.{node}"][frozen].mean())
                                                                 for node in RAIL_NODES}}
            inside = (time >= found[0] + SETTLE) & (time <= close)
            rises, highs = [], []
            for phase in PHASES[ring]:
                wave = waves[phase][inside]
                rises += list(rise_times(time[inside], wave, 0.1 * self.vdd, 0.9 * self.vdd))
                up = edges(time[inside], wave, 0.5 * self.vdd, "rise")
                down = edges(time[inside], wave, 0.5 * self.vdd, "fall")
                highs += [down[down > u][0] - u for u in up if np.any(down > u)]
            result[f"{ring}_edge_time"] = max(rises) if rises else np.nan
            result[f"{ring}_high"] = (min(highs), max(highs)) if highs else (np.nan, np.nan)
        result["length"] = close - window["open"]
        result["points"] = len(self.time)
        last = time >= close - 0.5e-9
        mirrors = {ring: {node: float(waves[f"x{ring}.{node}"][last].mean()) for node in MIRROR_NODES} for ring in RINGS}
        result["mirrors"] = mirrors
        if self.log:
            rails = result["rails"]
            print(f"# window {window['index']} {describe(window['setting'])}: tau_s {result['slow'] * 1e12:.3f} ps, "
                  f"tau_f {result['fast'] * 1e12:.3f} ps, ratio {result['slow'] / result['fast']:.5f}, "
                  f"{result['length'] * 1e9:.1f} ns, {result['points']} points, cpu {ngspice.cpu_seconds():.0f} s, spans apart {max(window['moved'].values()) * 100:.4f} %, "
                  f"rails {rails['slow']['running']['vt'] * 1e3:.1f} and {rails['fast']['running']['vt'] * 1e3:.1f} mV "
                  f"running, {rails['slow']['frozen']['vt'] * 1e3:.1f} and {rails['fast']['frozen']['vt'] * 1e3:.1f} mV "
                  f"frozen, replica gates {rails['slow']['frozen']['g'] * 1e3:.1f} and {rails['fast']['frozen']['g'] * 1e3:.1f} mV, "
                  f"mirror diodes {mirrors['slow']['pd'] * 1e3:.1f} and {mirrors['fast']['pd'] * 1e3:.1f} mV",
                  file=self.log, flush=True)
        return result


def describe(setting):
    return "({}, {}, {}, {})".format(*setting["slow"], *setting["fast"])


def search(log=None, floor=None):
    """Bands and codes for tau_s within 1 % of 90 ps and tau_s / tau_f = k / (k - 1) within 0.05 %.

    The first window runs both rings at full code, which gives the speed floor and the full-code edge
    count and charges the holds from power-up at full code's current, and the second at the codes that
    CORNER_START gives for the corner (elsewhere near the middle of band 1). Later windows take each
    ring's band and code from its two tries nearest the target, and the fast target follows the latest
    slow delay. These windows close once their delays hold to COARSE, while the holds still move, and
    none run where the corner's start reads within NEAR of both targets.
    The search goes on with settled windows: the codes found, the slow code again (twice at most) if it
    has moved off its target, and a bracket of the fast code and the next one up, moved on the pair's
    own slope while both lie on one side. The chosen codes run again, and a miss there takes the
    bracket afresh. The search ends at its first settled window on both targets, whose state the whole
    TDC's decks start from, or else at the last bracket's codes once SETTLED_ROUNDS rounds have run.
    """
    tried = {"slow": [], "fast": []}
    windows = {}
    settings_run = set()
    last = [None]

    def run(setting, tolerance=FINE):
        key = (*setting["slow"], *setting["fast"])
        if key not in windows or windows[key]["tolerance"] > tolerance:
            found = yield (dict(setting), tolerance)
            found["tolerance"] = tolerance
            windows[key] = found
            settings_run.add(key)
            last[0] = key
            tried["slow"].append((setting["slow"], found["slow"], tolerance))
            tried["fast"].append((setting["fast"], found["fast"], tolerance))
            # a settled window on target ends the search, since a window run again at one setting can read
            # a little apart (the holds, the rings' restart), so a bracket chosen from two can miss then
            if tolerance <= FINE and abs(found["slow"] / TAU_SLOW - 1) <= SLOW_TOLERANCE and \
                    abs(found["slow"] / found["fast"] / RATIO - 1) <= RATIO_TOLERANCE:
                raise Trimmed(key)
        return windows[key]

    def tries(ring, tolerance=FLOOR):
        return [(s, tau) for s, tau, t in tried[ring] if t <= tolerance]

    def settled(ring):
        return {s for s, _, t in tried[ring] if t <= FINE}

    def slow_off(tau, setting):
        """The slow ring lies over half its tolerance off, and the next code towards the target has not
        already settled farther off or past the target, since a slow code step is 1 to 1.3 % at tt."""
        error = tau / TAU_SLOW - 1
        if abs(error) <= 0.5 * SLOW_TOLERANCE:
            return False
        band, code = setting
        toward = (band, code + (1 if error > 0 else -1))
        other = [found / TAU_SLOW - 1 for s, found, t in tried["slow"] if s == toward and t <= FINE]
        kept = other and (abs(other[-1]) >= abs(error) or other[-1] * error < 0)
        return not (abs(error) <= SLOW_TOLERANCE and kept)

    def dac_step(setting):
        """The fast ring's relative delay step a code in SETTING's band, from the settled windows at the two
        nearest codes with a code between them."""
        band, code = setting
        delays = {s[1]: tau for s, tau, t in tried["fast"] if t <= FINE and s[0] == band}
        pairs = [(low, high) for low, high in zip(sorted(delays), sorted(delays)[1:])]
        if not pairs:
            return float("nan")
        low, high = min(pairs, key=lambda pair: (pair[1] - pair[0], abs(pair[0] - code)))
        return abs(delays[low] / delays[high] - 1) / (high - low)

    def settled_first(ring):
        """Every setting tried, each with its settled delay where it has one and otherwise its early delay
        scaled by settled over early at the latest setting that has both."""
        settled = {s: tau for s, tau, t in tried[ring] if t <= FINE}
        early = {s: tau for s, tau, t in tried[ring] if t > FINE}
        both = [s for s, _, t in tried[ring] if t <= FINE and s in early]
        scale = settled[both[-1]] / early[both[-1]] if both else 1.0
        found = {s: tau * scale for s, tau in early.items()}
        found.update(settled)
        return list(found.items())

    if floor is None:
        floor = yield from run(FULL, FLOOR)
    else:
        key = (*FULL["slow"], *FULL["fast"])
        windows[key] = dict(floor, tolerance=FLOOR)
        settings_run.add(key)
        for ring in RINGS:
            tried[ring].append((FULL[ring], floor[ring], FLOOR))
    start = CORNER_START.get(ngspice.corner()["name"])
    first = yield from run(start or START, COARSE)
    setting = dict(start or START)
    # a corner's start that reads near both targets goes on to the settled windows, since two coarse
    # tries close to the target extrapolate the DAC badly
    near = start is not None and abs(first["slow"] / TAU_SLOW - 1) <= NEAR and abs(
        first["slow"] / first["fast"] / RATIO - 1) <= NEAR
    for _ in range(0 if near else TRIM_RUNS - 2):
        slow_now = min(tries("slow"), key=lambda x: abs(x[1] - TAU_SLOW))
        slow_done = abs(slow_now[1] / TAU_SLOW - 1) <= 0.5 * SLOW_TOLERANCE
        setting["slow"] = slow_now[0] if slow_done else predict("slow", tries("slow"), TAU_SLOW,
                                                                  slow_now[0][0])
        # a prediction already tried, where the DAC's step there is not what the model takes, moves
        # one code towards the target
        again = [tau for s, tau in tries("slow") if s == setting["slow"]]
        if not slow_done and again:
            band, code = setting["slow"]
            code += 1 if again[-1] > TAU_SLOW else -1
            setting["slow"] = (band, min(max(code, 0), (1 << SLOW_BITS) - 1))
        slow_tau = slow_now[1] if slow_done else TAU_SLOW
        fast_now = min(tries("fast"), key=lambda x: abs(x[1] - slow_tau / RATIO))
        setting["fast"] = predict("fast", tries("fast"), slow_tau / RATIO, fast_now[0][0])
        found = yield from run(setting, COARSE)
        if slow_done and abs(found["slow"] / found["fast"] / RATIO - 1) <= 4 * RATIO_TOLERANCE:
            break
    slow_best = min(tries("slow"), key=lambda x: abs(x[1] - TAU_SLOW))
    if setting["slow"] != slow_best[0]:
        setting["slow"] = slow_best[0]
        setting["fast"] = predict("fast", tries("fast"), slow_best[1] / RATIO, setting["fast"][0])

    # settled windows: the slow code moved while its delay is off by more than half its tolerance,
    # then the bracket, the code and the next one up, moved on the pair's slope while both lie on one side
    top = (1 << FAST_BITS) - 1
    rounds = slow_moves = 0
    chosen = None
    try:
        while rounds < SETTLED_ROUNDS:
            found = yield from run(setting, FINE)
            if slow_off(found["slow"], setting["slow"]) and slow_moves < SLOW_MOVES:
                # a move of the slow code takes no bracket round, so that the last round's bracket is the
                # one that the chosen slow code ran with
                slow_moves += 1
                slow = predict("slow", settled_first("slow"), TAU_SLOW, setting["slow"][0], settled("slow"))
                if slow == setting["slow"]:
                    # the early windows' curve puts the target at the code just settled off it
                    band, code = slow
                    code += 1 if found["slow"] > TAU_SLOW else -1
                    slow = (band, min(max(code, 0), (1 << SLOW_BITS) - 1))
                setting["slow"] = slow
                # the slow code moves towards its target, so the fast one aims at that target's ratio
                setting["fast"] = predict("fast", settled_first("fast"), TAU_SLOW / RATIO, setting["fast"][0],
                                          settled("fast"))
                continue
            rounds += 1
            band, code = setting["fast"]

            def error(fast_code):
                found = yield from run({"slow": setting["slow"], "fast": (band, fast_code)}, FINE)
                return found["slow"] / found["fast"] / RATIO - 1

            low = min(code, top - 1)
            for _ in range(BRACKET_STEPS):
                below, above = (yield from error(low)), (yield from error(low + 1))
                if (below > 0) != (above > 0) or (below > 0 and low == 0) or (below < 0 and low + 1 == top):
                    break
                # where the pair's slope puts the zero, at least a code on and at most BRACKET_JUMP
                slope = above - below
                move = math.floor(-below / slope) if slope > 0.1 * RATIO_TOLERANCE else (-1 if below > 0 else 1)
                move = max(-BRACKET_JUMP, min(move, -1)) if below > 0 else max(1, min(move, BRACKET_JUMP))
                low = min(max(low + move, 0), top - 1)
            errors = {}
            for fast_code in (low, low + 1):
                errors[fast_code] = yield from error(fast_code)
            at_end = low in (0, top - 1) and (errors[low] > 0) == (errors[low + 1] > 0)
            if at_end and min(map(abs, errors.values())) > RATIO_TOLERANCE:
                # the band ends short of the target: predict again over every band
                elsewhere = predict("fast", settled_first("fast"), found["slow"] / RATIO, trusted=settled("fast"))
                if elsewhere[0] != band:
                    setting["fast"] = elsewhere
                    continue
            if (errors[low] > 0) != (errors[low + 1] > 0) or low in (0, top - 1):
                fast = min(errors, key=lambda c: abs(errors[c]))
                chosen = {"slow": setting["slow"], "fast": (band, fast)}
                key = (*chosen["slow"], *chosen["fast"])
                if last[0] != key:
                    # the whole TDC starts from the holds that these codes leave
                    windows.pop(key, None)
                    yield from run(chosen, FINE)
                # a window on target has ended the search, so the chosen code missed when run again, and the
                # bracket is taken afresh
                for other in [k for k in windows if k != key]:
                    del windows[other]
                setting["fast"] = chosen["fast"]
                continue
            slope = errors[low + 1] - errors[low]
            if slope > 0.1 * RATIO_TOLERANCE:
                # the bracket's own step, since the band's settled delays are the ones to trust
                code = low - round(errors[low] / slope)
                setting["fast"] = (band, min(max(code, 2), top - 2))
            else:
                # a code step that barely moves the settled delay: predict again over every band
                setting["fast"] = predict("fast", settled_first("fast"), found["slow"] / RATIO, trusted=settled("fast"))
    except Trimmed as trimmed:
        chosen = {"slow": trimmed.args[0][:2], "fast": trimmed.args[0][2:]}
    if chosen is None:
        raise BenchError(f"no settled bracket of the fast code in {SETTLED_ROUNDS} rounds")
    best = windows[(*chosen["slow"], *chosen["fast"])]
    return {"best": best, "floor": floor, "dac_step": dac_step(chosen["fast"]), "tried": len(settings_run)}


def simulate(session, title, name, started, rails=None):
    """Runs SESSION's windows in one transient of the small deck; returns the run."""
    run = ngshared.Run(deck(title, rails), name, {**session.sources(), "vfinish": None}, session.point,
                       session.max_step)
    session.run = run
    try:
        run.run(f"tran {RUNNING_STEP:.3e} {STOP:.4e} 0 {FROZEN_STEP:.3e}",
                [f"v({name})" for name in session.vectors()] + ["v(finish)"])
    except (BenchError, ngspice.SimulationError) as error:
        if os.environ.get("RING_TRIM_DUMP"):
            np.savez(os.environ["RING_TRIM_DUMP"], time=np.array(session.time),
                     **{name.replace(".", "_"): np.array(values) for name, values in session.waves.items()})
        error.windows = session.windows
        error.cpu_s = ngspice.cpu_seconds() - started
        raise
    if session.outcome is None:
        raise BenchError(f"{name} did not end within {STOP * 1e6:.1f} µs of simulated time")
    return run


def window_at(setting, rails, running_step, length, name, log=None):
    """One window of LENGTH at SETTING from the rails and holds RAILS, with the rings' step held to
    RUNNING_STEP."""
    def one():
        found = yield (setting, 1.0)
        return {"best": found}

    session = Session(one(), log, length=length, running_step=running_step)
    simulate(session, f"ring window at {describe(setting)}, {running_step * 1e12:g} ps step", name,
             ngspice.cpu_seconds(), rails)
    return session.windows[0]


def floor_window(log=None):
    """The full-code window alone, from power-up: the speed floor and the full-code edge count."""
    def full():
        found = yield (dict(FULL), FLOOR)
        return {"best": found}

    session = Session(full(), log)
    simulate(session, "ring floor at full code", "ring_floor", ngspice.cpu_seconds())
    return session.windows[0]


def step_check(log=None):
    """The ring ratio at the trimmed codes with the trim's step against a 1 ps step, both windows started
    from the trim's end state."""
    result = trim(log)
    setting = result["window"]["setting"]
    found = {step: window_at(setting, result["rails"], step, STEP_CHECK_WINDOW, f"ring_step_{step * 1e12:g}ps", log)
             for step in (RUNNING_STEP, FINE_STEP)}
    ratio = {step: window["slow"] / window["fast"] / RATIO - 1 for step, window in found.items()}
    return {
        "codes": result["codes"], "trim_ratio_error": result["ratio_error"], "trim_cpu_s": result["cpu_s"],
        "ratio_error": ratio[RUNNING_STEP], "ratio_error_fine": ratio[FINE_STEP],
        "slow_apart": found[RUNNING_STEP]["slow"] / found[FINE_STEP]["slow"] - 1,
        "fast_apart": found[RUNNING_STEP]["fast"] / found[FINE_STEP]["fast"] - 1,
        "tau_slow_fine": found[FINE_STEP]["slow"], "tau_fast_fine": found[FINE_STEP]["fast"],
    }


def bracket_check(log=None):
    """The fast DAC's step at the trimmed codes: settled windows at the trimmed fast code and the next one,
    each run twice in turn from the trim's end state, so that the step and the spread of windows at one
    setting come from the same run."""
    result = trim(log)
    setting = result["window"]["setting"]
    band, code = setting["fast"]
    other = code + 1 if code < (1 << FAST_BITS) - 1 else code - 1
    order = [code, other, code, other]

    def walk():
        found = []
        for fast in order:
            window = yield ({"slow": setting["slow"], "fast": (band, fast)}, FINE)
            found.append(window)
        return {"best": found}

    session = Session(walk(), log)
    simulate(session, f"fast DAC step at {describe(setting)}", "ring_bracket", ngspice.cpu_seconds(),
             result["rails"])
    windows = session.outcome["best"]
    fast = {c: [w["fast"] for w, o in zip(windows, order) if o == c] for c in (code, other)}
    steps = [abs(low / high - 1) for low, high in zip(fast[min(code, other)], fast[max(code, other)])]
    return {
        "codes": result["codes"], "trim_cpu_s": result["cpu_s"], "other": other,
        "ratios": [w["slow"] / w["fast"] / RATIO - 1 for w in windows],
        "steps": steps,
        "repeat": max(abs(values[1] / values[0] - 1) for values in fast.values()),
    }


def trim(log=None):
    """The trim on the small deck: codes, delays, step, full-code edge count, the rails and holds that a
    whole-TDC deck starts from, the windows run, and the trim's CPU seconds.

    Raises BenchError where the rings miss the trim's targets; the figures measured up to there are in
    the exception's RESULT attribute.
    """
    started = ngspice.cpu_seconds()
    rails = CORNER_RAILS.get(ngspice.corner()["name"])
    alone = floor_window(log) if rails else None
    session = Session(search(log, alone), log)
    run = simulate(session, "ring trim: rings, phase buffers, tdc_control and bias", "ring_trim", started, rails)
    outcome = session.outcome
    best, floor = outcome["best"], outcome["floor"]
    result = {
        "codes": best["codes"], "tau_slow": best["slow"], "tau_fast": best["fast"],
        "ratio_error": best["slow"] / best["fast"] / RATIO - 1,
        "step": 2 * (best["slow"] - best["fast"]),
        "full_code_edges": int(REFERENCE_PERIOD // (2 * floor["slow"])),
        "floor": {ring: floor[ring] for ring in RINGS},
        "rails": {ring: dict(best["rails"][ring]["frozen"]) for ring in RINGS},
        "window": best, "windows": len(session.windows) + (alone is not None), "settings": outcome["tried"],
        "dac_step": outcome["dac_step"], "points": run.points,
        "simulated_s": (session.time[-1] if session.time else 0.0) + (alone["close"] if alone else 0.0),
        "cpu_s": ngspice.cpu_seconds() - started,
    }
    if abs(result["tau_slow"] / TAU_SLOW - 1) > SLOW_TOLERANCE:
        error = BenchError(f"slow ring trims only to {result['tau_slow'] * 1e12:.2f} ps")
        error.result = result
        raise error
    if abs(result["ratio_error"]) > RATIO_TOLERANCE:
        error = BenchError(f"ring ratio trims only to {best['slow'] / best['fast']:.5f} against {RATIO:.5f}")
        error.result = result
        raise error
    return result


def main():
    if "--bracket" in sys.argv[1:]:
        try:
            found = bracket_check(log=sys.stderr)
        except (BenchError, ngspice.SimulationError) as error:
            print(f"fast DAC step check failed: {error}")
            print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
            return 1
        print("trim_slow_band = {}\ntrim_slow = {}\ntrim_fast_band = {}\ntrim_fast = {}".format(*found["codes"]))
        print(f"bracket_other_fast = {found['other']}")
        for index, ratio in enumerate(found["ratios"]):
            print(f"bracket_ratio_error_{index}_pct = {100 * ratio:.4f}")
        for index, step in enumerate(found["steps"]):
            print(f"bracket_step_{index}_pct = {100 * step:.4f}")
        print(f"bracket_repeat_pct = {100 * found['repeat']:.4f}")
        print(f"trim_cpu_s = {found['trim_cpu_s']:.1f}")
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
        return 0
    if "--step" in sys.argv[1:]:
        try:
            found = step_check(log=sys.stderr)
        except (BenchError, ngspice.SimulationError) as error:
            print(f"ring step check failed: {error}")
            print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
            return 1
        print("trim_slow_band = {}\ntrim_slow = {}\ntrim_fast_band = {}\ntrim_fast = {}".format(*found["codes"]))
        print(f"trim_ratio_error_pct = {100 * found['trim_ratio_error']:.4f}")
        print(f"ratio_error_{RUNNING_STEP * 1e12:g}ps_pct = {100 * found['ratio_error']:.4f}")
        print(f"ratio_error_{FINE_STEP * 1e12:g}ps_pct = {100 * found['ratio_error_fine']:.4f}")
        print(f"ratio_apart_pct = {100 * (found['ratio_error'] - found['ratio_error_fine']):.4f}")
        print(f"slow_apart_pct = {100 * found['slow_apart']:.4f}")
        print(f"fast_apart_pct = {100 * found['fast_apart']:.4f}")
        print(f"trim_cpu_s = {found['trim_cpu_s']:.1f}")
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
        return 0
    try:
        result = trim(log=sys.stderr)
    except (BenchError, ngspice.SimulationError) as error:
        print(f"ring trim failed: {error}")
        print(f"cpu_s = {getattr(error, 'cpu_s', ngspice.cpu_seconds()):.1f}")
        return 1
    print("trim_slow_band = {}\ntrim_slow = {}\ntrim_fast_band = {}\ntrim_fast = {}".format(*result["codes"]))
    print(f"tau_slow_ps = {result['tau_slow'] * 1e12:.3f}")
    print(f"tau_fast_ps = {result['tau_fast'] * 1e12:.3f}")
    print(f"ratio_error_pct = {100 * result['ratio_error']:.4f}")
    print(f"full_code_edges = {result['full_code_edges']}")
    print(f"windows = {result['windows']}")
    for ring, levels in result["rails"].items():
        print(f"# {ring} rail and replica gate frozen at the end: " + ", ".join(
            f"{node} {level * 1e3:.1f} mV" for node, level in sorted(levels.items())))
    print(f"cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
