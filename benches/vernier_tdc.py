#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


import arbiter  # noqa: E402
import ngshared  # noqa: E402
import ngspice  # noqa: E402
import plane_walk  # noqa: E402
import ring_trim  # noqa: E402
from ring_trim import mirror_current, predict, ring_delay, settings  # noqa: E402,F401
from tdc import feedback_driver, pulse_train  # noqa: E402
from model import tdc_linearity, vernier_code  # noqa: E402
from model.measure import MeasureError, edges, rise_times  # noqa: E402
from model.vernier_code import K, Decoder  # noqa: E402

TAU_SLOW = 90e-12
STEP_NOMINAL = 2 * TAU_SLOW / K
RATIO = K / (K - 1)
SLOW_BITS = 6
FAST_BITS = 8
BAND_BITS = 2
EDGE = 50e-12
REFERENCE_PERIOD = 10e-9
SAMPLE_DELAY = 0.5 * REFERENCE_PERIOD
# the loop's target reading, in steps
LOCK_STEPS = 8

# trim-mode window of the whole TDC at the trimmed codes, opened by one ref_clk edge: the rings start
# 0.55 ns (tt) to 1 ns (ss_hot) after it, and each is measured from 1.5 ns after its own first edge.
# After a freeze the rings restart with their ratio some 0.3 % high, and the holds take 15 to 20 ns at
# tt to return to their running levels, so the window runs 30 ns and its last span is compared with the
# trim's settled one; its first span is kept as the ratio that a restart gives
TRIM_OPEN = 1.0e-9
TRIM_WINDOW = 30e-9
TRIM_SETTLE = 1.5e-9
SPAN_EDGES = 3 * ring_trim.SPAN_LAPS
# counters are cleared while the rings are frozen at power-up
CLEAR_UNTIL = 0.3e-9
CLEAR_READ = 0.55e-9
SLOW_TOLERANCE = ring_trim.SLOW_TOLERANCE
RATIO_TOLERANCE = ring_trim.RATIO_TOLERANCE
# time step: 50 steps a slow lap while a ring runs or a clock moves, the step d_cosim tolerates while
# both rings are frozen
RUNNING_STEP = ring_trim.RUNNING_STEP
FROZEN_STEP = ring_trim.FROZEN_STEP
# freeze sweep: trim-mode windows 520 ps long move each freeze 20 ps back on the slow ring's 540 ps lap and
# 25 ps on along the fast ring's 495 ps lap, so 28 of them leave no gap over 20 ps on either
FREEZE_WINDOW = 520e-12
FREEZE_COUNT = 28
# the rings stop about 0.85 ns (tt) after the closing source edge and the counters settle within 1 ns of
# their last edge at ss_hot, so each freeze is read 2 ns after its close and the next window opens after it
FREEZE_GAP = 2.4e-9
FREEZE_READ = 2.0e-9
# trim-mode windows: trim rises 0.3 ns ahead of an opening source edge and falls midway to the closing
# one, since the reference buffer delays ref_clk by 170 (ff_cold) to 237 ps (ss_hot); each window edge
# is a 0.3 ns pulse, because the trim latch at ss_hot did not take a 0.2 ns one
TRIM_RISE = 0.3e-9
TRIM_FALL = 0.46e-9
WINDOW_EDGE_HIGH = 0.3e-9

# comparator walk: margins in ps, and the threshold's bisection from +-5 ps to 0.01 ps
COMPARATOR_MARGINS = (1, 0.1, 0.01)
COMPARATOR_RESOLUTION = 1e-14
COMPARATOR_BRACKET = 5e-12
# the rings' power-up state (initial_state()) makes phase 1 of each ring rise first in a trim-mode window
FIRST_PHASES = {"slow": 1, "fast": 1}
# the plane's DNL takes each ring's last 18 laps of the trim window: the first laps follow the restart
# and the code change before the window, whose DAC diode settles for some 100 ns (at tt the fast ring's
# edge gap rose 1 % over its first 48 edges), while a catch three slow windows out needs about 50 edges
SETTLED_EDGES = 54

# least time from a catching edge to its catch latch: about 270 ps at ff_cold, and up to about 570 ps at
# ss_hot, still short of a row's lap plus this
CATCH_LATENCY = 200e-12

CATCH = [f"h{k}" for k in range(9)]
PHASES = ["ps0", "ps1", "ps2", "pf0", "pf1", "pf2"]
COUNTERS = {ring: ([f"l{ring}{i}" for i in range(12)], [f"m{ring}{i}" for i in range(5)],
                   [f"n{ring}{i}" for i in range(5)]) for ring in "sf"}
COUNTER_NETS = [net for ring in "sf" for group in COUNTERS[ring] for net in group]
OUTPUTS = ["done", "sign", *CATCH, *PHASES, *COUNTER_NETS]
RING_PHASES = [f"xtdc.{ring}q{k}" for ring in "sf" for k in range(3)]
CONVERSION_VECTORS = OUTPUTS + ["ref_clk", "fb_clk"] + RING_PHASES
# ring nodes of gro_slow and gro_fast and of their copies, for the power-up state
RING_NODES = ("a", "b", "c", "da", "db", "dc")
# the starved rail and its replica's gate: the logic trims before it
# converts, so every deck starts them where the trim left them, frozen
RAIL_NODES = ("vt", "g")
RAILS = {}
# a slow lap, over which a running rail is averaged
LAP_SPAN = 0.55e-9
RAIL_VECTORS = [f"xtdc.x{ring}.{node}" for ring in ("slow", "fast") for node in RAIL_NODES]


BenchError = ring_trim.BenchError


def is_sample():
    """A mismatch sample runs the trim, the comparator walk and the thresholds alone."""
    return bool(os.environ.get("SIGNOFF_SEED"))


def rails():
    """The rail levels that decks start from: where the latest trim left them, or before any trim the
    power-up solve's."""
    return RAILS


def take_rails(levels):
    """Keeps the trim's frozen rails and holds, {ring: {node: level}}, for every later deck."""
    RAILS.clear()
    RAILS.update({(ring, node): level for ring, nodes in levels.items() for node, level in nodes.items()})


