#!/usr/bin/env python3
"""The slow ring alone, frozen at a few points of its lap, with parts of the freeze made ideal in turn.

Run by hand: python3 benches/ring_freeze.py --corner tt [--stage NAME]. Each variant runs once without a
freeze, as the ring's own time, and once for every freeze point; the error of an edge is its time after the
restart, the freeze taken out, against the same edge of the unfrozen run.
It reads the corner's models from build/dev/headers/CORNER.spice, a copy of the header.spice that signoff
writes into a run folder of the corner.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model.measure import edges  # noqa: E402
from ring_trim import CORNER_RAILS, CORNER_START  # noqa: E402

SETTLE = 6e-9
FREEZE = 8e-9
AFTER = 3e-9
ENABLE_EDGE = 30e-12
POINTS = 6
PHASE_LOAD = "40f"
NODES = ("a", "b", "c")
CORNERS = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.71, 125), "ff_cold": ("ff", 1.89, -40)}
# node clamp tracking time constant; it samples the node as the enable crosses half supply
TRACK_TAU = 0.5e-12


def cell_text(directory, stage, buffer=None):
    """The slow ring's cells from the build, its stages renamed to STAGE's copy and its phase buffers to
    BUFFER's, which takes the enables, when given."""
    lines = []
    extra = tuple(name for name in (stage, buffer) if name)
    for cell in ("bias", "gro_slow", "gro_slow_buffer", "gro_stage") + extra:
        text = (ngspice.ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        text = text.replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        if cell == "gro_slow" and stage:
            text = text.replace(" gro_stage\n", f" {stage}\n")
        if cell == "gro_slow" and buffer:
            for phase, node in (("q0", "b"), ("q1", "a"), ("q2", "c")):
                text = text.replace(f" {node} {phase} vdd vss gro_slow_buffer", f" {node} {phase} en en_b vdd vss {buffer}")
        path = Path(directory) / f"{cell}.spice"
        path.write_text(text)
        lines.append(f".include {path.name}")
    return "\n".join(lines)


def enable(vdd, freeze_at, inverted):
    low, high = (vdd, 0) if inverted else (0, vdd)
    points = [(0, high)]
    if freeze_at is not None:
        restart = freeze_at + FREEZE
        points += [(freeze_at, high), (freeze_at + ENABLE_EDGE, low), (restart, low), (restart + ENABLE_EDGE, high)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def deck(variant, freeze_at, directory, data, stage, stop, buffer=None):
    corner = ngspice.corner()
    vdd = corner["vdd"]
    band, code = CORNER_START[corner["name"]]["slow"]
    rails = CORNER_RAILS[corner["name"]]["slow"]
    half = 0.5 * vdd
    lines = [f"v_b{i} b{i} 0 {vdd if band >> i & 1 else 0}" for i in range(2)]
    lines += [f"v_t{i} t{i} 0 {vdd if code >> i & 1 else 0}" for i in range(6)]
    lines += [f"c_q{k} q{k} 0 {PHASE_LOAD}" for k in range(3)]
    if "rail" in variant:
        # the rail held at its running level: no sag while frozen, no lift at the restart
        lines.append(f"v_rail xslow.vt 0 {variant['rail']:.5f}")
    held = []
    if "clamp" in variant:
        held += [f"xslow.{node}" for node in NODES]
    if "inner" in variant:
        held += [f"xslow.xs{k}.{node}" for k in range(3) for node in ("head", "foot")]
    # each held node tracks while the enable is high and is tied to an ideal copy of itself while it is low
    for index, node in enumerate(held):
        lines += [
            f"b_track_{index} 0 held_{index} i = v(en) > {half} ? 1e-12 / {TRACK_TAU} * "
            f"(v({node}) - v(held_{index})) : 0",
            f"c_track_{index} held_{index} 0 1p",
            f"e_held_{index} source_{index} 0 held_{index} 0 1",
            f"s_clamp_{index} source_{index} {node} en_b 0 clamp",
        ]
    if held:
        lines.append(f".model clamp sw vt={half} vh=0.01 ron=1 roff=1e12")
    data_vectors = vectors()
    body = "\n".join(lines)
    return f"""* slow ring frozen at one point, {', '.join(variant) or 'as drawn'}
.include {ngspice.ROOT / 'build' / 'dev' / 'headers' / (corner['name'] + '.spice')}
{cell_text(directory, stage, buffer)}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
xslow vdd 0 vbn en en_b b0 b1 t0 t1 t2 t3 t4 t5 q0 q1 q2 gro_slow
ven en_source 0 pwl({enable(vdd, freeze_at, False)})
ren en_source en 100
venb en_b_source 0 pwl({enable(vdd, freeze_at, True)})
renb en_b_source en_b 100
{body}
.ic v(xslow.a)={vdd} v(xslow.b)=0 v(xslow.c)={vdd} v(xslow.vt)={rails['vt']} v(xslow.g)={rails['g']}
+ v(xslow.da)={vdd} v(xslow.db)=0 v(xslow.dc)={vdd}
.option method=trap klu
.control
set wr_singlescale
tran 1p {stop:.6e} 0 2p
wrdata {data} {' '.join(f'v({v})' for v in data_vectors)}
.endc
.end
"""


def vectors():
    return ([f"xslow.{n}" for n in NODES] + [f"q{k}" for k in range(3)] + ["xslow.vt", "en"]
            + [f"xslow.xs{k}.{n}" for k in range(3) for n in ("head", "foot")])


def simulate(variant, freeze_at, name, stage, buffer=None):
    directory = ngspice.workdir()
    stop = SETTLE + (FREEZE if freeze_at is not None else 0) + AFTER + 1e-9
    data = f"{name}.txt"
    ngspice.run(deck(variant, freeze_at, directory, data, stage, stop, buffer), name, directory)
    return ngspice.read_wrdata(directory / data, vectors())


def crossings(wave, signal, after):
    half = 0.5 * ngspice.corner()["vdd"]
    both = np.concatenate([edges(wave["time"], wave[signal], half, d) for d in ("rise", "fall")])
    return np.sort(both[both > after])


def compare(reference, frozen, freeze_at, lap):
    """First edge's error, first lap's error and the error three laps on, on nodes and on phases, with
    the nodes' drift over the freeze and the rail's step at the restart."""
    restart = freeze_at + FREEZE + 0.5 * ENABLE_EDGE
    result = {}
    for label, group in (("node", [f"xslow.{n}" for n in NODES]), ("phase", [f"q{k}" for k in range(3)])):
        first, later = [], []
        for signal in group:
            # an edge crossing mid-rail during the freeze is let out early, so each edge after the
            # restart is paired with the nearest edge of the unfrozen run
            ref = crossings(reference, signal, freeze_at - lap)
            got = crossings(frozen, signal, restart) - FREEZE
            if got.size < 7:
                raise RuntimeError(f"{signal}: {got.size} edges after the restart")
            error = [t - ref[np.argmin(abs(ref - t))] for t in got[:7]]
            first.append(error[0])
            later.append(error[6])
        result[label] = max(first, key=abs)
        result[label + "_later"] = max(later, key=abs)
    time = frozen["time"]
    settled = np.searchsorted(time, freeze_at + 0.25e-9)
    ending = np.searchsorted(time, restart - 0.5 * ENABLE_EDGE)
    result["drift"] = max((frozen[f"xslow.{n}"][ending] - frozen[f"xslow.{n}"][settled] for n in NODES), key=abs)
    at = np.searchsorted(time, freeze_at)
    result["jump"] = max((frozen[f"xslow.{n}"][settled] - frozen[f"xslow.{n}"][at] for n in NODES), key=abs)
    running = (time > freeze_at - 2 * lap) & (time < freeze_at)
    lifted = (time > restart) & (time < restart + 0.3e-9)
    result["rail_frozen"] = frozen["xslow.vt"][ending] - frozen["xslow.vt"][running].mean()
    result["rail_lift"] = frozen["xslow.vt"][lifted].max() - frozen["xslow.vt"][running].mean()
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--stage", help="a stage subckt from build/xschem to put in place of gro_stage")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--buffer", help="a phase buffer subckt (in out en en_b vdd vss) from build/xschem")
    parser.add_argument("--variants", default="drawn,clamp,rail,clamp+rail")
    args = parser.parse_args()
    process, vdd, temp = CORNERS[args.corner]
    os.environ.update(SIGNOFF_CORNER=args.corner, SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd),
                      SIGNOFF_TEMP=str(temp))
    os.environ.setdefault("SIGNOFF_DIR", str(ngspice.ROOT / "build" / "work" / f"ring_freeze_{args.corner}"))
    tag = "_".join(name for name in (args.stage or "gro_stage", args.buffer) if name)

    reference = simulate({}, None, f"{tag}_reference", args.stage, args.buffer)
    time = reference["time"]
    rises = edges(time, reference["xslow.a"], 0.5 * vdd, "rise")
    rises = rises[(rises > SETTLE - 3e-9) & (rises < SETTLE)]
    lap = float(np.polyfit(np.arange(rises.size), rises, 1)[0])
    inside = (time > SETTLE - 3e-9) & (time < SETTLE)
    rail = float(reference["xslow.vt"][inside].mean())
    print(f"# {tag}: lap {lap * 1e12:.2f} ps, stage {lap / 6 * 1e12:.2f} ps, rail {rail * 1e3:.1f} mV")
    # the ring's state repeats every third of a lap, the nodes rotated
    points = [rises[-1] + n * lap / 3 / args.points for n in range(args.points)]

    worst = {}
    for name in args.variants.split(","):
        variant = {}
        for part in ("clamp", "inner"):
            if part in name:
                variant[part] = True
        if "rail" in name:
            variant["rail"] = rail
        base = reference if not variant else simulate(variant, None, f"{tag}_{name}_reference", args.stage, args.buffer)
        for n, point in enumerate(points):
            frozen = simulate(variant, point, f"{tag}_{name}_{n}", args.stage, args.buffer)
            found = compare(base, frozen, point, lap)
            print(f"# {tag} {name:10s} freeze {(point - rises[-1]) * 1e12:6.1f} ps: first edge "
                  f"{found['node'] * 1e12:+6.2f} ps node, {found['phase'] * 1e12:+6.2f} ps phase; seventh "
                  f"{found['node_later'] * 1e12:+6.2f} / {found['phase_later'] * 1e12:+6.2f} ps; jump "
                  f"{found['jump'] * 1e3:+5.0f} mV, drift {found['drift'] * 1e3:+5.0f} mV, rail frozen "
                  f"{found['rail_frozen'] * 1e3:+5.1f} mV, lift {found['rail_lift'] * 1e3:+5.1f} mV")
            for key in ("node", "phase", "node_later", "phase_later"):
                worst[(name, key)] = max(worst.get((name, key), 0), abs(found[key]))
    for (name, key), value in worst.items():
        print(f"{tag}_{name}_{key}_ps = {value * 1e12:.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
