#!/usr/bin/env python3
"""Walking-edge run of the whole comparator plane: nine arbiters, each with its own inputs, in one deck.

Run through signoff, or by hand with --corner, which takes the corner header from build/dev/headers
and the schematic netlists from build/xschem.
"""

import argparse
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice  # noqa: E402
from arbiter import FAST_HIGH, FIRST_LAP, LAP, PHASE_LOAD, SLOW_HIGH, TAPER, crossing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

COMPARATORS = 9
CELLS = ("tdc_arbiter", "tdc_catch")
CLEAR_END = 0.4e-9
CATCH_CLEAR_END = 0.1e-9
RELEASE = FIRST_LAP - 150e-12
# the held decisions are read 1 ns after the walked lap's source edges, as in the single walk
STOP = 1.9e-9
MAX_STEP = 10e-12
BRACKET = 5e-12
WIDE_BRACKET = 20e-12
RESOLUTION = 1e-14
MOST_RUNS = 40
TIMEOUT = 1800
# the plane's other two arbiter inputs on every phase: this capacitance gives the present single walk's
# edges (two idle arbiters on each input) within 0.3 ps at tt, at a tenth of their devices' cost
OTHER_INPUTS = "30f"


class WalkError(ngspice.SimulationError):
    pass


def restore(text):
    """The top cell's .subckt header, commented out by xschem, restored with its continuation lines."""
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
        return header, [netlist]
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args, _ = parser.parse_known_args()
    header = ROOT / "build" / "dev" / "headers" / f"{args.corner}.spice"
    folder = ngspice.workdir() / f"plane_walk_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    files = []
    for cell in CELLS:
        restored = folder / f"{cell}.spice"
        restored.write_text(restore((ROOT / "build" / "xschem" / f"{cell}.spice").read_text()))
        files.append(str(restored))
    return str(header), files


# the sources' edges: tanh steps of 16 ps from 10 to 90 %, as the single walk's 20 ps ramps
EDGE_TAU = 7.3e-12


def driver(name, rises, high):
    """A ring-like phase through the single walk's taper, rising at each of RISES, given as a time and
    the nodes whose voltages (1 V a ns) move it on, and high for HIGH.

    Its source is a smooth step, since every corner of a PWL source is a breakpoint that cuts the time
    step and restarts the integration, and eighteen sources at their own skews cost twice the points.
    """
    terms = []
    for rise, moves in rises:
        offset = "".join(f" - v({node}) * 1e-9" for node in moves)
        terms.append(f"tanh((time - {rise:.6e}{offset}) / {EDGE_TAU:.3e})"
                     f" - tanh((time - {rise + high:.6e}{offset}) / {EDGE_TAU:.3e})")
    return "\n".join([
        f"b{name}_src {name}_0 0 v = v(vdd) * (1 - 0.5 * ({' + '.join(terms)}))",
        f"x{name}_1 {name}_0 {name}_1 vdd vss taper_first",
        f"x{name}_2 {name}_1 {name}_2 vdd vss taper_middle",
        f"x{name}_3 {name}_2 {name} vdd vss taper_last",
        f"c{name} {name} vss {PHASE_LOAD}",
    ])


def comparator(index):
    """Arbiter index 3i + m takes fast phase i and slow phase m, as in the plane."""
    return divmod(index, 3)