def ports():
    bits = lambda prefix, count: [f"{prefix}{i}" for i in range(count)]  # noqa: E731
    return " ".join(["vdd vss vbn tdc_en trim cnt_clr ref_clk fb_clk", "bs0 bs1", *bits("ts", SLOW_BITS),
                     "bf0 bf1", *bits("tf", FAST_BITS), "sign", *CATCH, *PHASES,
                     *COUNTERS["s"][0], *COUNTERS["s"][1], *COUNTERS["s"][2],
                     *COUNTERS["f"][0], *COUNTERS["f"][1], *COUNTERS["f"][2], "done"])


def code_sources(codes, vdd):
    """Level sources for the bands and trim codes, CODES as (slow band, slow code, fast band, fast code)."""
    slow_band, slow, fast_band, fast = codes
    levels = [(f"bs{i}", slow_band >> i & 1) for i in range(BAND_BITS)]
    levels += [(f"ts{i}", slow >> i & 1) for i in range(SLOW_BITS)]
    levels += [(f"bf{i}", fast_band >> i & 1) for i in range(BAND_BITS)]
    levels += [(f"tf{i}", fast >> i & 1) for i in range(FAST_BITS)]
    return "\n".join(f"v{net} {net} 0 {vdd if bit else 0}" for net, bit in levels)


def deck(title, codes, ref_times, fb_times, trim, stop, vectors, data_file, high=2.5e-9, divider_edge=None,
         max_step=None):
    """The whole TDC's deck; simulate() runs it. STOP, VECTORS and DATA_FILE go with it to simulate();
    MAX_STEP, where given, holds the step to it throughout."""
    vdd = ngspice.corner()["vdd"]
    text = f"""* {title}
{ngspice.includes('spice/tdc_plane.sp', 'spice/vernier_tdc.sp')}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
* reference through the reference buffer from 50 ohm, and the feedback clock
{pulse_train('ref', 'ref_in', ref_times, high, vdd)}
xrefbuf vdd 0 ref_in ref_clk refbuf
{feedback_driver(fb_times, high, vdd, divider_edge)}
* estimated wires to the TDC, as in the loop decks
cwire_ref ref_clk 0 20f
cwire_fb fb_clk 0 20f
vtdc_en tdc_en 0 {0 if trim else vdd}
vtrim trim 0 {vdd if trim else 0}
vcnt_clr cnt_clr 0 pwl(0 {vdd} {CLEAR_UNTIL:.4e} {vdd} {CLEAR_UNTIL + EDGE:.4e} 0)
vfinish finish 0 dc 0 external
{code_sources(codes, vdd)}
xtdc {ports().replace('vss', '0')} vernier_tdc
* power-up state, and the rails and holds where the trim left them
.ic {initial_state()}
.option method=trap klu
.end
"""
    # a falling clock edge starts no ring, and one that comes while a ring runs gets the running step anyway
    return {"text": text, "stop": stop, "vectors": list(vectors), "data": data_file, "max_step": max_step,
            "moves": sorted([*ref_times, *fb_times])}


def simulate(deck_, name, directory=None):
    """Runs a deck() in the shared library and writes its vectors to its data file.

    The step is RUNNING_STEP while either ring's enable is up, within 0.3 ns of a rising clock edge of
    the sources or of a step of the enables, and FROZEN_STEP elsewhere. The run's CPU_AT gives the
    bench's CPU seconds as the run passed each of the deck's MARKS.
    """
    directory = Path(directory or ngspice.workdir())
    moves = np.array(deck_["moves"])
    marks = sorted(deck_.get("marks", ()))
    enables = ("xtdc.en_s", "xtdc.en_f")
    vdd = ngspice.corner()["vdd"]
    state = {"running": True, "changed": 0.0}
    cpu_at = {}
    run = None

    def point(time, values):
        level = max(values.get(f"v({n})", values.get(n, 0.0)) for n in enables)
        running = level > 0.05 * vdd
        if running != state["running"]:
            state["changed"] = time
        state["running"] = running
        while marks and time >= marks[0]:
            cpu_at[marks.pop(0)] = cpu_seconds()
        if time >= deck_["stop"]:
            run.finished = True

    def max_step(time):
        if deck_["max_step"] is not None:
            return deck_["max_step"]
        near = moves.size and np.min(np.abs(moves - time)) < 0.3e-9
        if state["running"] or near or time - state["changed"] < 0.3e-9:
            return RUNNING_STEP
        return FROZEN_STEP

    run = ngshared.Run(deck_["text"], name, {"vfinish": None}, point, max_step, directory)
    saved = [f"v({v})" for v in deck_["vectors"]] + [f"v({n})" for n in enables] + ["v(finish)"]
    run.run(f"tran {RUNNING_STEP:.3e} {deck_['stop'] + 1e-9:.6e} 0 {FROZEN_STEP:.3e}", saved,
            after=[f"wrdata {directory / deck_['data']} {' '.join(f'v({v})' for v in deck_['vectors'])}"])
    run.cpu_at = cpu_at
    return run


