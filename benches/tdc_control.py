#!/usr/bin/env python3
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model.measure import edges  # noqa: E402

ROOT = ngspice.ROOT
CELLS = ["bias", "refbuf", "gro", "tdc_control", "phase_latch", "lap_counter12", "lap_counter5"]
SUPPLY = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}
CODES = {"tt": (48, 237), "ss_hot": (63, 255), "ff_cold": (36, 192)}
SLOW_BITS = 6
FAST_BITS = 8
EDGE = 50e-12

REFERENCE_RISE = 1.0e-9
SAMPLE_DELAY = 5e-9
INTERVAL = 60e-12
CLEAR_END = 0.6e-9
CAUGHT_RELEASE = 120e-12
FREEZE_FIRST = 1.2e-9
FREEZE_STEP = 20e-12
FREEZE_COUNT = 36

# stand-ins for cells not built here
PLANE_LOAD = "15f"
CLEAR_LOAD = "20f"

# ring state (q0, q1, q2) in firing order, q0 rising into position 0
POSITION = {(1, 0, 1): 0, (1, 0, 0): 1, (1, 1, 0): 2, (0, 1, 0): 3, (0, 1, 1): 4, (0, 0, 1): 5}
RISE = (0, 2, 4)
# the phase whose own edges are clear of the transitions into and out of each position
CHOICE = {0: 1, 1: 0, 2: 2, 3: 1, 4: 0, 5: 2}
RING_NODES = ("a", "c", "b")

DRIVER = """.subckt logic_driver vdd vss a y
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
.ends"""


class BenchError(RuntimeError):
    pass


def supply(corner):
    return SUPPLY[corner]


def cell_library(directory):
    """The listed cells' netlists in one file, with the top lines that xschem comments out restored."""
    lines = []
    for cell in CELLS:
        for line in (ROOT / "build" / "xschem" / f"{cell}.spice").read_text().splitlines():
            if line.startswith("**.subckt") or line.startswith("**.ends"):
                line = line[2:]
            if line.strip().lower() == ".end":
                continue
            lines.append(line)
    path = Path(directory) / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def includes(corner, directory):
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return ngspice.includes()
    header = ROOT / "build" / "dev" / "headers" / f"{corner}.spice"
    return f".include {header}\n.include {cell_library(directory)}"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def steps(vdd, times, start_high=False):
    """Points of a level that toggles at each of TIMES with EDGE-long ramps."""
    level = vdd if start_high else 0
    points = [(0, level)]
    for t in times:
        points.append((t, level))
        level = vdd - level
        points.append((t + EDGE, level))
    return points


def code_sources(slow, fast, vdd):
    lines = [f"vts{i} ts{i} 0 {vdd if slow >> i & 1 else 0}" for i in range(SLOW_BITS)]
    lines += [f"vtf{i} tf{i} 0 {vdd if fast >> i & 1 else 0}" for i in range(FAST_BITS)]
    return "\n".join(lines)


def counters(ring):
    """Counter instances of one ring (s or f): 12 bits on phase 0, 5 on phases 1 and 2."""
    low = f"l{ring}"
    return (f"x{low} vdd 0 {ring}q0 cnt_clr {' '.join(f'{low}{i}' for i in range(12))} lap_counter12\n"
            f"xm{ring} vdd 0 {ring}q1 cnt_clr {' '.join(f'm{ring}{i}' for i in range(5))} lap_counter5\n"
            f"xn{ring} vdd 0 {ring}q2 cnt_clr {' '.join(f'n{ring}{i}' for i in range(5))} lap_counter5")


def vectors():
    names = ["ref_clk", "fb_clk", "caught", "clr_catch", "en_s", "en_s_b", "en_f", "en_f_b", "phase_clk", "done",
             "sign", "xctl.armed", "cnt_clr"] + os.environ.get("FRONTEND_PROBES", "").split()
    for ring in "sf":
        names += [f"x{'slow' if ring == 's' else 'fast'}.{node}" for node in RING_NODES]
        names += [f"{ring}q{k}" for k in range(3)] + [f"p{ring}{k}" for k in range(3)]
        names += [f"l{ring}{i}" for i in range(12)] + [f"m{ring}{i}" for i in range(5)] + [f"n{ring}{i}" for i in range(5)]
    return names