def deck(header, netlists):
    """Nine arbiters after a lap in which every slow edge came 100 ps first. Arbiter k's walked slow
    edge comes v(skew_k) ns after its fast edge at the sources, and v(shift_k) moves both laps."""
    includes = "\n".join(f".include {path}" for path in netlists)
    drivers, arbiters = [], []
    for k in range(COMPARATORS):
        shift, skew = f"shift{k}", f"skew{k}"
        drivers.append(f"v{shift} {shift} 0 0\nv{skew} {skew} 0 0")
        drivers.append(driver(f"s{k}", [(FIRST_LAP - 100e-12, [shift]), (LAP, [shift, skew])], SLOW_HIGH))
        drivers.append(driver(f"f{k}", [(FIRST_LAP, [shift]), (LAP, [shift])], FAST_HIGH))
        drivers.append(f"cs{k}_rows s{k} vss {OTHER_INPUTS}\ncf{k}_rows f{k} vss {OTHER_INPUTS}")
        i, m = comparator(k)
        arbiters.append(f"xa{i}{m} vdd vss s{k} f{k} clr sf{k} ff{k} tdc_arbiter")
    # the catch's own row phases, on the walked lap's nominal edges
    rows = [driver(f"fq{i}", [(FIRST_LAP, []), (LAP, [])], FAST_HIGH) for i in range(3)]
    outputs = " ".join([f"sf{k}" for k in range(COMPARATORS)] + [f"ff{k}" for k in range(COMPARATORS)])
    return f"""walking edges of the nine comparators of the plane
.include {header}
{includes}
{TAPER}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vclr clr 0 pwl(0 vdd {CLEAR_END - 10e-12:.6e} vdd {CLEAR_END + 10e-12:.6e} 0)
vclc clr_catch 0 pwl(0 vdd {CATCH_CLEAR_END - 10e-12:.6e} vdd {CATCH_CLEAR_END + 10e-12:.6e} 0)
ven en_f 0 pwl(0 0 {RELEASE - 10e-12:.6e} 0 {RELEASE + 10e-12:.6e} vdd)
{chr(10).join(drivers)}
{chr(10).join(rows)}
{chr(10).join(arbiters)}
xcatch vdd vss {outputs} fq0 fq1 fq2 en_f clr_catch h0 h1 h2 h3 h4 h5 h6 h7 h8 caught row_clr0 row_clr1 row_clr2
+ tdc_catch
ccaught caught vss 5f
.option method=trap klu reltol=1e-4 abstol=1e-13 vntol=1e-6
.end
"""


def judge(data, k):
    """Arrival difference at arbiter K's inputs, its held decision and the decision the first lap left."""
    time = data["time"]
    s, f, sf, ff = (data[f"{name}{k}"] for name in ("s", "f", "sf", "ff"))
    vdd = float(np.median(data["vdd"]))
    t_f = crossing(time, f, vdd / 2, after=LAP - 0.2e-9)
    t_s = crossing(time, s, vdd / 2, after=LAP - 0.2e-9)
    if t_f is None or t_s is None:
        raise WalkError(f"comparator {k}: an input edge is missing from the walked lap")
    result = {"arrival": t_s - t_f, "fast_at": t_f}
    if sf[-1] > 0.9 * vdd and ff[-1] < 0.1 * vdd:
        result["decision"] = "sf"
    elif ff[-1] > 0.9 * vdd and sf[-1] < 0.1 * vdd:
        result["decision"] = "ff"
    else:
        result["decision"] = "none"
    before = time < LAP - 50e-12
    result["first_lap"] = ("ff" if ff[before][-1] > 0.9 * vdd and sf[before][-1] < 0.1 * vdd else
                           "sf" if sf[before][-1] > 0.9 * vdd and ff[before][-1] < 0.1 * vdd else "none")
    return result


