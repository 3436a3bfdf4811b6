#!/usr/bin/env python3
"""Walking-edge run of the plane comparator: the slow edge stepped across the fast one.

Run through signoff, or by hand with --corner, which takes the corner header from build/dev/headers
and the schematic netlist from build/xschem.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

FAST_HIGH = 240e-12
SLOW_HIGH = 270e-12
CLEAR_END = 0.4e-9
FIRST_LAP = 0.3e-9
LAP = 0.9e-9
STOP = 1.9e-9
MARGINS = (10, 3, 1, 0.3, 0.1, 0.03, 0.01)
BUDGET = 250e-12
LOADS = 2
PHASE_LOAD = "20f"
OUTPUT_LOAD = "4f"


def sources():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return header, netlist
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args, _ = parser.parse_known_args()
    header = ROOT / "build" / "dev" / "headers" / f"{args.corner}.spice"
    cell = ROOT / "build" / "xschem" / "tdc_arbiter.spice"
    folder = ngspice.workdir() / f"arbiter_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    restored = folder / "tdc_arbiter.spice"
    restored.write_text(cell.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends"))
    return str(header), str(restored)


# ring-like phase: a step into a three-stage taper, 60 ps edges into the phase load at ss_hot
def driver(name, rises, high):
    points = ["0 vdd"]
    for rise in rises:
        points += [f"{rise - 10e-12:.6e} vdd", f"{rise + 10e-12:.6e} 0",
                   f"{rise + high - 10e-12:.6e} 0", f"{rise + high + 10e-12:.6e} vdd"]
    return "\n".join([
        f"v{name}_src {name}_0 0 pwl({' '.join(points)})",
        f"x{name}_1 {name}_0 {name}_1 vdd vss taper_first",
        f"x{name}_2 {name}_1 {name}_2 vdd vss taper_middle",
        f"x{name}_3 {name}_2 {name} vdd vss taper_last",
        f"c{name} {name} vss {PHASE_LOAD}",
    ])


TAPER = """
.subckt taper_first a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
.subckt taper_middle a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
.ends
.subckt taper_last a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8
.ends
"""


def deck(header, netlist, skew, slow_high=SLOW_HIGH, before="ff", step=0.5e-12):
    fast = LAP
    slow = LAP + skew
    slow_rises = (FIRST_LAP - 100e-12, slow) if before == "sf" else (slow,)
    fast_rises = (fast,) if before == "none" else (FIRST_LAP, fast)
    loads = "\n".join(
        f"xload_s{k} vdd vss s idle_{k} clr load_sf{k} load_ff{k} tdc_arbiter\n"
        f"xload_f{k} vdd vss idle_{k} f clr load_sf{k}b load_ff{k}b tdc_arbiter"
        for k in range(LOADS))
    return f"""walking edge of the plane comparator