def deck(corner, directory, data_file, freeze=None, stop=None, trim=None):
    """Both old rings run by tdc_control, with counters and phase latches on their phases.

    caught is high from power-up until just after the start, as a catch latch left set by the previous
    conversion would be, and rises again at FREEZE after ref_clk's rise (never, for a time-out).
    """
    vdd = supply(corner)
    slow, fast = CODES[corner]
    start = REFERENCE_RISE
    caught_times = [start + CAUGHT_RELEASE] + ([start + freeze] if freeze is not None else [])
    reference = [start, start + SAMPLE_DELAY]
    feedback = [start + INTERVAL, start + INTERVAL + SAMPLE_DELAY]
    trim_level = "0"
    enable = pwl([(0, 0), (0.2e-9, 0), (0.2e-9 + EDGE, vdd)])
    if trim:
        enable = "0"
        reference, trim_times, caught_times = trim["reference"], trim["trim"], trim["caught"]
        feedback = []
        trim_level = pwl(steps(vdd, trim_times))
    stop = stop or start + SAMPLE_DELAY + 0.1e-9
    rings = " ".join(f"v(x{ring}.a)={vdd} v(x{ring}.b)=0 v(x{ring}.c)={vdd}" for ring in ("slow", "fast"))
    readout = (f"xlatch vdd 0 phase_clk sq0 sq1 sq2 fq0 fq1 fq2 ps0 ps1 ps2 pf0 pf1 pf2 phase_latch\n"
               f"{counters('s')}\n{counters('f')}")
    if os.environ.get("FRONTEND_LIGHT"):
        readout = "\n".join(f"r{n} {n} 0 1meg" for n in vectors() if n[:1] in "lmnp" and n[1:2] in "sf")
    plane = "\n".join(f"cplane_{ring}q{k} {ring}q{k} 0 {PLANE_LOAD}" for ring in "sf" for k in range(3))
    return f"""* tdc control, rings and counters, {corner}
{includes(corner, directory)}
{DRIVER}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
vref ref_source 0 {pwl(steps(vdd, reference))}
rref ref_source ref_in 50
xrefbuf vdd 0 ref_in ref_clk refbuf
vfb fb_source 0 {pwl(steps(vdd, feedback))}
rfb fb_source fb_in 50
xfbbuf vdd 0 fb_in fb_clk refbuf
cwire_ref ref_clk 0 20f
cwire_fb fb_clk 0 20f
vtdc_en tdc_en 0 {enable}
vtrim trim 0 {trim_level}
* catch latch output and counter clear as buffered logic pulses
vcaught caught_source 0 {pwl(steps(vdd, caught_times, start_high=True))}
xcaught vdd 0 caught_source caught logic_driver
vclr clr_source 0 {pwl(steps(vdd, [CLEAR_END], start_high=True))}
xclr vdd 0 clr_source cnt_clr logic_driver
{code_sources(slow, fast, vdd)}
xctl vdd 0 tdc_en trim ref_clk fb_clk caught en_s en_s_b en_f en_f_b clr_catch sign done phase_clk tdc_control
cclear clr_catch 0 {CLEAR_LOAD}
xslow vdd 0 vbn en_s en_s_b 0 0 0 {' '.join(f'ts{i}' for i in range(6))} sq0 sq1 sq2 gro
xfast vdd 0 vbn en_f en_f_b vdd {' '.join(f'tf{i}' for i in range(8))} fq0 fq1 fq2 gro
{plane}
{readout}
.ic {rings}
.option method=trap klu
.control
set wr_singlescale
tran 5p {stop:.6e} 0 20p
wrdata {data_file} {' '.join(f'v({v})' for v in vectors())}
.endc
.end
"""


def simulate(corner, name, freeze=None, stop=None, trim=None):
    directory = ROOT / "build" / "dev" / "frontend" / corner
    directory.mkdir(parents=True, exist_ok=True)
    data = directory / f"{name}.txt"
    if os.environ.get("FRONTEND_REUSE") and data.exists():
        return ngspice.read_wrdata(data, vectors())
    ngspice.run(deck(corner, directory, data.name, freeze, stop, trim), name, directory)
    return ngspice.read_wrdata(data, vectors())