class Session:
    """One ngspice process for every run of a walk, so that the deck is read and its devices' mismatch
    drawn once. Each run sets the skews and shifts by alter and runs the transient again."""

    NAMES = ["vdd"] + [f"{kind}{k}" for k in range(COMPARATORS) for kind in ("s", "f", "sf", "ff")]

    def __init__(self, text, directory, max_step=MAX_STEP, stop=STOP, timeout=TIMEOUT):
        self.directory = Path(directory)
        self.directory.mkdir(parents=True, exist_ok=True)
        (self.directory / ".spiceinit").write_text(ngspice.SPICEINIT)
        (self.directory / "walk.sp").write_text(text)
        self.max_step, self.stop, self.timeout = max_step, stop, timeout
        self.log = []
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", "walk.sp"], cwd=self.directory, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set wr_singlescale")

    def command(self, text):
        """Send TEXT and return ngspice's answer; an error line, an exit or a time-out raises."""
        marker = f"walk_marker_{len(self.log)}"
        timer = threading.Timer(self.timeout, self.process.kill)
        timer.start()
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
            answer = []
            for line in self.process.stdout:
                if line.strip() == marker:
                    break
                answer.append(line)
            else:
                raise ngspice.SimulationError(f"ngspice ended or timed out during: {text.splitlines()[0]}")
        except BrokenPipeError as error:
            raise ngspice.SimulationError("ngspice ended before the walk did") from error
        finally:
            timer.cancel()
        answer = "".join(answer)
        self.log.append(answer)
        for line in answer.splitlines():
            if any(pattern.search(line) for pattern in ngspice.ERROR_PATTERNS):
                raise ngspice.SimulationError(f"walk: {line.strip()}")
        return answer

    def run(self, skews, shifts):
        """Arbiter k's result with its slow edge SKEWS[k] after its fast one at the sources and both
        moved by SHIFTS[k]; the number of time points."""
        settings = [f"alter vskew{k} dc = {skew * 1e9:.9e}\nalter vshift{k} dc = {shift * 1e9:.9e}"
                    for k, (skew, shift) in enumerate(zip(skews, shifts))]
        self.command("\n".join(settings))
        name = f"walk_{self.count:02d}.txt"
        self.count += 1
        saved = " ".join(f"v({node})" for node in self.NAMES)
        # a rare time-step failure goes away with another step limit
        try:
            self.command(f"tran 0.2p {self.stop:.4e} 0 {self.max_step:.3e}")
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            self.command(f"destroy all\ntran 0.2p {self.stop:.4e} 0 {0.74 * self.max_step:.3e}")
        self.command(f"wrdata {name} {saved}\ndestroy all")
        data = ngspice.read_wrdata(self.directory / name, self.NAMES)
        results = [judge(data, k) for k in range(COMPARATORS)]
        for k, result in enumerate(results):
            if result["first_lap"] != "sf":
                raise WalkError(f"comparator {k} held {result['first_lap']} after the slow-first lap")
        return results, data["time"].size

    def close(self):
        try:
            if self.process.poll() is None:
                self.command("rusage everything")
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
        except (ngspice.SimulationError, BrokenPipeError):
            pass
        finally:
            if self.process.poll() is None:
                try:
                    self.process.wait(timeout=60)
                except subprocess.TimeoutExpired:
                    self.process.kill()
                    self.process.wait()
            (self.directory / "walk.log").write_text("".join(self.log))


def thresholds(runs, resolution=RESOLUTION, bracket=BRACKET, wide=WIDE_BRACKET):
    """Arrival difference (slow minus fast) at which each arbiter's decision flips, bisected in all
    nine at once.

    RUNS takes nine source skews and returns each arbiter's result. The drivers' mismatch moves an
    arbiter's arrival difference a few ps from its source skew, so a first run at zero skew reads it,
    and each bracket is then about +-BRACKET of arrival difference. No run is spent on a bracket's ends: an
    end that the search closes on is run once, and one that does not hold its decision moves that
    arbiter's bracket on by BRACKET, out to WIDE. An arbiter still undecided at the stop has its
    bracket narrowed to RESOLUTION about that skew, and its ends are run; one undecided as well closes
    the search there. Returns the thresholds and the search's record.
    """
    low, high = [0.0] * COMPARATORS, [0.0] * COMPARATORS
    below, above = [None] * COMPARATORS, [None] * COMPARATORS
    undecided = [None] * COMPARATORS
    widened = [0] * COMPARATORS

    def done(k):
        return below[k] and above[k] and high[k] - low[k] <= resolution

    def take(k, skew, result):
        if result["decision"] == "sf":
            low[k], below[k] = skew, result
        elif result["decision"] == "ff":
            high[k], above[k] = skew, result
        else:
            undecided[k] = result
            low[k], high[k] = skew - 0.4 * resolution, skew + 0.4 * resolution
            below[k] = above[k] = None

    first = runs([0.0] * COMPARATORS)
    lead = [result["arrival"] for result in first]
    for k, result in enumerate(first):
        low[k], high[k] = -bracket - lead[k], bracket - lead[k]
        if low[k] < 0 < high[k]:
            take(k, 0.0, result)
    count = 1

    while not all(done(k) for k in range(COMPARATORS)):
        if count >= MOST_RUNS:
            raise WalkError(f"the search did not close within {MOST_RUNS} runs")
        skews = []
        for k in range(COMPARATORS):
            if done(k) or high[k] - low[k] > resolution:
                skews.append(0.5 * (low[k] + high[k]))
            else:
                # the search closed on an end that was never run
                skews.append(low[k] if below[k] is None else high[k])
        results = runs(skews)
        count += 1
        for k, (skew, result) in enumerate(zip(skews, results)):
            if done(k):
                continue
            if high[k] - low[k] > resolution:
                take(k, skew, result)
                continue
            lower = below[k] is None
            if result["decision"] in ("none", "sf" if lower else "ff"):
                # an end undecided as well leaves the threshold within the narrowed bracket
                if result["decision"] == "none":
                    undecided[k] = result
                if lower:
                    low[k], below[k] = skew, result
                else:
                    high[k], above[k] = skew, result
            else:
                # the end decided the other way, so the threshold lies beyond it
                take(k, skew, result)
                low[k], high[k] = (skew - bracket, skew) if lower else (skew, skew + bracket)
                if max(abs(low[k] + lead[k]), abs(high[k] + lead[k])) > wide + resolution:
                    raise WalkError(f"comparator {k}: no threshold within {wide * 1e12:.0f} ps of arrival "
                                    f"difference")
                widened[k] += 1
    found = [0.5 * (below[k]["arrival"] + above[k]["arrival"]) for k in range(COMPARATORS)]
    return found, {"below": below, "above": above, "undecided": undecided, "runs": count, "lead": lead,
                   "widened": widened}