def initial_state(instance="xtdc"):
    """The .ic terms of deck() for a TDC instantiated as INSTANCE: its power-up state and the rails and
    holds where the latest trim left them (before any trim, the holds discharged).

    At power-up both rings are frozen at (vdd, 0, vdd), so phase 0 of each ring is high and phases 1
    and 2 are low. Every node that those levels leave bistable gets a level: the edge, sign and catch
    latches cleared, the trim window closed, arbiter (0, 0), whose phases are both high, and the held
    decisions of rows 1 and 2, whose fast phase is low, slow first, and the phase latches holding the
    frozen phases. The counters are cleared by cnt_clr from the start.
    """
    vdd = ngspice.corner()["vdd"]
    top = "" if instance == "xtdc" else f"{instance}."
    state = dict(zip(RING_NODES, (vdd, 0, vdd) * 2))
    terms = [f"v({instance}.x{ring}.{node})={level}" for ring in ("slow", "fast") for node, level in state.items()]
    terms += [f"v({instance}.x{ring}.{node})={level:.4f}" for (ring, node), level in sorted(rails().items())]
    control = f"{instance}.xcontrol"
    terms += [f"v({control}.{node})={level}" for node, level in
              (("w_b", vdd), ("sign_b", vdd), ("a", 0), ("a_b", vdd), ("b", 0), ("b_b", vdd))]
    terms.append(f"v({top}sign)=0")
    plane = f"{instance}.xplane"
    terms += [f"v({plane}.xa00.a)=0", f"v({plane}.xa00.b)={vdd}"]
    terms += [f"v({plane}.xa{row}{column}.{node})={level}" for row in (1, 2) for column in range(3)
              for node, level in (("p", 0), ("q", vdd))]
    terms += [f"v({top}h{k})=0" for k in range(9)] + [f"v({plane}.xcatch.caught_b)={vdd}"]
    frozen = (1, 0, 0, 1, 0, 0)
    for k, (phase, level) in enumerate(zip(PHASES, frozen)):
        latch = f"{instance}.xlatch.l{k}"
        terms += [f"v({top}{phase})={vdd * level}", f"v({latch}_qb)={vdd * (1 - level)}",
                  f"v({latch}_on)={vdd * (1 - level)}", f"v({latch}_op)={vdd * level}"]
    return " ".join(terms)


def rising_edges(time, phases, start, stop):
    """Rising edges of a ring's three phases, merged in time order, within [start, stop]."""
    vdd = ngspice.corner()["vdd"]
    found = np.sort(np.concatenate([edges(time, wave, 0.5 * vdd, "rise") for wave in phases]))
    return found[(found >= start) & (found <= stop)]


def window_run(codes, name="check_window", window=TRIM_WINDOW, settle=TRIM_SETTLE, max_step=None):
    """Both rings of the whole TDC free-running in one trim-mode window at CODES, from the power-up state
    and the trim's rails and holds.

    Returns each ring's stage delay over its last span of six laps and its change from the span before,
    its delay over its first span, its rising edges from its start, the phases' 10-90 % edges and high
    times, and the rails running and frozen.
    """
    directory = ngspice.workdir()
    stop = TRIM_OPEN + window + 0.3e-9
    simulate(deck(f"tdc trim window {codes}", codes, [TRIM_OPEN], [], True, stop, RING_PHASES + RAIL_VECTORS,
                  f"{name}.txt", high=window, max_step=max_step), name, directory)
    wave = ngspice.read_wrdata(directory / f"{name}.txt", RING_PHASES + RAIL_VECTORS)
    return window_result(wave, codes, TRIM_OPEN + window, settle)


def window_result(wave, codes, close, settle=TRIM_SETTLE):
    """window_run()'s figures from a waveform WAVE whose trim-mode window opens at TRIM_OPEN and closes at
    CLOSE."""
    time = wave["time"]
    vdd = ngspice.corner()["vdd"]
    result = {"codes": codes, "rails": {}}
    starts = {ring: rising_edges(time, [wave[p] for p in phases], TRIM_OPEN, close)
              for ring, phases in (("slow", RING_PHASES[:3]), ("fast", RING_PHASES[3:]))}
    if any(found.size == 0 for found in starts.values()):
        raise BenchError(f"a ring never started in window {codes}")
    begin = {ring: float(found[0]) + settle for ring, found in starts.items()}

    last = (time >= close - LAP_SPAN) & (time < close)
    frozen = (time > TRIM_OPEN - 0.4e-9) & (time < TRIM_OPEN)
    for ring in ("slow", "fast"):
        result["rails"][ring] = {
            "running": {node: float(wave[f"xtdc.x{ring}.{node}"][last].mean()) for node in RAIL_NODES},
            "frozen": {node: float(wave[f"xtdc.x{ring}.{node}"][frozen].mean()) for node in RAIL_NODES}}

    for ring, phases in (("slow", RING_PHASES[:3]), ("fast", RING_PHASES[3:])):
        waves = [wave[p] for p in phases]
        every = starts[ring]
        measured = every[(every >= begin[ring])]
        if measured.size < 2 * SPAN_EDGES:
            raise BenchError(f"{ring} ring: only {measured.size} edges measured in window {codes}")
        result[ring] = ring_delay(measured[-SPAN_EDGES:])
        before = ring_delay(measured[-2 * SPAN_EDGES:-SPAN_EDGES])
        result.setdefault("unsettled", {})[ring] = abs(result[ring] / before - 1)
        result[f"{ring}_first"] = ring_delay(measured[:SPAN_EDGES])
        result[f"{ring}_edges"] = every - every[0]
        rises = np.concatenate([rise_times(time, w, 0.1 * vdd, 0.9 * vdd) for w in waves])
        result[f"{ring}_edge_time"] = float(rises.max()) if rises.size else np.nan
        highs = []
        for w in waves:
            up = edges(time, w, 0.5 * vdd, "rise")
            down = edges(time, w, 0.5 * vdd, "fall")
            highs += [down[down > u][0] - u for u in up if u > begin[ring] and np.any((down > u) & (down < close))]
        result[f"{ring}_high"] = (min(highs), max(highs)) if highs else (np.nan, np.nan)
    return result


def freeze_failures(wave, closes):
    """Each ring's failed readings in a waveform WAVE of trim-mode windows closed at CLOSES, with the
    counters cleared at power-up. A window in which a ring gave no edge counts as idle, not as read."""
    vdd = ngspice.corner()["vdd"]
    rises = {n: edges(wave["time"], wave[n], 0.5 * vdd, "rise") for n in RING_PHASES}
    cleared = cleared_reading(wave)
    failures = {"slow": 0, "fast": 0, "idle": 0}
    for close in closes:
        ran = [sum(int(np.count_nonzero((rises[n] > close - FREEZE_WINDOW) & (rises[n] < close + FREEZE_READ)))
                   for n in phases) for phases in (RING_PHASES[:3], RING_PHASES[3:])]
        if min(ran) == 0:
            failures["idle"] += 1
            continue
        reading = read_outputs(wave, close + FREEZE_READ)
        for ring, phases in (("slow", RING_PHASES[:3]), ("fast", RING_PHASES[3:])):
            levels = reading[f"levels_{ring}"]
            start = vernier_code.last_phase(cleared[f"levels_{ring}"])
            counts = [reading[f"count_{ring}{p}"] for p in range(3)]
            decoded = vernier_code.ring_edges(levels, counts, vernier_code.PHASES - 1 if start is None else start)
            true = sum(int(np.count_nonzero(rises[n] < close + FREEZE_READ)) for n in phases)
            if decoded is None or (decoded - 2 - true) % vernier_code.EDGE_MODULUS:
                failures[ring] += 1
    return failures