def crossing(wave, name, direction, after=0.0, fraction=0.5, vdd=1.8):
    times = edges(wave["time"], wave[name], fraction * vdd, direction)
    times = times[times > after]
    if times.size == 0:
        raise BenchError(f"{name} never {direction}s after {after * 1e9:.3f} ns")
    return times[0]


def level(wave, name, at):
    return float(np.interp(at, wave["time"], wave[name]))


def bit(wave, name, at, vdd):
    value = level(wave, name, at) / vdd
    if 0.1 < value < 0.9:
        raise BenchError(f"{name} sits at {value:.2f} of vdd at the sample")
    return int(value > 0.5)


def decode(state, counts, clear_state, wrap=32):
    """Edge count since the clear from the latched phase levels and the three counters' values."""
    if state not in POSITION:
        raise BenchError(f"latched ring state {state} is not a ring state")
    position, cleared = POSITION[state], POSITION[clear_state]
    phase = CHOICE[position]
    rise = RISE[phase]
    laps = counts[phase] % wrap + (cleared - rise) // 6
    place = rise + 6 * laps + (position - rise) % 6
    return place // 2 - cleared // 2, phase


def ring_reading(wave, ring, sample, vdd, clear_state):
    instance = "xslow" if ring == "s" else "xfast"
    state = tuple(bit(wave, f"p{ring}{k}", sample, vdd) for k in range(3))
    low = sum(bit(wave, f"l{ring}{i}", sample, vdd) << i for i in range(12))
    middle = sum(bit(wave, f"m{ring}{i}", sample, vdd) << i for i in range(5))
    last = sum(bit(wave, f"n{ring}{i}", sample, vdd) << i for i in range(5))
    count, phase = decode(state, (low, middle, last), clear_state)
    # measured on each node's running swing, as a starved node falls only to its rail: a rise from
    # under 30 % to past 70 % must be counted, one that never started from under 15 % past 30 % must not
    enable = f"en_{ring}"
    running = (wave["time"] > crossing(wave, enable, "rise", 0, vdd=vdd) + 0.3e-9)
    running &= wave["time"] < crossing(wave, enable, "fall", REFERENCE_RISE, vdd=vdd)

    def rises(armed_below, counted_above):
        total = 0
        for node in RING_NODES:
            wave_node = wave[f"{instance}.{node}"]
            low_level, high_level = wave_node[running].min(), wave_node[running].max()
            armed = False
            for value in (wave_node - low_level) / (high_level - low_level):
                if value < armed_below:
                    armed = True
                elif armed and value > counted_above:
                    total += 1
                    armed = False
        return total

    return {"state": state, "counts": (low, middle, last), "phase": phase, "count": int(count),
            "least": rises(0.3, 0.7), "least_past_90": rises(0.3, 0.9), "most": rises(0.15, 0.3)}


def settle(wave, ring, counter, bits, vdd):
    """From the counter's last clock rise to the last crossing of any of its bits."""
    clock = edges(wave["time"], wave[f"{ring}q{counter}"], 0.5 * vdd, "rise")
    if clock.size == 0:
        return None
    prefix = f"{'lmn'[counter]}{ring}"
    last = max((edges(wave["time"], wave[f"{prefix}{i}"], 0.5 * vdd, direction).max(initial=0)
                for i in range(bits) for direction in ("rise", "fall")))
    return last - clock[-1] if last > clock[-1] else None


