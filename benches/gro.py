#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model.measure import edges  # noqa: E402

K = 12
RATIO = K / (K - 1)
TAU_SLOW = 90e-12
SLOW_TOLERANCE = 0.01
RATIO_TOLERANCE = 0.0005
RINGS = {"slow": 6, "fast": 8}
CELLS = ("bias", "gro_slow", "gro_fast")

# estimated load of one phase: three arbiter inputs, a counter clock, a phase latch, the freshness logic and wire
PHASE_LOAD = "40f"
ENABLE_EDGE = 30e-12
START = 0.2e-9
SETTLE = 5e-9
# the guess for a rail with no run of its band on both sides of its code
COLD_RAIL = 0.3
WINDOW = 2.5e-9
BRACKET_WINDOW = 8e-9
FREEZE = 8e-9
MAX_STEP = "2p"
# the hold deck: trim-like windows from the power-up state, then the sweep's freezes, each placed a set
# delay after a rising edge of the ring's node a in the same run, so that the restarts cannot move them
HOLD_WINDOWS = 3
HOLD_RUN = SETTLE + WINDOW
SWEEP_SPACING = 17.5e-12
# the delays span this much of the lap estimate, so that a lap a few % longer is still covered
SWEEP_SPAN = 1.08
# laps run after a restart before the sweep looks for the next edge, and the wait for that edge
SWEEP_LAPS = 2.2
SWEEP_WAIT = 1.1
ARM_EDGE = 20e-12
# the sweep's behavioural latches settle with this time constant; their delay is the same at every point
LATCH_TAU = 5e-12
# the laps after a restart are judged against 0.5 %, and the freeze points must leave no gap over 20 ps
RESTART_TOLERANCE = 0.005
SWEEP_GAP = 20e-12
# a rail frozen within this of its running level holds its operating point
RAIL_TOLERANCE = 0.01


class BenchError(RuntimeError):
    pass


