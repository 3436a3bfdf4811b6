#!/usr/bin/env python3
"""Whole comparator plane driven by ring-like phases, the interval walked across one step.

Run through signoff, or by hand with --corner (header from build/dev/headers, netlists from build/xschem).
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice  # noqa: E402
from arbiter import PHASE_LOAD, TAPER, crossing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

TAU_SLOW = 90e-12
TAU_FAST = 82.5e-12
SLOW_STEP = 2 * TAU_SLOW
FAST_STEP = 2 * TAU_FAST
SLOW_HIGH = 270e-12
FAST_HIGH = 240e-12
STEP = SLOW_STEP - FAST_STEP
SLOW_START = 0.5e-9
CLEAR_END = 0.3e-9
RELEASE_LEAD = 100e-12
AFTER_CATCH = 400e-12
NEAR = 1e-12
# a dip of an idle catch-latch input below this part of the supply counts as a runt
RUNT = 0.75
CELLS = ("tdc_arbiter", "tdc_catch")


# restores the top cell's commented .subckt header, continuation lines included
def restore(text):
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.startswith("**.subckt"):
            lines[k] = line[2:]
            follow = k + 1
            while lines[follow].startswith("*+"):
                lines[follow] = lines[follow][1:]
                follow += 1
        elif line.startswith("**.ends"):
            lines[k] = line[2:]
    return "\n".join(lines) + "\n"


def sources():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return header, [netlist, str(ROOT / "spice" / "tdc_plane.sp")]
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args, _ = parser.parse_known_args()
    header = ROOT / "build" / "dev" / "headers" / f"{args.corner}.spice"
    folder = ngspice.workdir() / f"plane_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    files = []
    for cell in CELLS:
        restored = folder / f"{cell}.spice"
        text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        restored.write_text(restore(text))
        files.append(str(restored))
    return str(header), files + [str(ROOT / "spice" / "tdc_plane.sp")]


# ideal rising edges of both rings: slow ring first, fast ring the interval later
def edges(interval, fast_high_at_start):
    slow = [(SLOW_START + n * SLOW_STEP, n % 3) for n in range(12)]
    # the slow phase left high by the last freeze rose one step before the restart
    slow.insert(0, (SLOW_START - SLOW_STEP, 2))
    fast_start = SLOW_START + interval
    fast = [(fast_start + j * FAST_STEP, j % 3) for j in range(12)]
    held = [(fast_start - FAST_STEP, 2)] if fast_high_at_start else []
    return slow, fast, held, fast_start


def expected(slow, fast, limit=NEAR):
    """Catch index 3i+m of the first coincidence, the next one, and the first one's distance from a threshold."""
    found = []
    for j in range(1, len(fast)):
        earlier, later = fast[j - 1][0], fast[j][0]
        for n in range(len(slow) - 1):
            if slow[n][0] <= earlier < slow[n + 1][0] and later < slow[n + 1][0]:
                margin = min(earlier - slow[n][0], slow[n + 1][0] - later)
                found.append((3 * fast[j][1] + slow[n][1], later, margin))
        if len(found) >= 2:
            break
    return found


def driver(name, intervals, high_at_start):
    points = [f"0 {'0' if high_at_start else 'vdd'}"]
    for rise, fall in intervals:
        if rise is not None:
            points += [f"{rise - 10e-12:.6e} vdd", f"{rise + 10e-12:.6e} 0"]
        points += [f"{fall - 10e-12:.6e} 0", f"{fall + 10e-12:.6e} vdd"]
    return "\n".join([
        f"v{name}_src {name}_0 0 pwl({' '.join(points)})",
        f"x{name}_1 {name}_0 {name}_1 vdd vss taper_first",
        f"x{name}_2 {name}_1 {name}_2 vdd vss taper_middle",
        f"x{name}_3 {name}_2 {name} vdd vss taper_last",
        f"c{name} {name} vss {PHASE_LOAD}",
    ])