def timing(wave, vdd, freeze=None):
    """Front end timing of one run, in seconds."""
    start = REFERENCE_RISE
    out = {}
    clear_rise = crossing(wave, "clr_catch", "rise", start, vdd=vdd)
    out["clr_catch_width"] = crossing(wave, "clr_catch", "fall", clear_rise, vdd=vdd) - clear_rise
    out["clr_catch_start"] = clear_rise - crossing(wave, "ref_clk", "rise", start - 0.1e-9, vdd=vdd)
    clear_fall = clear_rise + out["clr_catch_width"]
    out["clr_catch_before_en_s"] = crossing(wave, "en_s", "rise", start, vdd=vdd) - clear_rise
    fast_start = crossing(wave, "en_f", "rise", start, vdd=vdd)
    out["clr_catch_before_en_f"] = fast_start - clear_rise
    fast_edges = np.sort(np.concatenate([edges(wave["time"], wave[f"fq{k}"], 0.5 * vdd, "rise") for k in range(3)]))
    fast_edges = fast_edges[fast_edges > fast_start]
    out["clr_catch_end_before_second_fast_edge"] = fast_edges[1] - clear_fall if fast_edges.size > 1 else None
    caught_fall = crossing(wave, "caught", "fall", start, vdd=vdd)
    out["arm_after_caught_fall"] = crossing(wave, "xctl.armed", "rise", start, vdd=vdd) - caught_fall
    if freeze is not None:
        caught = crossing(wave, "caught", "rise", start + freeze - 0.1e-9, vdd=vdd)
        end = caught
    else:
        end = crossing(wave, "ref_clk", "fall", start, vdd=vdd)
    for net in ("en_s", "en_f"):
        out[f"{net}_fall"] = crossing(wave, net, "fall", end - 20e-12, vdd=vdd) - end
        out[f"{net}_b_rise"] = crossing(wave, f"{net}_b", "rise", end - 20e-12, vdd=vdd) - end
    freeze_time = end + out["en_f_fall"]
    out["phase_clk_after_freeze"] = crossing(wave, "phase_clk", "rise", freeze_time - 50e-12, vdd=vdd) - freeze_time
    out["done_after_freeze"] = crossing(wave, "done", "rise", freeze_time - 50e-12, vdd=vdd) - freeze_time
    latched = [crossing(wave, "phase_clk", "rise", freeze_time - 50e-12, vdd=vdd)]
    for name in [f"p{ring}{k}" for ring in "sf" for k in range(3)]:
        for direction in ("rise", "fall"):
            times = edges(wave["time"], wave[name], 0.5 * vdd, direction)
            times = times[times > latched[0]]
            latched += list(times)
    out["latches_settled_after_freeze"] = max(latched) - freeze_time
    out["done_before_sample"] = start + SAMPLE_DELAY - (end + out["done_after_freeze"])
    for ring in "sf":
        for counter, bits in ((0, 12), (1, 5), (2, 5)):
            out[f"settle_{'lmn'[counter]}{ring}"] = settle(wave, ring, counter, bits, vdd)
    return out


def freeze_sweep(corner, count=FREEZE_COUNT, jobs=2, log=sys.stdout):
    """Freezes every FREEZE_STEP across one lap; each ring's decoded count against its own edges."""
    vdd = supply(corner)
    offsets = [FREEZE_FIRST + i * FREEZE_STEP for i in range(count)]
    names = [f"freeze_{round(o * 1e12)}" for o in offsets]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        waves = list(pool.map(lambda args: simulate(corner, *args), zip(names, offsets)))
    clear_state = (1, 1, 0)
    rows, failures, failures_90 = [], 0, 0
    previous = {}
    for offset, wave in zip(offsets, waves):
        sample = REFERENCE_RISE + SAMPLE_DELAY - 10e-12
        row = {"freeze_ps": round(offset * 1e12), "timing": timing(wave, vdd, offset)}
        for ring in "sf":
            try:
                reading = ring_reading(wave, ring, sample, vdd, clear_state)
            except BenchError as error:
                reading = {"error": str(error)}
            fault = []
            if "error" in reading:
                fault.append(reading["error"])
            else:
                if not reading["least"] <= reading["count"] <= reading["most"]:
                    fault.append(f"count {reading['count']} outside {reading['least']} to {reading['most']} edges")
                if ring in previous and previous[ring] is not None:
                    step = reading["count"] - previous[ring]
                    if step not in (0, 1):
                        fault.append(f"count stepped by {step}")
            previous[ring] = reading.get("count")
            reading["fault"] = fault
            failures += bool(fault)
            # the same check with a rise that must be counted only once past 90 % of the swing
            if "error" in reading or not reading["least_past_90"] <= reading["count"] <= reading["most"] or any(
                    "stepped" in f for f in fault):
                failures_90 += 1
            row[ring] = reading
        rows.append(row)
        if log:
            cells = []
            for ring in "sf":
                r = row[ring]
                if "error" in r:
                    cells.append(f"{ring}: {r['error']}")
                else:
                    cells.append(f"{ring}: state {r['state']} counts {r['counts']} phase {r['phase']} "
                                 f"count {r['count']} edges {r['least']}-{r['most']}"
                                 f"{' FAIL ' + '; '.join(r['fault']) if r['fault'] else ''}")
            print(f"freeze {row['freeze_ps']} ps | " + " | ".join(cells), file=log)
    for ring in "sf":
        counts = [r[ring].get("count") for r in rows]
        steps_seen = [b - a for a, b in zip(counts, counts[1:]) if a is not None and b is not None]
        if log:
            print(f"{ring} ring: decoded {counts[0]} to {counts[-1]}, {steps_seen.count(1)} unit steps, "
                  f"{len(steps_seen) - steps_seen.count(0) - steps_seen.count(1)} other steps", file=log)
    return {"corner": corner, "freezes": len(rows), "ring_readings": 2 * len(rows), "failures": failures,
            "failures_past_90": failures_90,
            "rows": rows}