def read_outputs(wave, at, checked=None):
    """The TDC's reading at time AT, as the decoder takes it.

    An output in CHECKED between the rails fails. By default these are done, sign, the catch latches,
    the latched phases and the low five bits of the counter that the decoder takes for each ring: a
    counter on a phase frozen mid-transition may sit anywhere, and the decoder never reads it.
    """
    index = np.searchsorted(wave["time"], at)
    if index >= wave["time"].size:
        raise BenchError(f"no simulation data at {at:.3e} s")
    vdd = ngspice.corner()["vdd"]
    level = {name: wave[name][index] / vdd for name in OUTPUTS}
    bits = {name: int(value > 0.5) for name, value in level.items()}

    def word(prefix, width):
        return sum(bits[f"{prefix}{i}"] << i for i in range(width))

    reading = {"done": bits["done"], "sign": bits["sign"], "catch": word("h", 9),
               "levels_slow": word("ps", 3), "levels_fast": word("pf", 3),
               "count_slow0": word("ls", 12), "count_slow1": word("ms", 5), "count_slow2": word("ns", 5),
               "count_fast0": word("lf", 12), "count_fast1": word("mf", 5), "count_fast2": word("nf", 5)}
    if checked is None and not reading["done"]:
        # a conversion with no catch by the sample is frozen by that same edge, and the decoder
        # takes it as invalid from done alone
        checked = ["done"]
    elif checked is None:
        checked = ["done", "sign", *CATCH, *PHASES]
        for ring in "sf":
            phase = vernier_code.clear_phase(reading["levels_slow" if ring == "s" else "levels_fast"])
            if phase is not None:
                checked += COUNTERS[ring][phase][:vernier_code.COUNT_BITS]
    for name in checked:
        if 0.2 < level[name] < 0.8:
            raise BenchError(f"{name} sits at {level[name]:.2f} of vdd when read")
    return reading


def cleared_reading(wave, at=CLEAR_UNTIL + CLEAR_READ):
    """The reading after a clear, by default the power-up one. The decoder's restart takes the frozen
    levels alone, and the sign and catch latches may still sit where power-up left them."""
    return read_outputs(wave, at, PHASES + COUNTER_NETS)


def decoder(base=None):
    """The logic's decoder, its window placed by BASE or, without it, by the window table."""
    return Decoder(base=base)


def decode(cleared, readings, base=None, trim_edges=0):
    """(e, valid) for each reading after CLEARED, the reading taken with the counters just cleared."""
    reader = decoder(base)
    reader.read(cleared, restart=True)
    decoded = []
    for reading in readings:
        if reading is None:
            reader.previous = None
            decoded.append((0, False))
        else:
            decoded.append(reader.read(reading, trim_edges=trim_edges))
    return decoded


def conversion_deck(name, codes, starts, intervals, stop, vectors, divider_edge=None):
    """Conversions at INTERVALS (t_fb - t_ref), one a reference period from STARTS, with the counters
    cleared before the first."""
    directory = ngspice.workdir()
    data = directory / f"{name}.txt"
    ref_times = [t + max(0.0, -dt) for t, dt in zip(starts, intervals)]
    fb_times = [t + max(0.0, dt) for t, dt in zip(starts, intervals)]
    simulate(deck(f"tdc conversions, codes {codes}", codes, ref_times, fb_times, False, stop, vectors, data.name,
                  high=0.5 * REFERENCE_PERIOD, divider_edge=divider_edge), name, directory)
    return ngspice.read_wrdata(data, vectors), ref_times, fb_times


def buffered_edges(wave, sources):
    """The first edge of ref_clk and of fb_clk after each pair of source edges, and the logic's sample."""
    vdd = ngspice.corner()["vdd"]
    time = wave["time"]
    found = [edges(time, wave[clock], 0.5 * vdd, "rise") for clock in ("ref_clk", "fb_clk")]
    pairs = []
    for ref, fb in sources:
        after = [f[f > s] for f, s in zip(found, (ref, fb))]
        if any(a.size == 0 for a in after):
            raise BenchError(f"a clock edge is missing after {ref * 1e9:.2f} ns")
        pairs.append((after[0][0], after[1][0]))
    return pairs


def catch_to_freeze(wave, earlier, sample, catch_index):
    """Slow and fast rising edges from the catch to the frozen state, as the decoder's window counts them.

    The catching edge is row i's last fast edge at least CATCH_LATENCY before its catch latch set
    (at ss_hot a catch takes about a row's lap, so the row's next edge can come before the latch), and
    the slow count runs from column m's last edge before that.
    """
    vdd = ngspice.corner()["vdd"]
    time = wave["time"]
    row, column = divmod(catch_index, 3)
    latch = edges(time, wave[f"h{catch_index}"], 0.5 * vdd, "rise")
    latch = latch[(latch > earlier) & (latch < sample)]
    if latch.size == 0:
        raise BenchError(f"catch latch h{catch_index} never set in this conversion")
    rises = {name: edges(time, wave[name], 0.5 * vdd, "rise") for name in RING_PHASES}
    fast_row = rises[RING_PHASES[3 + row]]
    catching = fast_row[(fast_row > earlier) & (fast_row < latch[0] - CATCH_LATENCY)]
    slow_column = rises[RING_PHASES[column]]
    opening = slow_column[(slow_column > earlier) & (slow_column < (catching[-1] if catching.size else 0))]
    if catching.size == 0 or opening.size == 0:
        raise BenchError("no catching edge before the catch latch")
    fast = sum(int(np.count_nonzero((r > catching[-1]) & (r < sample))) for name, r in rises.items()
               if name in RING_PHASES[3:])
    slow = sum(int(np.count_nonzero((r > opening[-1]) & (r < sample))) for name, r in rises.items()
               if name in RING_PHASES[:3])
    return slow, fast, float(latch[0] - catching[-1])