def phases(ring, rises, high, held):
    lines = []
    for phase in range(3):
        intervals = [(t, t + high) for t, p in rises if p == phase]
        start_high = any(p == phase for _, p in held)
        if start_high:
            fall = [t + high for t, p in held if p == phase][0]
            intervals = [(None, fall)] + intervals
        lines.append(driver(f"{ring}{phase}", intervals, start_high))
    return "\n".join(lines)


SAVED = ([f"h{k}" for k in range(9)] + [f"xplane.xcatch.set{k}_b" for k in range(9)] +
         [f"xplane.sf{k}" for k in range(9)] + [f"xplane.ff{k}" for k in range(9)] +
         [f"xplane.xcatch.flag{i}" for i in range(3)] + ["caught", "fq0"])


def deck(header, netlists, interval, fast_high_at_start, stop):
    slow, fast, held, fast_start = edges(interval, fast_high_at_start)
    slow_rises = [(t, p) for t, p in slow if t >= SLOW_START]
    slow_held = [(t, p) for t, p in slow if t < SLOW_START]
    release = fast_start - RELEASE_LEAD
    includes = "\n".join(f".include {path}" for path in netlists)
    return f"""whole comparator plane, interval {interval * 1e12:.3f} ps
.include {header}
{includes}
{TAPER}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
ven en_f 0 pwl(0 0 {release - 10e-12:.6e} 0 {release + 10e-12:.6e} vdd)
venb en_f_b 0 pwl(0 vdd {release - 10e-12:.6e} vdd {release + 10e-12:.6e} 0)
vclc clr_catch 0 pwl(0 vdd {CLEAR_END - 10e-12:.6e} vdd {CLEAR_END + 10e-12:.6e} 0)
{phases("sq", slow_rises, SLOW_HIGH, slow_held)}
{phases("fq", fast, FAST_HIGH, held)}
xplane vdd vss sq0 sq1 sq2 fq0 fq1 fq2 en_f en_f_b clr_catch h0 h1 h2 h3 h4 h5 h6 h7 h8 caught tdc_plane
ccaught caught vss 5f
.option method=trap klu reltol=1e-4 abstol=1e-13 vntol=1e-6
.control
set wr_singlescale
tran 0.5p {stop:.4e} 0 1p
wrdata plane.txt {' '.join(f'v({node})' for node in SAVED)}
quit
.endc
.end
"""


def judge(data, interval, fast_high_at_start, found, neighbours):
    time = data["time"]
    high = data["fq0"] > 0.5 * data["fq0"].max()
    vdd = float(np.median(data["fq0"][high]))
    right, coincidence, margin = found[0]
    allowed = {right} | {k for k, _, _ in neighbours}
    setting = {}
    for k in range(9):
        t = crossing(time, data[f"h{k}"], vdd / 2)
        if t is not None:
            setting[k] = t
    result = {"interval": interval, "held": fast_high_at_start, "right": right, "margin": margin,
              "set": setting, "runts": [], "wrong": [], "chain": None}
    if not setting:
        result["verdict"] = "no catch"
        return result
    # the phases reach the plane through the buffer, so edge times are taken from the first fast edge
    fast_start = SLOW_START + interval
    delay = crossing(time, data["fq0"], vdd / 2, after=fast_start - 50e-12) - fast_start
    first = min(setting, key=setting.get)
    frozen = setting[first] + AFTER_CATCH
    result["wrong"] = [k for k, t in setting.items() if k not in allowed and t < frozen]
    winners = [k for k in setting if k in allowed]
    for k in range(9):
        set_b = data[f"xplane.xcatch.set{k}_b"]
        window = time < frozen
        low = float(set_b[window].min()) / vdd
        if k in setting:
            if low > 0.1:
                result["runts"].append((k, low))
        elif low < RUNT:
            result["runts"].append((k, low))
        else:
            result["dip"] = min(result.get("dip", 1.0), low)
        final = float(data[f"h{k}"][-1]) / vdd
        if 0.1 < final < 0.9:
            result["runts"].append((k, final))
    if winners:
        k = min(winners, key=lambda w: setting[w])
        i, m = divmod(k, 3)
        before = 3 * ((i - 1) % 3)
        terms = [f"xplane.sf{before + m}", f"xplane.ff{before + (m + 1) % 3}", f"xplane.ff{3 * i + (m + 1) % 3}"]
        # the catch gate fires before its last input is at the rail, so a decision counts from mid-supply
        cleans = []
        for term in terms:
            above = data[term] > 0.5 * vdd
            up = np.nonzero(above[1:] & ~above[:-1])[0]
            up = [time[u + 1] for u in up if time[u + 1] < setting[k]]
            cleans.append(up[-1] if up else None)
        if all(c is not None for c in cleans):
            result["chain"] = setting[k] - max(cleans)
        target = [c for c in found + neighbours if c[0] == k][0][1]
        result["after_edge"] = setting[k] - target - delay
    result["caught"] = bool(data["caught"][-1] > 0.9 * vdd)
    ok = winners and not result["wrong"] and not result["runts"] and result["caught"]
    result["verdict"] = "ok" if ok else "FAIL"
    return result