def timeout(corner, log=sys.stdout):
    """No catch: the conversion must end on ref_clk's fall."""
    vdd = supply(corner)
    wave = simulate(corner, "timeout", None, REFERENCE_RISE + SAMPLE_DELAY + 2.2e-9)
    out = timing(wave, vdd, None)
    sample = REFERENCE_RISE + SAMPLE_DELAY + 2.1e-9
    out["caught_at_end"] = level(wave, "caught", sample) / vdd
    out["done_level"] = level(wave, "done", sample) / vdd
    for ring in "sf":
        try:
            out[f"reading_{ring}"] = ring_reading(wave, ring, sample, vdd, (1, 1, 0))
        except BenchError as error:
            out[f"reading_{ring}"] = {"error": str(error)}
    if log:
        print(json.dumps(out, indent=1, default=str), file=log)
    return out


TRIM_PERIOD = 2e-9


def trim_window(corner, log=sys.stdout):
    """trim raised before one ref_clk rise and dropped before the next but one, with tdc_en low as the
    logic holds it while trimming, and a catch inside the window that must not freeze it."""
    vdd = supply(corner)
    start = REFERENCE_RISE
    reference = []
    for k in range(4):
        reference += [start + k * TRIM_PERIOD, start + (k + 0.5) * TRIM_PERIOD]
    plan = {"reference": reference, "trim": [start - 0.5e-9, start + 1.5 * TRIM_PERIOD],
            "caught": [start + CAUGHT_RELEASE, start + 1.2e-9]}
    wave = simulate(corner, "trim", stop=start + 3 * TRIM_PERIOD + 1e-9, trim=plan)
    rising = edges(wave["time"], wave["ref_clk"], 0.5 * vdd, "rise")
    out = {}
    for net in ("en_s", "en_f"):
        up = edges(wave["time"], wave[net], 0.5 * vdd, "rise")
        down = edges(wave["time"], wave[net], 0.5 * vdd, "fall")
        out[f"{net}_rises"] = [round((t - rising[0]) * 1e12) for t in up]
        out[f"{net}_falls"] = [round((t - rising[0]) * 1e12) for t in down]
    out["window_open_ref_edge_ps"] = 0
    out["window_close_ref_edge_ps"] = round((rising[2] - rising[0]) * 1e12)
    out["caught_rise_ps"] = round((crossing(wave, "caught", "rise", start + 1e-9, vdd=vdd) - rising[0]) * 1e12)
    for net in ("done", "phase_clk"):
        out[f"{net}_rises"] = [round((t - rising[0]) * 1e12) for t in edges(wave["time"], wave[net], 0.5 * vdd, "rise")]
        out[f"{net}_falls"] = [round((t - rising[0]) * 1e12) for t in edges(wave["time"], wave[net], 0.5 * vdd, "fall")]
    out["slow_edges_in_window"] = sum(edges(wave["time"], wave[f"sq{k}"], 0.5 * vdd, "rise").size for k in range(3))
    out["fast_edges_in_window"] = sum(edges(wave["time"], wave[f"fq{k}"], 0.5 * vdd, "rise").size for k in range(3))
    if log:
        print(json.dumps(out), file=log)
    return out