def convert(intervals, codes, name="conversions", divider_edge=None, base=None, trim_edges=0):
    """Conversions at INTERVALS, each judged at the logic's sample on ref_clk's falling edge.

    Returns, for each, the interval at the TDC's inputs, the decoded (e, valid), the catch-to-freeze
    counts (None where no catch set), and the time from the earlier edge to done.
    """
    starts = [1e-9 + n * REFERENCE_PERIOD for n in range(len(intervals))]
    stop = starts[-1] + REFERENCE_PERIOD
    wave, ref_times, fb_times = conversion_deck(name, codes, starts, intervals, stop, CONVERSION_VECTORS,
                                                divider_edge)
    return conversions(wave, ref_times, fb_times, base, trim_edges)


def corner_run(codes, intervals, name="corner_run"):
    """The whole-TDC window at CODES, the freeze sweep and conversions at INTERVALS in one transient from
    one power-up solve, as the logic runs them: trim-mode windows, then a counter clear and conversion
    mode.

    Returns the waveform, the window's close, the freezes' closes, the conversions' source edges and
    the clear's reading time, and the bench's CPU seconds at the end of the window and of the sweep.
    """
    vdd = ngspice.corner()["vdd"]
    directory = ngspice.workdir()
    check_close = TRIM_OPEN + TRIM_WINDOW
    opens = [check_close + FREEZE_GAP + n * (FREEZE_WINDOW + FREEZE_GAP) for n in range(FREEZE_COUNT)]
    closes = [t + FREEZE_WINDOW for t in opens]
    switch = closes[-1] + FREEZE_READ + 0.1e-9
    starts = [switch + 1e-9 + n * REFERENCE_PERIOD for n in range(len(intervals))]
    ref_times = [t + max(0.0, -dt) for t, dt in zip(starts, intervals)]
    fb_times = [t + max(0.0, dt) for t, dt in zip(starts, intervals)]
    stop = starts[-1] + REFERENCE_PERIOD
    vectors = CONVERSION_VECTORS + RAIL_VECTORS
    text = deck(f"tdc window, freeze sweep and conversions, codes {codes}", codes, ref_times, fb_times, False, stop,
                vectors, f"{name}.txt", high=0.5 * REFERENCE_PERIOD)

    # trim-mode windows on ref_clk's edges, trim high at each opening edge and low at each closing one
    windows = [TRIM_OPEN, check_close, *sorted(opens + closes)]
    ramp = lambda t, low, high: [f"{t:.6e} {low}", f"{t + EDGE:.6e} {high}"]  # noqa: E731
    reference = ["0 0"]
    for t in windows:
        reference += ramp(t, 0, vdd) + ramp(t + WINDOW_EDGE_HIGH, vdd, 0)
    for t in ref_times:
        reference += ramp(t, 0, vdd) + ramp(t + 0.5 * REFERENCE_PERIOD, vdd, 0)
    trim = ["0 0"]
    for t in [TRIM_OPEN, *opens]:
        trim += ramp(t - TRIM_RISE, 0, vdd) + ramp(t + TRIM_FALL, vdd, 0)
    enable = ["0 0", *ramp(switch, 0, vdd)]
    clear = [f"0 {vdd}", *ramp(CLEAR_UNTIL, vdd, 0), *ramp(switch, 0, vdd), *ramp(switch + CLEAR_UNTIL, vdd, 0)]
    lines = text["text"].splitlines()
    for prefix, points in (("vref ", reference), ("vtrim ", trim), ("vtdc_en ", enable), ("vcnt_clr ", clear)):
        index = next(k for k, line in enumerate(lines) if line.startswith(prefix))
        lines[index] = " ".join(lines[index].split()[:3] + [f"pwl({' '.join(points)})"])
    text["text"] = "\n".join(lines) + "\n"
    text["moves"] = sorted([*windows, *ref_times, *fb_times])
    text["marks"] = [check_close + FREEZE_GAP, switch]
    run = simulate(text, name, directory)
    wave = ngspice.read_wrdata(directory / f"{name}.txt", vectors)
    return {"wave": wave, "check_close": check_close, "closes": closes, "ref_times": ref_times,
            "fb_times": fb_times, "cleared_at": switch + CLEAR_UNTIL + CLEAR_READ,
            "cpu_at": [run.cpu_at.get(t, np.nan) for t in text["marks"]]}


def conversions(wave, ref_times, fb_times, base=None, trim_edges=0, cleared_at=CLEAR_UNTIL + CLEAR_READ):
    """The readings of a conversion deck's waveform WAVE, whose sources gave the edges at REF_TIMES and
    FB_TIMES, decoded with the window BASE or the one that TRIM_EDGES places, from the clear read at
    CLEARED_AT."""
    vdd = ngspice.corner()["vdd"]
    done = edges(wave["time"], wave["done"], 0.5 * vdd, "rise")
    # the phase latches hold the frozen state once the clear is over
    cleared = cleared_reading(wave, cleared_at)
    readings, results = [], []
    for (ref, fb) in buffered_edges(wave, list(zip(ref_times, fb_times))):
        earlier, sample = min(ref, fb), ref + SAMPLE_DELAY
        ended = done[(done > earlier) & (done < sample)]
        result = {"interval": fb - ref, "counts": None, "garbled": None,
                  "done_after": float(ended[0] - earlier) if ended.size else np.nan}
        # an output between the rails at the sample is a reading the logic would take at random, so
        # the conversion counts as failed and the next one, whose reading it would spoil, with it
        try:
            reading = read_outputs(wave, sample)
        except BenchError as error:
            result["garbled"] = str(error)
            reading = None
        if reading and reading["catch"] and reading["catch"] & (reading["catch"] - 1) == 0:
            result["counts"] = catch_to_freeze(wave, earlier, sample, reading["catch"].bit_length() - 1)
        readings.append(reading)
        results.append(result)
    for result, decoded in zip(results, decode(cleared, readings, base, trim_edges)):
        result["e"], result["valid"] = decoded
    return results