def run(header, netlists, interval, fast_high_at_start, folder):
    slow, fast, held, _ = edges(interval, fast_high_at_start)
    found = expected(slow, fast)
    # within NEAR of a threshold the neighbouring coincidence, one fast edge away, is also right
    neighbours = []
    for shift in (-NEAR, NEAR):
        other = expected(*edges(interval + shift, fast_high_at_start)[:2])[0]
        if other[0] != found[0][0]:
            neighbours.append(other)
    stop = max(c[1] for c in found + neighbours) + AFTER_CATCH + 600e-12
    name = f"plane_{'held' if fast_high_at_start else 'low'}_{interval * 1e12:.3f}".replace(".", "_")
    directory = folder / name
    ngspice.run(deck(header, netlists, interval, fast_high_at_start, stop), "plane", directory)
    data = ngspice.read_wrdata(directory / "plane.txt", SAVED)
    return judge(data, interval, fast_high_at_start, found, neighbours)


def main():
    header, netlists = sources()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--start", type=float, default=45.0)
    parser.add_argument("--spacing", type=float, default=0.5)
    parser.add_argument("--extra", type=float, nargs="*", default=[])
    args, _ = parser.parse_known_args()
    folder = ngspice.workdir() / f"plane_{args.corner}"

    steps = int(round(STEP * 1e12 / args.spacing))
    intervals = [args.start + k * args.spacing for k in range(steps)] + list(args.extra)
    cases = [(t * 1e-12, k % 2 == 1) for k, t in enumerate(sorted(intervals))]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda case: run(header, netlists, case[0], case[1], folder), cases))

    failures = 0
    chains = []
    print(" interval_ps  fast_held  right  margin_ps  set(k:ps after its edge)  wrong  runts  chain_ps  verdict")
    for r in results:
        failures += r["verdict"] != "ok"
        after = r.get("after_edge")
        chain = r["chain"]
        if r["chain"] is not None:
            chains.append(r["chain"])
        sets = " ".join(f"{k}" for k in sorted(r["set"], key=r["set"].get))
        print(f"{r['interval'] * 1e12:11.3f}  {'yes' if r['held'] else 'no':>9}  h{r['right']}  "
              f"{r['margin'] * 1e12:9.3f}  [{sets}] {'' if after is None else f'{after * 1e12:.0f}'}  "
              f"{r['wrong']}  {[(k, round(v, 2)) for k, v in r['runts']]}  "
              f"{'' if chain is None else f'{chain * 1e12:.0f}'}"
              f"  {r['verdict']}")
    if chains:
        print(f"decision to catch latch: {min(chains) * 1e12:.0f} to {max(chains) * 1e12:.0f} ps")
    dips = [r["dip"] for r in results if "dip" in r]
    if dips:
        print(f"deepest dip on an idle catch-latch input: {min(dips):.2f} of vdd")
    print(f"runs = {len(results)}, failures = {failures}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