.include {header}
.include {netlist}
{TAPER}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vclr clr 0 pwl(0 vdd {CLEAR_END - 10e-12:.6e} vdd {CLEAR_END + 10e-12:.6e} 0)
{driver("f", fast_rises, FAST_HIGH)}
{driver("s", slow_rises, slow_high)}
{chr(10).join(f"vidle_{k} idle_{k} 0 0" for k in range(LOADS))}
xdut vdd vss s f clr sf ff tdc_arbiter
{loads}
csf sf vss {OUTPUT_LOAD}
cff ff vss {OUTPUT_LOAD}
.option method=trap klu reltol=1e-4 abstol=1e-13 vntol=1e-6
.control
set wr_singlescale
tran 0.2p {STOP:.4e} 0 {step:.3e}
wrdata walk.txt v(s) v(f) v(sf) v(ff) v(xdut.a) v(xdut.b)
quit
.endc
.end
"""


def crossing(time, value, level, rising=True, after=0.0):
    sign = 1 if rising else -1
    above = sign * (value - level) > 0
    for k in range(1, len(time)):
        if time[k] > after and above[k] and not above[k - 1]:
            t0, t1, v0, v1 = time[k - 1], time[k], value[k - 1], value[k]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def last_crossing(time, value, level):
    above = value > level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    if len(flips) == 0:
        return None
    k = flips[-1] + 1
    t0, t1, v0, v1 = time[k - 1], time[k], value[k - 1], value[k]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def walk(header, netlist, skew, folder, slow_high=SLOW_HIGH, before="ff"):
    name = f"walk_{before}_{slow_high * 1e12:.0f}_{skew * 1e12:+.5f}".replace("+", "p").replace("-", "m").replace(".", "_")
    directory = folder / name
    # a rare time-step failure at the stop time goes away with another step limit
    try:
        ngspice.run(deck(header, netlist, skew, slow_high, before), "walk", directory)
    except ngspice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        ngspice.run(deck(header, netlist, skew, slow_high, before, step=0.37e-12), "walk", directory)
    data = ngspice.read_wrdata(directory / "walk.txt", ["s", "f", "sf", "ff", "a", "b"])
    time = data["time"]
    vdd = float(np.median(data["f"][(time > LAP + 0.25e-9) & (time < LAP + 0.35e-9)]))
    t_f = crossing(time, data["f"], vdd / 2, after=LAP - 0.2e-9)
    t_s = crossing(time, data["s"], vdd / 2, after=LAP - 0.2e-9)
    result = {"skew": skew, "arrival": t_s - t_f, "later": max(t_s, t_f)}

    # the held decision: one output high at the end, the other low all through the lap
    lap = time > LAP - 0.1e-9
    sf, ff = data["sf"], data["ff"]
    if sf[-1] > 0.9 * vdd and ff[-1] < 0.1 * vdd:
        winner, loser, result["decision"] = sf, ff, "sf"
    elif ff[-1] > 0.9 * vdd and sf[-1] < 0.1 * vdd:
        winner, loser, result["decision"] = ff, sf, "ff"
    else:
        result["decision"] = "none"
        result["final"] = (float(sf[-1]) / vdd, float(ff[-1]) / vdd)
        return result
    # the arbiter's own nodes, apart by half the supply for good before the fast phase falls
    fall = crossing(time, data["f"], vdd / 2, rising=False, after=t_f)
    high = time < fall
    apart = np.abs(data["a"][high] - data["b"][high]) > 0.5 * vdd
    flips = np.nonzero(apart[1:] != apart[:-1])[0]
    flips = [time[high][k + 1] for k in flips if time[high][k + 1] > result["later"]]
    result["split"] = (flips[-1] - result["later"]) if flips and apart[-1] else float("nan")

    # a decision equal to the last lap's may never leave its rail
    clean = last_crossing(time[lap], winner[lap], 0.9 * vdd) or result["later"]
    result["clean"] = clean - result["later"]
    result["loser_peak"] = float(loser[time > clean].max()) / vdd
    before_lap = time < LAP - 50e-12
    result["first_lap"] = ("ff" if ff[before_lap][-1] > 0.9 * vdd else
                           "sf" if sf[before_lap][-1] > 0.9 * vdd else "none")

    # kickback: the later phase's excursion from its settled level once its edge is over
    later_phase = data["s"] if t_s > t_f else data["f"]
    top = crossing(time, later_phase, 0.9 * vdd, after=LAP - 0.2e-9)
    settled = float(np.median(later_phase[(time > top + 100e-12) & (time < top + 140e-12)]))
    window = (time > top + 40e-12) & (time < top + 140e-12)
    error = np.abs(later_phase[window] - settled)
    result["kick"] = float(error.max())
    loud = np.nonzero(error > 0.01 * vdd)[0]
    result["kick_settled"] = (time[window][loud[-1]] - top) if len(loud) else 40e-12
    return result


def threshold(runs, before, resolution=1e-15, bracket=20e-12):
    """Skew and arrival difference at which the decision flips, bisected from +-BRACKET.

    A bracket that does not hold both decisions is widened once to +-20 ps.
    """
    low, high = -bracket, bracket
    lo = runs(low, before=before)
    hi = runs(high, before=before)
    if (lo["decision"] != "sf" or hi["decision"] != "ff") and bracket < 20e-12:
        return threshold(runs, before, resolution, 20e-12)
    if lo["decision"] != "sf" or hi["decision"] != "ff":
        raise ngspice.SimulationError(f"no crossing between -20 and +20 ps: {lo['decision']} {hi['decision']}")
    while high - low > resolution:
        middle = (low + high) / 2
        r = runs(middle, before=before)
        if r["decision"] == "sf":
            low, lo = middle, r
        elif r["decision"] == "ff":
            high, hi = middle, r
        else:
            break
    return (low + high) / 2, (lo["arrival"] + hi["arrival"]) / 2


def characterise(header, netlist, folder, margins=MARGINS, resolution=1e-15, bracket=20e-12, log=sys.stdout):
    """Thresholds, held-decision delays by margin, time constants and aperture of one comparator.

    Returns the figures and the number of failures: a wrong or undecided held output, a losing output
    that rose, or a decision changed by the slow phase falling first.
    """
    def runs(skew, slow_high=SLOW_HIGH, before="ff"):
        return walk(header, netlist, skew, folder, slow_high, before)

    # slow edge later than the fast one by skew at the sources; sf means the slow phase rose first
    with ThreadPoolExecutor(2) as pool:
        (skew0, arrival0), (skew1, arrival1) = pool.map(
            lambda before: threshold(runs, before, resolution, bracket), ("ff", "sf"))
    figures = {"threshold_after_fast_ps": arrival0 * 1e12, "threshold_after_slow_ps": arrival1 * 1e12}
    print(f"# threshold {arrival0 * 1e12:.4f} ps after a fast-first lap, {arrival1 * 1e12:.4f} ps after a "
          f"slow-first lap (slow minus fast arrival at the comparator)", file=log)

    # margins from the threshold that holds after the opposite decision
    points = [(side, m) for m in margins for side in ("slow", "fast")]
    skews = [skew0 - m * 1e-12 if side == "slow" else skew1 + m * 1e-12 for side, m in points]
    # each point follows a lap that decided the other way
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda point: runs(point[1], before="ff" if point[0] == "slow" else "sf"),
                                zip([side for side, _ in points], skews)))
    failures = 0
    fit = {"sf": [], "ff": []}
    print(" margin_ps  side  decision  clean_ps  nodes_apart_ps  loser_peak  kick_mV  kick_settled_ps", file=log)
    for (side, margin), r in zip(points, results):
        expect = "sf" if side == "slow" else "ff"
        if r["decision"] != expect:
            failures += 1
            print(f"{margin:9.2f}  {side}  {r['decision']}  wrong or undecided", file=log)
            continue
        fit[expect].append((math.log(margin), r["clean"], r["split"]))
        print(f"{margin:9.2f}  {side}  {r['decision']:>8}  {r['clean'] * 1e12:8.1f}  {r['split'] * 1e12:14.1f}"
              f"  {r['loser_peak']:10.3f}"
              f"  {r['kick'] * 1e3:7.1f}  {r['kick_settled'] * 1e12:8.1f}", file=log)
        if r["loser_peak"] > 0.1:
            failures += 1
            print(f"   the losing output rose to {r['loser_peak']:.2f} of vdd", file=log)
        for reference in (0.1, 0.01):
            if math.isclose(margin, reference):
                key = f"clean_{side}_{str(reference).replace('.', 'p')}ps_ps"
                figures[key] = r["clean"] * 1e12

    for side, found in fit.items():
        small = [p for p in found if p[0] <= math.log(1.0)]
        if len(small) < 3:
            continue
        x, held, nodes = np.array(small).T
        slope, offset = np.polyfit(x, held, 1)
        at_01 = offset + slope * math.log(0.1)
        at_001 = offset + slope * math.log(0.01)
        aperture = 2 * math.exp((BUDGET - offset) / slope) if slope < 0 else float("nan")
        figures[f"held_tau_{side}_ps"] = -slope * 1e12
        figures[f"aperture_{side}_ps"] = aperture
        print(f"{side}: held output {-slope * 1e12:.1f} ps a factor e, {at_01 * 1e12:.1f} ps at 0.1 ps, "
              f"{at_001 * 1e12:.1f} ps at 0.01 ps, aperture at {BUDGET * 1e12:.0f} ps = {aperture:.4f} ps", file=log)
        good = np.isfinite(nodes)
        if good.sum() >= 3:
            node_slope = np.polyfit(x[good], nodes[good], 1)[0]
            figures[f"core_tau_{side}_ps"] = -node_slope * 1e12
            print(f"{side}: arbiter nodes {-node_slope * 1e12:.1f} ps a factor e", file=log)

    # the slow phase falling before the fast one, a decision either way
    for skew, expect in ((skew0 - 0.1e-12, "sf"), (skew1 + 0.1e-12, "ff")):
        r = runs(skew, slow_high=FAST_HIGH - 40e-12, before="ff" if expect == "sf" else "sf")
        ok = r["decision"] == expect
        failures += not ok
        print(f"slow falls first, 0.1 ps {expect}: {r['decision']}{'' if ok else ' WRONG'}", file=log)
    figures["comparator_failures"] = failures
    return figures, failures


def main():
    header, netlist = sources()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--threshold-only", action="store_true")
    args, _ = parser.parse_known_args()
    folder = ngspice.workdir() / f"arbiter_walk_{args.corner}"

    if args.threshold_only:
        # mismatch samples: one threshold, after a fast-first lap, in one process a sample
        skew0, arrival0 = threshold(lambda skew, before: walk(header, netlist, skew, folder, SLOW_HIGH, before),
                                    "ff", 1e-14)
        print(f"threshold = {arrival0 * 1e12:.4f} ps after a fast-first lap")
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
        return 0
    _, failures = characterise(header, netlist, folder)
    print(f"failures = {failures}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