def check_conversions(interval, codes, count=4, deadline=4.5e-9, step=None, divider=None, base=None):
    """Raises RuntimeError unless COUNT conversions at one interval end in time and decode alike.

    Repeated readings of one interval may differ by the two steps of first-order shaping. Their mean
    may sit off the interval by the TDC's offset, but by less than half a slow window, since a catch
    decoded in the wrong window reads k - 1 steps away. The interval is taken at the TDC's inputs.
    DIVIDER, as (10-90 % edge, delay), drives fb_clk as the loop's behavioural divider does, its edges
    late by the delay so that they meet the buffered reference's. BASE places the decoder's window as
    the logic's WINDOW_BASE does. Returns the readings and the offset in steps.
    """
    step = STEP_NOMINAL if step is None else step
    name = f"check_{round(interval * 1e12)}ps"
    # the divider's ramp is edge / 0.8 long, the reference source's EDGE; their mid-points line up
    divider_edge, shift = (None, 0.0) if divider is None else (divider[0], divider[1] + (EDGE - divider[0] / 0.8) / 2)
    try:
        results = convert([interval + shift] * count, codes, name, divider_edge, base)
    except BenchError as error:
        raise RuntimeError(f"tdc check at {interval * 1e12:.0f} ps: {error}") from error
    values, expected = [], []
    for n, result in enumerate(results):
        limit = deadline if n else 0.5 * REFERENCE_PERIOD
        if not result["done_after"] <= limit:
            raise RuntimeError(f"tdc check at {interval * 1e12:.0f} ps: conversion {n} ended "
                               f"{result['done_after'] * 1e9:.2f} ns after the earlier edge, the limit is "
                               f"{limit * 1e9:.2f} ns")
        # the first conversion runs from the power-up state, whose edge counts need not sit in the
        # window of a catch, so it only sets the decoder's previous reading
        if n == 0:
            continue
        at_inputs = result["interval"] / step
        if not result["valid"] or np.sign(result["e"]) != np.sign(at_inputs):
            raise RuntimeError(f"tdc check at {interval * 1e12:.0f} ps: conversion {n} reads "
                               f"{result['e'] if result['valid'] else 'invalid'} against {at_inputs:.1f} steps")
        values.append(result["e"])
        expected.append(at_inputs)
    offset = float(np.mean(values) - np.mean(expected))
    if max(values) - min(values) > 2 or abs(offset) > K / 2:
        raise RuntimeError(f"tdc check at {interval * 1e12:.0f} ps: readings {values} against "
                           f"{np.mean(expected):.1f} steps")
    return results, offset


def sweep_intervals(step):
    """A first conversion, every second code of one slow window at the lock point, then both signs out
    to 1.2 ns."""
    lock = [(LOCK_STEPS + n + 0.37) * step for n in range(0, K + 1, 2)]
    coarse = [s * x for x in (0.35e-9, 0.7e-9, 1.05e-9, 1.2e-9) for s in (1, -1)]
    return [lock[0]] + lock + coarse


def transfer(results):
    """Step, offset, worst error and range of a conversion sweep, all conversions after the first.

    A reading's magnitude is |T|/step + offset plus a first-order shaped quantisation error, so the
    running sums of the magnitudes are fitted against those of the intervals. A reading counts as
    right when its sign is the interval's and it lies within 2.5 steps of the fit; the range is the
    least |T| on either side below which every reading is right.
    """
    used = results[1:]
    valid = np.array([r["valid"] for r in used])
    if valid.sum() < 8:
        raise BenchError(f"only {int(valid.sum())} of {len(used)} conversions decoded")
    span = np.array([abs(r["interval"]) for r in used])
    values = np.array([r["e"] for r in used], dtype=float)
    total_in, total_out = np.cumsum(span[valid]), np.cumsum(np.abs(values[valid]))
    count = np.arange(1, total_in.size + 1)
    design = np.column_stack([total_in, count, np.ones_like(total_in)])
    (gain, offset, _), *_ = np.linalg.lstsq(design, total_out, rcond=None)
    if gain <= 0:
        raise BenchError("conversion gain is not positive")
    step = 1 / gain
    signs = np.array([np.sign(r["e"]) == np.sign(r["interval"]) for r in used])
    error = np.where(valid, np.abs(np.abs(values) - (span / step + offset)), np.inf)
    good = valid & signs & (error <= 2.5)
    reach = {}
    for side in (1, -1):
        mine = [(abs(r["interval"]), ok) for r, ok in zip(used, good) if np.sign(r["interval"]) == side]
        bad = [x for x, ok in mine if not ok]
        limit = min(bad, default=np.inf)
        reach[side] = max((x for x, ok in mine if ok and x < limit), default=0.0)
    return {"step": step, "offset": float(offset), "worst_error": float(error[valid].max()),
            "range": min(reach.values()), "valid": int(valid.sum()), "count": len(used),
            "wrong_sign": int(np.count_nonzero(valid & ~signs))}


def cpu_seconds():
    """CPU seconds of this bench, the shared library's runs in it and its ngspice processes."""
    return ngspice.cpu_seconds()


def plane_dnl(window, thresholds, lock_steps=8, edges=SETTLED_EDGES):
    """Mean step and DNL of the plane from the trim window's edge times and the nine comparators'
    thresholds in plane order, over three slow windows from the lock point.

    Each ring gives its last EDGES rising edges of the window, taken as its own start, so that the
    plane sees the delays that the window settled to. Edge n of a ring's whole list belongs to phase
    (n + first) % 3, with the first phase that the window gives, or else FIRST_PHASES.
    """
    first = window.get("first_phases", FIRST_PHASES)
    rings = {}
    for ring in ("slow", "fast"):
        every = np.asarray(window[f"{ring}_edges"])
        skip = max(every.size - edges, 0)
        rings[ring] = (every[skip:] - every[skip], (first[ring] + skip) % 3)
    offsets = tdc_linearity.plane_offsets(thresholds, rings["slow"][1], rings["fast"][1])
    step = 2 * (window["slow"] - window["fast"])
    low = (lock_steps - 0.5) * step
    return tdc_linearity.linearity(rings["slow"][0], rings["fast"][0], low, low + 3 * K * step, offsets)