COUNTER_PERIOD = 500e-12
COUNTER_EDGES = 32
COUNTER_HOLD = 20e-9
COUNTER_CLEAR = 1e-9
COUNTER_AFTER = 3


def counter_deck(corner, directory, data_file, hold_high, header=None):
    """Both counters on one buffered clock: COUNTER_EDGES edges, a long hold frozen high or low, a clear
    at that level, and COUNTER_AFTER more edges."""
    vdd = supply(corner)
    first = 1e-9
    rises = [first + k * COUNTER_PERIOD for k in range(COUNTER_EDGES)]
    hold_end = rises[-1] + COUNTER_HOLD
    clear = (hold_end, hold_end + COUNTER_CLEAR)
    after = [clear[1] + 1e-9 + k * COUNTER_PERIOD for k in range(COUNTER_AFTER)]
    toggles = []
    for t in rises[:-1]:
        toggles += [t, t + COUNTER_PERIOD / 2]
    if hold_high:
        toggles += [rises[-1], clear[1] + 0.6e-9]
    else:
        toggles += [rises[-1], rises[-1] + COUNTER_PERIOD / 2]
    for t in after:
        toggles += [t, t + COUNTER_PERIOD / 2]
    stop = after[-1] + 2e-9
    names = ["clk", "cnt_clr"] + [f"c12_{i}" for i in range(12)] + [f"c5_{i}" for i in range(5)]
    names += os.environ.get("COUNTER_PROBES", "").split()
    header_line = f".include {header}\n.include {cell_library(directory)}" if header else includes(corner, directory)
    text = f"""* lap counters, hold frozen {'high' if hold_high else 'low'}, {corner}
{header_line}
{DRIVER}
vdd vdd 0 {vdd}
vclk clk_source 0 {pwl(steps(vdd, toggles))}
xclk vdd 0 clk_source clk_b logic_driver
xclk2 vdd 0 clk_b clk logic_driver
cclk clk 0 {PLANE_LOAD}
vclr clr_source 0 {pwl(steps(vdd, [CLEAR_END, clear[0], clear[1]], start_high=True))}
xclr vdd 0 clr_source cnt_clr logic_driver
x12 vdd 0 clk cnt_clr {' '.join(f'c12_{i}' for i in range(12))} lap_counter12
x5 vdd 0 clk cnt_clr {' '.join(f'c5_{i}' for i in range(5))} lap_counter5
.option method=trap klu
.control
set wr_singlescale
tran 5p {stop:.6e} 0 20p
wrdata {data_file} {' '.join(f'v({v})' for v in names)}
.endc
.end
"""
    return text, names, rises, after, hold_end, clear