def walk(header, netlists, folder, resolution=RESOLUTION, bracket=BRACKET, max_step=MAX_STEP, stop=STOP, align=True,
         log=sys.stdout):
    """The nine thresholds after a slow-first lap, in plane order (row fast phase, column slow phase),
    and the walk's figures.

    After the first run every comparator's edges are moved so that the fast edges reach the nine
    comparators together, which the drivers' mismatch would otherwise spread over several ps and so
    cut every time step that much longer.
    """
    start = ngspice.cpu_seconds()
    shifts = [0.0] * COMPARATORS
    points = []
    session = Session(deck(header, netlists), folder, max_step, stop)

    def runs(skews):
        results, found = session.run(skews, shifts)
        points.append(found)
        print(f"# walk_{len(points) - 1:02d}: {' '.join(r['decision'] for r in results)}, {found} time points",
              file=log, flush=True)
        if align and len(points) == 1:
            arrivals = [r["fast_at"] for r in results]
            shifts[:] = [float(np.mean(arrivals)) - t for t in arrivals]
        return results

    try:
        found, record = thresholds(runs, resolution, bracket)
    finally:
        session.close()
    table = np.array(found).reshape(3, 3)
    figures = {f"threshold_{i}{m}_ps": table[i, m] * 1e12 for i in range(3) for m in range(3)}
    figures.update({
        "threshold_mean_ps": float(table.mean()) * 1e12,
        "threshold_spread_ps": float(table.max() - table.min()) * 1e12,
        "threshold_sigma_ps": float(table.std(ddof=1)) * 1e12,
        "walk_runs": record["runs"],
        "walk_widened": sum(record["widened"]),
        "walk_undecided": sum(u is not None for u in record["undecided"]),
        "walk_time_points": sum(points),
        "walk_cpu_s": ngspice.cpu_seconds() - start,
    })
    return table, figures


def main():
    header, netlists = sources()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12)
    parser.add_argument("--no-align", action="store_true")
    parser.add_argument("--stop", type=float, default=STOP * 1e9)
    args, _ = parser.parse_known_args()
    folder = ngspice.workdir() / "plane_walk"
    try:
        table, figures = walk(header, netlists, folder, max_step=args.max_step * 1e-12,
                             stop=args.stop * 1e-9, align=not args.no_align)
    except (ngspice.SimulationError, WalkError) as error:
        print(f"plane walk failed: {error}")
        return 1
    print("# thresholds after a slow-first lap, ps (rows fast phase 0 to 2, columns slow phase 0 to 2)")
    for row in table:
        print("# " + "  ".join(f"{value * 1e12:8.4f}" for value in row))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