def comparator_walk(log):
    """One comparator walked in full with its loads: its thresholds, held-decision delays and aperture."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    figures, _ = arbiter.characterise(header, netlist, ngspice.workdir() / "comparator", COMPARATOR_MARGINS,
                                      COMPARATOR_RESOLUTION, COMPARATOR_BRACKET, log)
    return figures


def comparators(log):
    """The nine comparators of the plane walked in one deck, each with its own devices and inputs: their
    thresholds in plane order (row fast phase, column slow phase) and the walk's figures.

    Each threshold is the one after a slow-first lap, the state in which a catch finds the comparators.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    table, walk = plane_walk.walk(header, [netlist], ngspice.workdir() / "plane_walk", COMPARATOR_RESOLUTION, log=log)
    print("# thresholds after a slow-first lap, ps (rows fast phase, columns slow phase): "
          + "; ".join(" ".join(f"{value * 1e12:.4f}" for value in row) for row in table), file=log)
    return table, walk


def print_figures(figures, file=sys.stdout, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.4g}" if isinstance(value, float) else f"{prefix}{name} = {value}", file=file)


STAGE_ERRORS = (ngspice.SimulationError, BenchError, MeasureError)


def best_window(error):
    """The trim's figures at its best window, for a trim that stopped before choosing codes, or None
    where it measured no window at full code.

    Settled windows come first, then those with the slow ring within its tolerance, then the least
    ratio error. The rails and holds are that window's own frozen levels.
    """
    windows = getattr(error, "windows", None) or []
    if not windows or windows[0]["setting"] != ring_trim.FULL:
        return None

    def rank(window):
        settled = window.get("tolerance", np.inf) <= ring_trim.FINE
        slow_ok = abs(window["slow"] / TAU_SLOW - 1) <= SLOW_TOLERANCE
        return (not settled, not slow_ok, abs(window["slow"] / window["fast"] / RATIO - 1))

    best = min(windows, key=rank)
    floor = windows[0]
    return {
        "codes": best["codes"], "tau_slow": best["slow"], "tau_fast": best["fast"],
        "ratio_error": best["slow"] / best["fast"] / RATIO - 1, "step": 2 * (best["slow"] - best["fast"]),
        "full_code_edges": int(REFERENCE_PERIOD // (2 * floor["slow"])),
        "floor": {ring: floor[ring] for ring in ("slow", "fast")},
        "rails": {ring: dict(best["rails"][ring]["frozen"]) for ring in ("slow", "fast")},
        "window": best, "windows": len(windows), "settings": len({w["codes"] for w in windows}),
        "dac_step": np.nan, "simulated_s": windows[-1]["close"], "best_window": windows.index(best),
    }


def trim_figures(result):
    codes, window = result["codes"], result["window"]
    figures = {
        "trim_slow_band": codes[0], "trim_slow": codes[1], "trim_fast_band": codes[2], "trim_fast": codes[3],
        "tau_slow_ps": window["slow"] * 1e12, "tau_fast_ps": window["fast"] * 1e12,
        "ratio_error_pct": 100 * (window["slow"] / window["fast"] / RATIO - 1),
        "full_code_slow_ps": result["floor"]["slow"] * 1e12, "full_code_fast_ps": result["floor"]["fast"] * 1e12,
        "full_code_edges": result["full_code_edges"],
        "slow_edge_ps": window["slow_edge_time"] * 1e12, "fast_edge_ps": window["fast_edge_time"] * 1e12,
        "slow_high_min_ps": window["slow_high"][0] * 1e12, "fast_high_max_ps": window["fast_high"][1] * 1e12,
        "trim_drift_pct": 100 * max(window["moved"].values()), "trim_windows": result["windows"],
        "trim_simulated_ns": result["simulated_s"] * 1e9,
        "slow_gap_spread_ps": gap_spread(window["slow_edges"]) * 1e12,
        "fast_gap_spread_ps": gap_spread(window["fast_edges"]) * 1e12,
    }
    # a trim that stopped before its bracket, or met both targets at its first settled fast code, has
    # no DAC step
    if np.isfinite(result["dac_step"]):
        figures["fast_dac_step_pct"] = 100 * result["dac_step"]
    return figures


def gap_spread(rising, skip=9):
    """Spread of the three gaps between a ring's rising phase edges, each averaged over the window's
    laps after the first SKIP edges: the phase spacing error that the plane's thresholds inherit."""
    rising = np.asarray(rising)[skip:]
    gaps = np.diff(rising)
    gaps = gaps[:gaps.size - gaps.size % 3].reshape(-1, 3).mean(axis=0)
    return float(gaps.max() - gaps.min())


def check_figures(result, check):
    """The whole TDC's window at the trimmed codes against the small deck's last window."""
    ratio = check["slow"] / check["fast"] / RATIO - 1
    return {
        "check_tau_slow_ps": check["slow"] * 1e12, "check_tau_fast_ps": check["fast"] * 1e12,
        "check_ratio_error_pct": 100 * ratio,
        "check_slow_apart_pct": 100 * (check["slow"] / result["tau_slow"] - 1),
        "check_fast_apart_pct": 100 * (check["fast"] / result["tau_fast"] - 1),
        "check_ratio_apart_pct": 100 * (ratio - result["ratio_error"]),
        "check_drift_pct": 100 * max(check["unsettled"].values()),
        "check_restart_ratio_error_pct": 100 * (check["slow_first"] / check["fast_first"] / RATIO - 1),
    }


def conversion_figures(results):
    figures = {
        "conversions": len(results) - 1,
        "valid_conversions": sum(1 for r in results[1:] if r["valid"]),
        "unfinished_conversions": sum(1 for r in results if np.isnan(r["done_after"])),
        "garbled_conversions": sum(1 for r in results if r["garbled"]),
    }
    if any(np.isfinite(r["done_after"]) for r in results):
        figures["done_after_ns"] = float(np.nanmax([r["done_after"] for r in results])) * 1e9
    counts = [r["counts"] for r in results if r["counts"] is not None]
    if counts:
        fast_counts = [c[1] for c in counts]
        figures.update({
            "catch_to_freeze_least": min(fast_counts), "catch_to_freeze_greatest": max(fast_counts),
            "catch_to_latch_ps": max(c[2] for c in counts) * 1e12,
        })
    return figures


def corner_stages(result, figures, failed, log):
    """The whole-TDC window at the trimmed codes, the freeze sweep and the conversions, from one run; each
    stage that fails is added to FAILED, and its figures to FIGURES.

    The window's CPU seconds hold the deck's reading and power-up solve, and the conversions' hold the
    three stages' reading of the waveform.
    """
    codes, trim_edges = result["codes"], result["full_code_edges"]
    figures["window_base"] = vernier_code.window_base(trim_edges)
    mark = cpu_seconds()
    try:
        run = corner_run(codes, sweep_intervals(result["step"]))
    except STAGE_ERRORS as error:
        failed.append(f"whole-TDC run of the window, freeze sweep and conversions: {error}")
        figures["corner_run_cpu_s"] = cpu_seconds() - mark
        return
    wave = run["wave"]
    window_end, sweep_end = run["cpu_at"]
    figures["check_cpu_s"] = window_end - mark
    figures["freeze_cpu_s"] = sweep_end - window_end

    try:
        check = window_result(wave, codes, run["check_close"])
    except STAGE_ERRORS as error:
        failed.append(f"whole-TDC window: {error}")
    else:
        figures.update(check_figures(result, check))
        apart = max(abs(figures["check_slow_apart_pct"]), abs(figures["check_fast_apart_pct"]))
        if abs(figures["check_ratio_apart_pct"]) > 100 * RATIO_TOLERANCE or apart > 100 * SLOW_TOLERANCE:
            failed.append("the whole TDC's window at the trimmed codes disagrees with the trim's")

    try:
        failures = freeze_failures(wave, run["closes"])
    except STAGE_ERRORS as error:
        failed.append(f"freeze sweep: {error}")
    else:
        figures.update({"freeze_failures_slow": failures["slow"], "freeze_failures_fast": failures["fast"],
                        "freezes": len(run["closes"]), "freeze_windows_idle": failures["idle"]})
        if failures["idle"]:
            failed.append(f"freeze sweep: the rings did not run in {failures['idle']} of its windows")

    try:
        results = conversions(wave, run["ref_times"], run["fb_times"], trim_edges=trim_edges,
                              cleared_at=run["cleared_at"])
    except STAGE_ERRORS as error:
        failed.append(f"conversions: {error}")
    else:
        figures.update(conversion_figures(results))
        for n, r in enumerate(results):
            if r["garbled"]:
                print(f"# conversion {n} at {r['interval'] * 1e12:.1f} ps: {r['garbled']}", file=log)
        # too few decoded conversions leave step, offset and range unmeasured, so the fit fails
        try:
            sweep = transfer(results)
        except BenchError as error:
            failed.append(f"transfer fit: {error}")
        else:
            figures.update({
                "step_ps": sweep["step"] * 1e12, "offset_steps": sweep["offset"],
                "worst_error_steps": sweep["worst_error"], "range_ns": sweep["range"] * 1e9,
                "wrong_sign": sweep["wrong_sign"],
            })
    figures["conversions_cpu_s"] = cpu_seconds() - sweep_end


def main():
    """Every stage runs that can: a stage that fails is named in the log and the bench fails, and every
    figure measured is printed, misses included."""
    figures = {}
    log = sys.stderr
    failed = []
    started = cpu_seconds()
    shown = set()

    def show():
        print_figures({name: value for name, value in figures.items() if name not in shown})
        shown.update(figures)
        sys.stdout.flush()
    try:
        result = ring_trim.trim(log=log)
    except STAGE_ERRORS as error:
        failed.append(f"trim: {error}")
        result = getattr(error, "result", None)
        figures["trim_cpu_s"] = getattr(error, "cpu_s", cpu_seconds() - started)
        if result is None:
            result = best_window(error)
            if result is not None:
                # the later stages still measure the TDC at the best codes found, and the bench fails
                figures["trim_best_window"] = result["best_window"]
                print(f"# trim stopped without codes; the later stages run at window {result['best_window']}'s "
                      f"codes {result['codes']}, the best of {result['windows']}", file=log)
    else:
        figures["trim_cpu_s"] = result["cpu_s"]
    if result is not None:
        codes = result["codes"]
        print(f"# trim codes (slow band, slow, fast band, fast) {codes} after {result['windows']} windows of "
              f"{result['settings']} settings; full code {result['floor']['slow'] * 1e12:.2f} and "
              f"{result['floor']['fast'] * 1e12:.2f} ps a stage", file=log)
        figures.update(trim_figures(result))
        take_rails(result["rails"])
        show()

        if not is_sample():
            corner_stages(result, figures, failed, log)
            show()

        window = result["window"]
        mark = cpu_seconds()
        if not is_sample():
            try:
                figures.update(comparator_walk(log))
            except STAGE_ERRORS as error:
                failed.append(f"comparator walk: {error}")
        try:
            thresholds, walk = comparators(log)
            figures.update(walk)
            dnl = plane_dnl(window, thresholds)
            figures["plane_step_ps"] = dnl["step"] * 1e12
            figures["dnl_lsb"] = dnl["dnl"]
        except STAGE_ERRORS as error:
            failed.append(f"nine-comparator walk: {error}")
        figures["comparators_cpu_s"] = cpu_seconds() - mark
    show()
    print(f"cpu_s = {cpu_seconds():.1f}")
    for failure in failed:
        print(f"tdc bench failed in its {failure}", file=log)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