def counter_run(corner, hold_high, header=None, label=None, log=sys.stdout):
    vdd = supply(corner)
    label = label or corner
    directory = ROOT / "build" / "dev" / "frontend" / label
    directory.mkdir(parents=True, exist_ok=True)
    name = f"counter_{'high' if hold_high else 'low'}"
    data = directory / f"{name}.txt"
    text, names, rises, after, hold_end, clear = counter_deck(corner, directory, data.name, hold_high, header)
    ngspice.run(text, name, directory)
    wave = ngspice.read_wrdata(data, names)
    clock = edges(wave["time"], wave["clk"], 0.5 * vdd, "rise")

    def value(prefix, bits, at):
        return sum(bit(wave, f"{prefix}{i}", at, vdd) << i for i in range(bits))

    faults = []
    if clock.size != COUNTER_EDGES + COUNTER_AFTER:
        faults.append(f"{clock.size} clock edges, expected {COUNTER_EDGES + COUNTER_AFTER}")
    # a ripple counter is read only once it has stopped: after the hold, after the clear and at the end
    checks = [(hold_end - 1e-12, COUNTER_EDGES), (clear[1] + 0.4e-9, 0), (wave["time"][-1] - 1e-12, COUNTER_AFTER)]
    for at, expected in checks:
        for prefix, bits in (("c12_", 12), ("c5_", 5)):
            try:
                got = value(prefix, bits, at)
            except BenchError as error:
                faults.append(f"{bits}-bit at {at * 1e9:.2f} ns: {error}")
                continue
            if got != expected % (1 << bits):
                faults.append(f"{bits}-bit reads {got} at {at * 1e9:.2f} ns, expected {expected % (1 << bits)}")

    def settled(prefix, bits, start, end):
        last = [t for i in range(bits) for d in ("rise", "fall")
                for t in edges(wave["time"], wave[f"{prefix}{i}"], 0.5 * vdd, d) if start < t < end]
        return max(last) - start if last else None

    out = {"label": label, "hold": "high" if hold_high else "low", "faults": faults}
    last_edge = clock[COUNTER_EDGES - 1]
    for prefix, bits in (("c12_", 12), ("c5_", 5)):
        out[f"settle_{bits}_after_edge_{COUNTER_EDGES}"] = settled(prefix, bits, last_edge, hold_end)
        out[f"settle_{bits}_bit4_after_edge_{COUNTER_EDGES}"] = settled(f"{prefix}4"[:-1], 5, last_edge, hold_end) \
            if False else max((t - last_edge for d in ("rise", "fall")
                               for t in edges(wave["time"], wave[f"{prefix}4"], 0.5 * vdd, d) if last_edge < t < hold_end),
                              default=None)
    held = (wave["time"] > last_edge + 2e-9) & (wave["time"] < hold_end)
    out["hold_worst_level"] = max(min(wave[f"{prefix}{i}"][held].max(), vdd - wave[f"{prefix}{i}"][held].min()) / vdd
                                  for prefix, bits in (("c12_", 12), ("c5_", 5)) for i in range(bits))
    out["hold_ns"] = (hold_end - last_edge - 2e-9) * 1e9
    if log:
        print(json.dumps(out, default=str), file=log)
    return out


def summary(sweep, log=sys.stdout):
    keys = list(sweep["rows"][0]["timing"])
    for key in keys:
        values = [r["timing"][key] for r in sweep["rows"] if r["timing"][key] is not None]
        if values:
            print(f"{sweep['corner']} {key}: {min(values) * 1e12:.1f} to {max(values) * 1e12:.1f} ps", file=log)
    print(f"{sweep['corner']} freeze sweep: {sweep['failures']} failures in {sweep['ring_readings']} ring readings "
          f"({sweep['freezes']} freezes); {sweep['failures_past_90']} with a rise counted only past 90 % of its swing",
          file=log)
    print(f"freeze_failures = {sweep['failures']}", file=log)
    print(f"freeze_readings = {sweep['ring_readings']}", file=log)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=list(SUPPLY))
    parser.add_argument("--only", choices=["sweep", "timeout", "single", "counter", "trim"])
    parser.add_argument("--header", help="a scratch corner header for the counter hold check")
    parser.add_argument("--label", help="run folder name for a scratch header")
    parser.add_argument("--freeze", type=float, default=FREEZE_FIRST * 1e12, help="ps after ref_clk, single run")
    parser.add_argument("--count", type=int, default=FREEZE_COUNT)
    args = parser.parse_args()
    directory = ROOT / "build" / "dev" / "frontend"
    directory.mkdir(parents=True, exist_ok=True)
    results = {}
    if args.only == "single":
        wave = simulate(args.corner, "single", args.freeze * 1e-12)
        out = timing(wave, supply(args.corner), args.freeze * 1e-12)
        for key, value in out.items():
            print(f"{key}: {value * 1e12:.1f} ps" if value is not None else f"{key}: none")
        return
    if args.only == "trim":
        trim_window(args.corner)
        return
    if args.only == "counter":
        for hold_high in (True, False):
            counter_run(args.corner, hold_high, args.header, args.label)
        return
    if args.only in (None, "timeout"):
        results["timeout"] = timeout(args.corner)
    if args.only in (None, "sweep"):
        sweep = freeze_sweep(args.corner, args.count)
        summary(sweep)
        results["sweep"] = sweep
    (directory / f"{args.corner}_{args.only or 'all'}.json").write_text(json.dumps(results, indent=1, default=str))
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