def netlist_includes(directory):
    """The corner header and the three cells, from signoff or, for a run by hand, from the build."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return ngspice.includes()
    header = ngspice.ROOT / "build" / "dev" / "headers" / f"{ngspice.corner()['name']}.spice"
    lines = [f".include {header}"]
    for cell in CELLS:
        text = (ngspice.ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        text = text.replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        path = Path(directory) / f"{cell}.spice"
        path.write_text(text)
        lines.append(f".include {path.name}")
    return "\n".join(lines)


def enable_wave(vdd, freeze, inverted, running=False):
    """en low until START, as the rings wait frozen, or high from the start when RUNNING, and low again over
    FREEZE = (start, stop) if given; en_b its complement."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    points = [(0, high)] if running else [(0, low), (START, low), (START + ENABLE_EDGE, high)]
    if freeze:
        start, stop = freeze
        points += [(start, high), (start + ENABLE_EDGE, low), (stop, low), (stop + ENABLE_EDGE, high)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def code_lines(ring, band, code, vdd):
    lines = [f"v{ring}_b{i} {ring}_b{i} 0 {vdd if band >> i & 1 else 0}" for i in range(2)]
    lines += [f"v{ring}_t{i} {ring}_t{i} 0 {vdd if code >> i & 1 else 0}" for i in range(RINGS[ring])]
    return "\n".join(lines)


def vectors():
    return ([f"{ring}_q{k}" for ring in RINGS for k in range(3)] + [f"x{ring}.vt" for ring in RINGS]
            + [f"x{ring}.g" for ring in RINGS])


def deck(setting, stop, freeze, directory, data, rails=None, holds=None):
    vdd = ngspice.corner()["vdd"]
    rings = []
    for ring, bits in RINGS.items():
        band, code = setting[ring]
        ports = " ".join([f"{ring}_b0 {ring}_b1", *(f"{ring}_t{i}" for i in range(bits))])
        rings.append(f"x{ring} vdd 0 vbn en en_b {ports} {ring}_q0 {ring}_q1 {ring}_q2 gro_{ring}")
        rings.append(code_lines(ring, band, code, vdd))
        rings += [f"c{ring}_q{k} {ring}_q{k} 0 {PHASE_LOAD}" for k in range(3)]
    start = " ".join(f"v(x{ring}.{copy}a)={vdd} v(x{ring}.{copy}b)=0 v(x{ring}.{copy}c)={vdd}"
                     for ring in RINGS for copy in ("", "d"))
    if rails:
        start += " " + " ".join(f"v(x{ring}.vt)={rails[ring]:.4f}" for ring in RINGS)
    if holds:
        start += " " + " ".join(f"v(x{ring}.g)={holds[ring]:.4f}" for ring in RINGS)
    title = ", ".join(f"{ring} band {band} code {code}" for ring, (band, code) in setting.items())
    rings_text = "\n".join(rings)
    return f"""* gated rings, {title}
{netlist_includes(directory)}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
ven en_source 0 pwl({enable_wave(vdd, freeze, False, bool(rails))})
ren en_source en 100
venb en_b_source 0 pwl({enable_wave(vdd, freeze, True, bool(rails))})
renb en_b_source en_b 100
* each phase loaded by the estimate of the plane, counter, latch and wire
{rings_text}
.ic {start}
.option method=trap klu
.control
set wr_singlescale
tran 1p {stop:.6e} 0 {MAX_STEP}
wrdata {data} {' '.join(f'v({v})' for v in vectors())}
.endc
.end
"""


def simulate(setting, stop, freeze=None, name=None, rails=None, holds=None):
    directory = ngspice.workdir()
    name = name or "gro_" + "_".join(f"{ring}{band}x{code}" for ring, (band, code) in setting.items())
    data = f"{name}.txt"
    ngspice.run(deck(setting, stop, freeze, directory, data, rails, holds), name, directory)
    return ngspice.read_wrdata(directory / data, vectors())


def stage_delay(time, phases, start, stop):
    """Stage delay from the rising edges of all three phases over whole laps in [start, stop].

    Consecutive rising edges of a ring are two stage delays apart.
    """
    vdd = ngspice.corner()["vdd"]
    rising = np.sort(np.concatenate([edges(time, wave, 0.5 * vdd, "rise") for wave in phases]))
    rising = rising[(rising >= start) & (rising <= stop)]
    rising = rising[:rising.size - rising.size % 3]
    if rising.size < 6:
        raise BenchError(f"only {rising.size} ring edges in the window")
    return np.polyfit(np.arange(rising.size), rising, 1)[0] / 2


def check_order(time, phases, start, stop):
    """Raise unless the phases rise in the order q0, q1, q2, each a third of a lap after the one before."""
    vdd = ngspice.corner()["vdd"]
    rising = [edges(time, wave, 0.5 * vdd, "rise") for wave in phases]
    for t0 in rising[0][(rising[0] >= start) & (rising[0] <= stop)]:
        following = [r[r > t0] for r in rising[1:]]
        if any(f.size == 0 for f in following):
            break
        if not t0 < following[0][0] < following[1][0]:
            raise BenchError(f"phases out of order after {t0 * 1e9:.3f} ns")


def transitions(time, wave, start, stop):
    """Worst 10-90 % rise and fall, and the shortest and longest high time at half supply."""
    vdd = ngspice.corner()["vdd"]
    marks = {}
    for level in (0.1, 0.5, 0.9):
        marks[level] = {d: edges(time, wave, level * vdd, d) for d in ("rise", "fall")}
    rises, falls, highs = [], [], []
    for t10 in marks[0.1]["rise"]:
        later = marks[0.9]["rise"][marks[0.9]["rise"] > t10]
        if start <= t10 <= stop and later.size:
            rises.append(later[0] - t10)
    for t90 in marks[0.9]["fall"]:
        later = marks[0.1]["fall"][marks[0.1]["fall"] > t90]
        if start <= t90 <= stop and later.size:
            falls.append(later[0] - t90)
    for up in marks[0.5]["rise"]:
        down = marks[0.5]["fall"][marks[0.5]["fall"] > up]
        if start <= up and down.size and down[0] <= stop:
            highs.append(down[0] - up)
    # a phase that no longer swings through both thresholds reads as an infinite edge
    if not rises or not falls or not highs:
        return np.inf, np.inf, 0.0, np.inf
    return max(rises), max(falls), min(highs), max(highs)


def measure(wave, start, stop):
    """Each ring's stage delay, edges, high times and mean vt over [start, stop]."""
    time = wave["time"]
    result = {}
    inside = (time >= start) & (time <= stop)
    for ring in RINGS:
        phases = [wave[f"{ring}_q{k}"] for k in range(3)]
        check_order(time, phases, start, stop)
        found = [transitions(time, phase, start, stop) for phase in phases]
        vt = wave[f"x{ring}.vt"]
        result[ring] = {
            "tau": stage_delay(time, phases, start, stop),
            "rise": max(f[0] for f in found),
            "fall": max(f[1] for f in found),
            "high_min": min(f[2] for f in found),
            "high_max": max(f[3] for f in found),
            "vt": float(np.trapezoid(vt[inside], time[inside]) / (time[inside][-1] - time[inside][0])),
            "vt_end": float(np.mean(vt[(time >= stop - 1e-9) & (time <= stop)])),
            "g_end": float(np.mean(wave[f"x{ring}.g"][(time >= stop - 1e-9) & (time <= stop)])),
        }
    return result


def window(setting, length=WINDOW, rails=None, settle=SETTLE, holds=None):
    stop = settle + length
    return measure(simulate(setting, stop, rails=rails, holds=holds), settle, stop)


def run_wave(runs, vdd, inverted):
    """An enable that is high over each (start, stop) of RUNS and low between them, or its complement."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    points = [(0, low)]
    for start, stop in runs:
        points += [(start, low), (start + ENABLE_EDGE, high), (stop, high), (stop + ENABLE_EDGE, low)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def hold_vectors():
    return [f"x{ring}.{node}" for ring in RINGS for node in ("a", "b", "c", "vt", "g")] + [
        f"{ring}_q{k}" for ring in RINGS for k in range(3)] + [f"en_{ring}" for ring in RINGS]


def schedule(laps):
    """Each ring's HOLD_WINDOWS windows as the trim's, then the sweep: one arming window a freeze point,
    inside which the ring freezes at that point's delay after node a's next rise and restarts FREEZE later.

    The delays step evenly across SWEEP_SPAN laps, so the points cover the lap whatever the restarts do
    to the ring's phase; those past a lap fall again at its start.
    """
    windows = [(START + n * (HOLD_RUN + FREEZE), START + n * (HOLD_RUN + FREEZE) + HOLD_RUN)
               for n in range(HOLD_WINDOWS)]
    sweep_start = windows[-1][1] + FREEZE
    sweeps = {}
    for ring, lap in laps.items():
        points = int(np.ceil(SWEEP_SPAN * lap / SWEEP_SPACING))
        arms = []
        begin = sweep_start + ENABLE_EDGE + SWEEP_LAPS * lap
        for n in range(points):
            delay = n * SWEEP_SPAN * lap / points
            end = begin + SWEEP_WAIT * lap + delay + FREEZE + 2 * ENABLE_EDGE + SWEEP_LAPS * lap
            arms.append((begin, end, delay))
            begin = end + 2 * ARM_EDGE + 4 * ENABLE_EDGE
        sweeps[ring] = {"windows": windows, "sweep_start": sweep_start, "arms": arms, "stop": arms[-1][1]}
    return sweeps


def sweep_lines(ring, sweep, vdd):
    """The behavioural sweep of one ring: armed, it waits for node a to be low and then to rise, ramps at
    1 V/ns from that rise and holds the enable low while the ramp lies between the point's delay and that
    plus FREEZE (both in ns). The enable's edges are ENABLE_EDGE long, as the windows' are."""
    arm = [(0, 0)]
    delay = [(0, sweep["arms"][0][2] * 1e9)]
    for begin, end, point in sweep["arms"]:
        arm += [(begin, 0), (begin + ARM_EDGE, 1), (end, 1), (end + ARM_EDGE, 0)]
        delay += [(begin - ARM_EDGE, point * 1e9), (begin, point * 1e9)]
    arm_text = " ".join(f"{t:.6e} {v}" for t, v in arm)
    delay_text = " ".join(f"{t:.6e} {v:.6f}" for t, v in delay)
    node, half, rate = f"x{ring}.a", 0.5 * vdd, 1 / LATCH_TAU * 1e-12
    edge = ENABLE_EDGE * 1e9
    freeze = FREEZE * 1e9
    low_seen = f"(v({ring}_arm) > 0.5 && (v({ring}_low) > 0.5 || v({node}) < {half}))"
    risen = f"(v({ring}_arm) > 0.5 && (v({ring}_rise) > 0.5 || (v({ring}_low) > 0.5 && v({node}) > {half})))"
    window = (f"(uramp(v({ring}_ramp) - v({ring}_delay)) - uramp(v({ring}_ramp) - v({ring}_delay) - {edge}) "
              f"- uramp(v({ring}_ramp) - v({ring}_delay) - {freeze}) "
              f"+ uramp(v({ring}_ramp) - v({ring}_delay) - {freeze} - {edge})) / {edge}")
    return [
        f"v{ring}_arm {ring}_arm 0 pwl({arm_text})",
        f"v{ring}_delay {ring}_delay 0 pwl({delay_text})",
        f"b{ring}_low 0 {ring}_low i = {rate} * (({low_seen} ? 1 : 0) - v({ring}_low))",
        f"c{ring}_low {ring}_low 0 1p",
        f"b{ring}_rise 0 {ring}_rise i = {rate} * (({risen} ? 1 : 0) - v({ring}_rise))",
        f"c{ring}_rise {ring}_rise 0 1p",
        # the ramp resets only once the arm is fully low, after the enable's window has been gated off
        f"b{ring}_ramp 0 {ring}_ramp i = v({ring}_rise) > 0.5 ? 1e-3 : (v({ring}_arm) < 0.1 ? "
        f"-{rate} * v({ring}_ramp) : 0)",
        f"c{ring}_ramp {ring}_ramp 0 1p",
        f"b{ring}_hold {ring}_hold 0 v = (v({ring}_arm) > 0.5 ? 1 : 0) * {window}",
    ]


def hold_deck(setting, runs, directory, data):
    """Both rings from the power-up solve with their own enables; only the ring nodes are given a start,
    so the rail, the hold and the replica start where the frozen circuit's operating point puts them."""
    vdd = ngspice.corner()["vdd"]
    lines = []
    for ring, bits in RINGS.items():
        band, code = setting[ring]
        ports = " ".join([f"{ring}_b0 {ring}_b1", *(f"{ring}_t{i}" for i in range(bits))])
        lines.append(f"x{ring} vdd 0 vbn en_{ring} en_{ring}_b {ports} {ring}_q0 {ring}_q1 {ring}_q2 gro_{ring}")
        lines.append(code_lines(ring, band, code, vdd))
        lines += [f"c{ring}_q{k} {ring}_q{k} 0 {PHASE_LOAD}" for k in range(3)]
        sweep = runs[ring]
        windows = sweep["windows"] + [(sweep["sweep_start"], sweep["stop"] + FREEZE)]
        lines.append(f"ven_{ring} en_{ring}_window 0 pwl({run_wave(windows, vdd, False)})")
        lines += sweep_lines(ring, sweep, vdd)
        lines.append(f"ben_{ring} en_{ring}_source 0 v = v(en_{ring}_window) * (1 - v({ring}_hold))")
        lines.append(f"ren_{ring} en_{ring}_source en_{ring} 100")
        lines.append(f"benb_{ring} en_{ring}_b_source 0 v = {vdd} - v(en_{ring}_source)")
        lines.append(f"renb_{ring} en_{ring}_b_source en_{ring}_b 100")
    start = " ".join(f"v(x{ring}.{copy}a)={vdd} v(x{ring}.{copy}b)=0 v(x{ring}.{copy}c)={vdd}"
                     for ring in RINGS for copy in ("", "d"))
    stop = max(sweep["stop"] for sweep in runs.values())
    title = ", ".join(f"{ring} band {band} code {code}" for ring, (band, code) in setting.items())
    body = "\n".join(lines)
    return f"""* gated rings from power-up, freeze sweep, {title}
{netlist_includes(directory)}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
* each phase loaded by the estimate of the plane, counter, latch and wire
{body}
.ic {start}
.option method=trap klu
.control
set wr_singlescale
tran 1p {stop:.6e} 0 {MAX_STEP}
wrdata {data} {' '.join(f'v({v})' for v in hold_vectors())}
.endc
.end
"""


def mean_over(wave, name, start, stop):
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples of {name} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.trapezoid(wave[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def rising(wave, name):
    return edges(wave["time"], wave[name], 0.5 * ngspice.corner()["vdd"], "rise")


def sweep_runs(wave, ring, sweep):
    """The sweep's runs from its enable's own crossings at half supply, each as (restart, freeze), the
    first from the last window's freeze and the last ending with the deck; every arming window must have
    frozen the ring exactly once."""
    time, half = wave["time"], 0.5 * ngspice.corner()["vdd"]
    start, stop = sweep["sweep_start"], sweep["stop"]
    falls = edges(time, wave[f"en_{ring}"], half, "fall")
    rises = edges(time, wave[f"en_{ring}"], half, "rise")
    # the other ring's sweep may end later, so this ring's window closes after the deck
    falls = falls[(falls > start + ENABLE_EDGE) & (falls < stop)]
    rises = rises[(rises > start - ENABLE_EDGE) & (rises < stop)]
    if falls.size != len(sweep["arms"]) or rises.size != falls.size + 1:
        raise BenchError(f"{ring} ring: {falls.size} freezes and {rises.size} restarts in the sweep against "
                         f"{len(sweep['arms'])} points")
    for (begin, end, _), fall in zip(sweep["arms"], falls):
        if not begin < fall < end:
            raise BenchError(f"{ring} ring: a freeze at {fall * 1e9:.3f} ns lies outside its arming window")
    return list(zip(rises, list(falls) + [stop]))


def hold_and_restart(setting, laps, name):
    """The power-up level of each hold, each ring's rail running and frozen in every window, and the first
    lap after a restart from each freeze point of the sweep, on the ring nodes and on the phases."""
    directory = ngspice.workdir()
    runs = schedule(laps)
    data = f"{name}.txt"
    ngspice.run(hold_deck(setting, runs, directory, data), name, directory)
    wave = ngspice.read_wrdata(directory / data, hold_vectors())
    time = wave["time"]
    found = {}
    for ring in RINGS:
        prefix = f"x{ring}"
        ring_runs = runs[ring]["windows"]
        windows = []
        for start, stop in ring_runs[:HOLD_WINDOWS]:
            frozen_end = stop + FREEZE
            windows.append({
                "vt_running": mean_over(wave, f"{prefix}.vt", stop - 2 * laps[ring], stop),
                "vt_frozen": mean_over(wave, f"{prefix}.vt", frozen_end - 1e-9, frozen_end),
                "g_running": mean_over(wave, f"{prefix}.g", stop - 2 * laps[ring], stop),
                "g_frozen": mean_over(wave, f"{prefix}.g", frozen_end - 1e-9, frozen_end),
            })

        # the running lap from the last window, on the first phase
        start, stop = ring_runs[HOLD_WINDOWS - 1]
        lap_edges = rising(wave, f"{ring}_q0")
        lap_edges = lap_edges[(lap_edges > stop - WINDOW) & (lap_edges < stop)]
        if lap_edges.size < 3:
            raise BenchError(f"{ring} ring: only {lap_edges.size} phase edges in the last window")
        lap = float(np.polyfit(np.arange(lap_edges.size), lap_edges, 1)[0])

        signals = ["a", "b", "c"], [f"{ring}_q{k}" for k in range(3)]
        crossings = {name: rising(wave, name) for name in [f"{prefix}.{n}" for n in signals[0]] + signals[1]}
        points = []
        sweep = [(ring_runs[-1][0] + 0.5 * ENABLE_EDGE, ring_runs[-1][1] + 0.5 * ENABLE_EDGE)]
        sweep += sweep_runs(wave, ring, runs[ring])
        for (_, freeze), (restart_at, next_stop) in zip(sweep[:-1], sweep[1:]):
            before = crossings[f"{prefix}.a"]
            before = before[before < freeze]
            if before.size == 0:
                raise BenchError(f"{ring} ring: node a never rose before the freeze at {freeze * 1e9:.3f} ns")
            # the first lap after the restart, and the first edge's shift from where the ring's own time,
            # the freeze taken out, puts it; an edge let out during the freeze drops out modulo the lap
            errors, shifts = {}, {}
            for label, group in (("node", [f"{prefix}.{n}" for n in signals[0]]), ("phase", signals[1])):
                laps_found, shifts_found = [], []
                for signal in group:
                    every = crossings[signal]
                    after = every[(every > restart_at) & (every < next_stop)]
                    last = every[every < freeze]
                    if after.size < 2 or last.size == 0:
                        raise BenchError(f"{ring} ring: {signal} rose {after.size} times after the restart at "
                                         f"{restart_at * 1e9:.3f} ns")
                    laps_found.append(float((after[1] - after[0]) / lap - 1))
                    shift = (after[0] - (restart_at - freeze) - last[-1]) / lap
                    shifts_found.append(float(shift - np.round(shift)))
                errors[label] = max(laps_found, key=abs)
                shifts[label] = max(shifts_found, key=abs)

            # the nodes' drift over the freeze, from its settling to the restart
            settled = (time >= freeze + 0.2e-9) & (time <= freeze + 0.3e-9)
            ending = (time >= restart_at - 0.1e-9) & (time <= restart_at)
            drift = max(abs(float(wave[f"{prefix}.{n}"][ending].mean() - wave[f"{prefix}.{n}"][settled].mean()))
                        for n in signals[0])

            # the phases' rising edges from the last one before the freeze must go on in ring order
            labelled = sorted((t, k) for k in range(3) for t in crossings[signals[1][k]]
                              if freeze - lap < t < next_stop)
            order = all((b - a) % 3 == 1 for (_, a), (_, b) in zip(labelled, labelled[1:]))
            rail = mean_over(wave, f"{prefix}.vt", restart_at - 0.5e-9, restart_at) - windows[-1]["vt_running"]
            points.append({"point": float(freeze - before[-1]), "node": errors["node"], "phase": errors["phase"],
                           "node_shift": shifts["node"], "phase_shift": shifts["phase"], "drift": drift,
                           "order": order, "rail": rail})
        offsets = np.sort([p["point"] % lap for p in points])
        gaps = np.diff(np.concatenate([offsets, [offsets[0] + lap]]))
        found[ring] = {"powerup_g": float(wave[f"{prefix}.g"][0]),
                       "powerup_vt": float(wave[f"{prefix}.vt"][0]), "windows": windows, "lap": lap,
                       "points": points, "gap": float(gaps.max())}
    return found


def report_hold(label, found):
    """Print the rails running and frozen and the sweep's first laps of one setting."""
    ok = True
    for ring, result in found.items():
        key = f"{label}_{ring}"
        print(f"# {key}: power-up replica gate {result['powerup_g']:.3f} V, "
              f"rail {result['powerup_vt'] * 1e3:.1f} mV")
        for n, w in enumerate(result["windows"]):
            print(f"# {key} window {n + 1}: vt running {w['vt_running'] * 1e3:.1f} mV, frozen "
                  f"{w['vt_frozen'] * 1e3:.1f} mV; replica gate {w['g_running']:.3f} V running, {w['g_frozen']:.3f} V frozen")
        last = result["windows"][-1]
        shift = last["vt_frozen"] - last["vt_running"]
        print(f"{key}_vt_running_mv = {last['vt_running'] * 1e3:.1f}")
        print(f"{key}_vt_frozen_mv = {last['vt_frozen'] * 1e3:.1f}")
        ok &= abs(shift) <= RAIL_TOLERANCE
        if result["points"]:
            for p in sorted(result["points"], key=lambda p: p["point"] % result["lap"]):
                print(f"# {key} freeze {p['point'] % result['lap'] * 1e12:6.1f} ps into the lap: first lap "
                      f"{100 * p['node']:+.3f} % on the nodes, {100 * p['phase']:+.3f} % on the phases, shift "
                      f"{100 * p['node_shift']:+.3f} and {100 * p['phase_shift']:+.3f} % of a lap, node drift "
                      f"{p['drift'] * 1e3:.1f} mV, frozen rail {p['rail'] * 1e3:+.1f} mV from running"
                      + ("" if p["order"] else ", phases out of order"))
            node = max((p["node"] for p in result["points"]), key=abs)
            phase = max((p["phase"] for p in result["points"]), key=abs)
            misses = sum(1 for p in result["points"] if abs(p["phase"]) > RESTART_TOLERANCE
                         or abs(p["node"]) > RESTART_TOLERANCE or not p["order"])
            print(f"{key}_lap_ps = {result['lap'] * 1e12:.2f}")
            print(f"{key}_sweep_gap_ps = {result['gap'] * 1e12:.1f}")
            print(f"{key}_restart_node_pct = {100 * node:.3f}")
            print(f"{key}_restart_phase_pct = {100 * phase:.3f}")
            for signal in ("node", "phase"):
                shift = max((p[f"{signal}_shift"] for p in result["points"]), key=abs)
                print(f"{key}_restart_{signal}_shift_pct = {100 * shift:.3f}")
            print(f"{key}_restart_drift_mv = {max(p['drift'] for p in result['points']) * 1e3:.1f}")
            print(f"{key}_restart_rail_mv = {max((p['rail'] for p in result['points']), key=abs) * 1e3:+.1f}")
            print(f"{key}_restart_misses = {misses}")
            ok &= misses == 0 and result["gap"] <= SWEEP_GAP
    return ok


class Search:
    """Band, then binary search, of one ring's code towards a target delay; the other ring's setting is held."""

    def __init__(self, log):
        self.log = log
        self.runs = 0
        self.seen = {}
        self.order = []

    def rails(self, setting):
        """Each rail's level interpolated between the codes of its band already run, so that a window starts
        near its steady state, and whether every ring had a run of its band on both sides of its code.
        """
        rails, bracketed = {}, True
        for ring, (band, code) in setting.items():
            runs = sorted({(c, result[ring]["vt"]) for (key, _), result in self.seen.items()
                           for r, (b, c) in key if r == ring and b == band})
            below = [run for run in runs if run[0] <= code]
            above = [run for run in runs if run[0] >= code]
            if below and above:
                (c0, v0), (c1, v1) = below[-1], above[0]
                rails[ring] = v0 if c1 == c0 else v0 + (v1 - v0) * (code - c0) / (c1 - c0)
            else:
                bracketed = False
                rails[ring] = (below or above)[-1 if below else 0][1] if runs else COLD_RAIL
        return rails, bracketed

    def measure(self, setting, length=WINDOW):
        key = (tuple(sorted(setting.items())), length)
        if key not in self.seen:
            self.runs += 1
            rails, bracketed = self.rails(setting)
            if not bracketed:
                # a guessed rail runs once to find its level, and the window is taken from there
                first = window(setting, WINDOW, rails)
                rails = {ring: first[ring]["vt_end"] for ring in RINGS}
            self.seen[key] = window(setting, length, rails)
            self.order.append(key)
            found = self.seen[key]
            print(f"# run {self.runs}: " + ", ".join(
                f"{ring} band {band} code {code} tau {found[ring]['tau'] * 1e12:.3f} ps"
                for ring, (band, code) in sorted(setting.items())), file=self.log)
        return self.seen[key]

    def bands(self, setting):
        """Each band at both ends of both DACs: the spans, and full code at the top band."""
        spans = {ring: [] for ring in RINGS}
        for band in range(4):
            low = self.measure({ring: (band, 0) for ring in RINGS})
            high = self.measure({ring: (band, (1 << bits) - 1) for ring, bits in RINGS.items()})
            for ring in RINGS:
                spans[ring].append((low[ring]["tau"], high[ring]["tau"]))
        return spans, high

    def choose_band(self, spans, target):
        """The band whose span holds the target nearest its middle in log delay."""
        inside = [(abs(np.log(target) - 0.5 * np.log(slow * fast)), band)
                  for band, (slow, fast) in enumerate(spans) if fast <= target <= slow]
        if not inside:
            return None
        return min(inside)[1]

    def binary(self, ring, band, setting, target_of):
        """Binary search: a set bit speeds the ring up, so keep it while the ring is still too slow."""
        bits = RINGS[ring]
        code = 0
        for bit in reversed(range(bits)):
            trial = code | 1 << bit
            found = self.measure({**setting, ring: (band, trial)})
            if found[ring]["tau"] > target_of(found):
                code = trial
        return code


def trim(log=sys.stderr):
    """Slow ring to 90 ps within 1 %, then the fast ring to tau_s / tau_f = k / (k - 1) within 0.05 %."""
    search = Search(log)
    spans, full = search.bands({})
    slow_band = search.choose_band(spans["slow"], TAU_SLOW)
    if slow_band is None:
        raise BenchError("no slow band holds 90 ps: " + ", ".join(
            f"{a * 1e12:.1f} to {b * 1e12:.1f}" for a, b in spans["slow"]))
    fast_guess = TAU_SLOW / RATIO
    fast_band = search.choose_band(spans["fast"], fast_guess)
    if fast_band is None:
        raise BenchError("no fast band holds 82.5 ps: " + ", ".join(
            f"{a * 1e12:.1f} to {b * 1e12:.1f}" for a, b in spans["fast"]))

    middle = 1 << (RINGS["fast"] - 1)
    slow = search.binary("slow", slow_band, {"fast": (fast_band, middle)}, lambda found: TAU_SLOW)
    tried = [(code, found["slow"]["tau"]) for (key, _), found in search.seen.items()
             for ring, (band, code) in key if ring == "slow" and band == slow_band]
    for code in (slow, slow + 1):
        if code < 1 << RINGS["slow"]:
            found = search.measure({"slow": (slow_band, code), "fast": (fast_band, middle)})
            tried.append((code, found["slow"]["tau"]))
    slow, tau_slow = min(tried, key=lambda item: abs(item[1] / TAU_SLOW - 1))
    slow_setting = {"slow": (slow_band, slow)}

    fast_start = len(search.order)
    fast = search.binary("fast", fast_band, slow_setting, lambda found: found["slow"]["tau"] / RATIO)

    # bracket over long windows: step once if both codes lie on one side, keep the nearer
    def ratio_error(code):
        found = search.measure({**slow_setting, "fast": (fast_band, code)}, BRACKET_WINDOW)
        return found["slow"]["tau"] / found["fast"]["tau"] / RATIO - 1, found

    top = (1 << RINGS["fast"]) - 1
    low, high = min(fast, top - 1), min(fast, top - 1) + 1
    error_low, _ = ratio_error(low)
    error_high, _ = ratio_error(high)
    # a positive error is a fast ring that runs too fast, so it wants a lower code
    if error_low > 0 and error_high > 0 and low > 0:
        low, high = low - 1, low
    elif error_low < 0 and error_high < 0 and high < top:
        low, high = high, high + 1
    candidates = [(abs(ratio_error(code)[0]), code) for code in (low, high)]
    _, fast = min(candidates)
    error, found = ratio_error(fast)
    step = abs(ratio_error(high)[0] - ratio_error(low)[0])

    # the worst carry of a binary DAC is at its middle code
    carry = [search.measure({**slow_setting, "fast": (fast_band, code)}, BRACKET_WINDOW)["fast"]["tau"]
             for code in (middle - 1, middle)]
    carry_step = carry[0] / carry[1] - 1

    # independence: the slow ring's delay over the fast codes of the binary search, slow code held
    held = [search.seen[key]["slow"]["tau"] for key in search.order[fast_start:] if key[1] == WINDOW]
    return {
        "spans": spans, "full": full, "slow_band": slow_band, "slow": slow, "fast_band": fast_band, "fast": fast,
        "tau_slow": found["slow"]["tau"], "tau_fast": found["fast"]["tau"], "ratio_error": error,
        "vt_slow": found["slow"]["vt"], "vt_fast": found["fast"]["vt"], "found": found,
        "bracket_step": step, "carry_step": carry_step, "slow_spread": (max(held) - min(held)) / np.mean(held),
        "runs": search.runs,
    }


def band_steps(spans, bits):
    """Mean DAC step of each band, in % of the delay."""
    return [100 * (np.log(slow / fast) / ((1 << bits) - 1)) for slow, fast in spans]


def report(result, full):
    print(f"# slow spans (code 0 to full) by band: " + ", ".join(
        f"{a * 1e12:.2f}-{b * 1e12:.2f}" for a, b in result["spans"]["slow"]))
    print(f"# fast spans (code 0 to full) by band: " + ", ".join(
        f"{a * 1e12:.2f}-{b * 1e12:.2f}" for a, b in result["spans"]["fast"]))
    for ring in RINGS:
        f = full[ring]
        print(f"full_{ring}_tau_ps = {f['tau'] * 1e12:.2f}")
        print(f"full_{ring}_vt_mv = {f['vt'] * 1e3:.1f}")
        print(f"full_{ring}_edge_ps = {max(f['rise'], f['fall']) * 1e12:.1f}")
        print(f"full_{ring}_high_min_ps = {f['high_min'] * 1e12:.1f}")
        print(f"full_{ring}_high_max_ps = {f['high_max'] * 1e12:.1f}")
    slow_steps = band_steps(result["spans"]["slow"], RINGS["slow"])
    fast_steps = band_steps(result["spans"]["fast"], RINGS["fast"])
    print("# slow mean step by band, %: " + ", ".join(f"{s:.3f}" for s in slow_steps))
    print("# fast mean step by band, % of the ratio: " + ", ".join(f"{s:.4f}" for s in fast_steps))
    print(f"slow_band = {result['slow_band']}")
    print(f"slow_code = {result['slow']}")
    print(f"fast_band = {result['fast_band']}")
    print(f"fast_code = {result['fast']}")
    print(f"tau_slow_ps = {result['tau_slow'] * 1e12:.3f}")
    print(f"tau_fast_ps = {result['tau_fast'] * 1e12:.3f}")
    print(f"ratio = {result['tau_slow'] / result['tau_fast']:.5f}")
    print(f"ratio_error_pct = {100 * result['ratio_error']:.4f}")
    print(f"bracket_step_pct = {100 * result['bracket_step']:.4f}")
    print(f"carry_step_pct = {100 * result['carry_step']:.4f}")
    print(f"slow_spread_pct = {100 * result['slow_spread']:.4f}")
    margin = full["slow"]["high_min"] - full["fast"]["high_max"]
    print(f"full_high_margin_ps = {margin * 1e12:.1f}")
    for ring in RINGS:
        s = result["found"][ring]
        print(f"trimmed_{ring}_rise_ps = {s['rise'] * 1e12:.1f}")
        print(f"trimmed_{ring}_fall_ps = {s['fall'] * 1e12:.1f}")
        print(f"trimmed_{ring}_high_min_ps = {s['high_min'] * 1e12:.1f}")
        print(f"trimmed_{ring}_high_max_ps = {s['high_max'] * 1e12:.1f}")
    margin = result["found"]["slow"]["high_min"] - result["found"]["fast"]["high_max"]
    print(f"high_margin_ps = {margin * 1e12:.1f}")


def band_run():
    """Both ends of every band, with each fast band's overlap on the next, in % of the delay."""
    spans, _ = Search(sys.stderr).bands({})
    fast = spans["fast"]
    print("# fast spans (code 0 to full) by band: " + ", ".join(f"{a * 1e12:.3f}-{b * 1e12:.3f}" for a, b in fast))
    for band, step in enumerate(band_steps(fast, RINGS["fast"])):
        print(f"fast_step_band{band}_pct = {step:.4f}")
    for band in range(3):
        overlap = np.log(fast[band + 1][0] / fast[band][1])
        print(f"fast_overlap_band{band}_pct = {100 * overlap:.3f}")
        print(f"fast_overlap_band{band}_of_span = {overlap / np.log(fast[band + 1][0] / fast[band + 1][1]):.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


def hand_run(codes):
    """The hold decks at given codes, with the laps from one window at each setting."""
    trimmed = {"slow": tuple(codes[:2]), "fast": tuple(codes[2:])}
    top = {ring: (3, (1 << bits) - 1) for ring, bits in RINGS.items()}
    ok = True
    for label, setting in (("trimmed", trimmed), ("full", top)):
        found = window(setting, rails={ring: COLD_RAIL for ring in RINGS})
        laps = {ring: 6 * found[ring]["tau"] for ring in RINGS}
        ok &= report_hold(label, hold_and_restart(setting, laps, f"gro_hold_{label}"))
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0 if ok else 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="corner for a run by hand (tt, ss_hot, ff_cold)")
    parser.add_argument("--codes", type=int, nargs=4, metavar=("SLOW_BAND", "SLOW", "FAST_BAND", "FAST"),
                        help="run the hold decks alone at these codes, for a run by hand")
    parser.add_argument("--bands", action="store_true", help="the fast bands' spans and overlaps alone")
    args = parser.parse_args()
    if args.corner:
        settings = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.71, 125), "ff_cold": ("ff", 1.89, -40)}
        process, vdd, temp = settings[args.corner]
        os.environ.update(SIGNOFF_CORNER=args.corner, SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd),
                          SIGNOFF_TEMP=str(temp))
        os.environ.setdefault("SIGNOFF_DIR", str(ngspice.ROOT / "build" / "work" / f"gro_{args.corner}"))
    if args.codes:
        return hand_run(args.codes)
    if args.bands:
        return band_run()
    try:
        result = trim()
        trimmed = {"slow": (result["slow_band"], result["slow"]), "fast": (result["fast_band"], result["fast"])}
        top = {ring: (3, (1 << bits) - 1) for ring, bits in RINGS.items()}
        laps = {"trimmed": {ring: 6 * result[f"tau_{ring}"] for ring in RINGS},
                "full": {ring: 6 * result["full"][ring]["tau"] for ring in RINGS}}
        held = {label: hold_and_restart(setting, laps[label], f"gro_hold_{label}")
                for label, setting in (("trimmed", trimmed), ("full", top))}
    except (ngspice.SimulationError, BenchError) as error:
        print(f"gro bench failed: {error}")
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
        return 1
    report(result, result["full"])
    held_ok = all([report_hold(label, found) for label, found in held.items()])
    print(f"runs = {result['runs'] + len(held)}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    ok = (abs(result["tau_slow"] / TAU_SLOW - 1) <= SLOW_TOLERANCE and abs(result["ratio_error"]) <= RATIO_TOLERANCE)
    return 0 if ok and held_ok else 1


if __name__ == "__main__":
    sys.exit(main())
