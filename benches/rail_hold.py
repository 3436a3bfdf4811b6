#!/usr/bin/env python3
"""One ring, its rail and its freeze load in the conversions' duty cycle, for trials by hand.

python3 benches/rail_hold.py CORNER RING BAND CODE [--force] runs the ring 2 ns in every 10 ns from
power-up, the run length walking over a lap in nine steps, then 20 ns without a freeze for the running
level and lap. --force holds the rail at that level from an ideal source, which leaves the ring's own
part of the first-lap error.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import gro  # noqa: E402
import ngspice  # noqa: E402
from model.measure import edges  # noqa: E402

KIT = "/opt/pdk/sky130A/libs.tech/combined"
# process, supply, temperature and the resistor and capacitor files of each corner, as signoff's header
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical", "nom", "nom"),
    "ss_hot": ("ss", 1.71, 125, "high", "high", "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low", "low", "low"),
}
CELLS = ("bias", "gro_stage", "gro_slow_buffer", "gro_fast_buffer", "gro_band_inverter", "gro_slow", "gro_fast")
VECTORS = ("vt", "g", "a", "b", "c")
PERIOD = 10e-9
RUN = 2e-9
POINTS = 9
LONG_RUN = 20e-9


def header(corner):
    process, _, temp, res, cap, res_param, cap_param = CORNERS[corner]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res_param}.spice",
             f"continuous/parameters_cap_{cap_param}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    params = "\n".join(f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1)))
    return params + "\n" + "\n".join(f".include {KIT}/{name}" for name in files) + f"\n.temp {temp}"


def cells(directory):
    lines = []
    for cell in CELLS:
        text = (ngspice.ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        path = Path(directory) / f"{cell}.spice"
        path.write_text(text.replace("**.subckt", ".subckt").replace("**.ends", ".ends"))
        lines.append(f".include {path.name}")
    return "\n".join(lines)


def schedule(lap):
    runs, start = [], 0.2e-9
    for n in range(4 * POINTS):
        runs.append((start, start + RUN + (n % POINTS) * lap / POINTS))
        start += PERIOD
    runs.append((start, start + LONG_RUN))
    return runs


def deck(corner, ring, band, code, runs, directory, data, force=None):
    vdd = CORNERS[corner][1]
    bits = gro.RINGS[ring]
    points = [(0, 0)]
    for start, stop in runs:
        points += [(start, 0), (start + gro.ENABLE_EDGE, vdd), (stop, vdd), (stop + gro.ENABLE_EDGE, 0)]
    enable = " ".join(f"{t:.6e} {v}" for t, v in points)
    inverse = " ".join(f"{t:.6e} {vdd - v}" for t, v in points)
    ports = " ".join(["b0 b1", *(f"t{i}" for i in range(bits))])
    codes = "\n".join([f"vb{i} b{i} 0 {vdd if band >> i & 1 else 0}" for i in range(2)]
                      + [f"vt{i} t{i} 0 {vdd if code >> i & 1 else 0}" for i in range(bits)])
    loads = "\n".join(f"cq{k} q{k} 0 {gro.PHASE_LOAD}" for k in range(3))
    forced = f"vforce xr.vt 0 {force:.4f}\n" if force is not None else ""
    start = " ".join(f"v(xr.{copy}{node})={level}" for copy in ("", "d") for node, level in zip("abc", (vdd, 0, vdd)))
    return f"""* {ring} ring, band {band} code {code}, conversions' duty cycle
{header(corner)}
{cells(directory)}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
ven en_source 0 pwl({enable})
ren en_source en 100
venb en_b_source 0 pwl({inverse})
renb en_b_source en_b 100
xr vdd 0 vbn en en_b {ports} q0 q1 q2 gro_{ring}
{codes}
{loads}
{forced}.ic {start}
.option method=trap klu
.control
set wr_singlescale
tran 1p {runs[-1][1] + 0.1e-9:.6e} 0 10p
wrdata {data} {' '.join(f'v(xr.{name})' for name in VECTORS)}
.endc
.end
"""


def mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def restarts(corner, ring, band, code, force=None, label="rail_hold"):
    """The running level and lap, and for each of the last POINTS restarts the rail before it, its mean over
    the following run and the first lap on the ring nodes."""
    vdd = CORNERS[corner][1]
    runs = schedule(2 * 3 * gro.TAU_SLOW)
    directory = ngspice.workdir()
    ngspice.run(deck(corner, ring, band, code, runs, directory, f"{label}.txt", force), label, directory)
    wave = ngspice.read_wrdata(directory / f"{label}.txt", [f"xr.{name}" for name in VECTORS])
    time = wave["time"]
    rising = {node: edges(time, wave[f"xr.{node}"], 0.5 * vdd, "rise") for node in "abc"}
    _, stop = runs[-1]
    steady = rising["a"][(rising["a"] > stop - 6e-9) & (rising["a"] < stop)]
    lap = float(np.polyfit(np.arange(steady.size), steady, 1)[0])
    running = mean(time, wave["xr.vt"], stop - 6e-9, stop)
    found = []
    for (_, frozen), (start, end) in zip(runs[-POINTS - 2:-2], runs[-POINTS - 1:-1]):
        first = []
        for node in "abc":
            after = rising[node][(rising[node] > start) & (rising[node] < end)]
            if after.size < 2:
                raise gro.BenchError(f"node {node} rose {after.size} times after the restart at {start * 1e9:.2f} ns")
            first.append(float((after[1] - after[0]) / lap - 1))
        found.append({"restart": start, "freeze": float((frozen - rising["a"][rising["a"] < frozen][-1]) % lap),
                      "before": mean(time, wave["xr.vt"], start - 0.5e-9, start) - running,
                      "run": mean(time, wave["xr.vt"], start, end) - running, "first": max(first, key=abs)})
    return running, lap, found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("ring", choices=gro.RINGS)
    parser.add_argument("band", type=int)
    parser.add_argument("code", type=int)
    parser.add_argument("--force", action="store_true", help="also run with the rail held by an ideal source")
    args = parser.parse_args()
    settings = [("free", None)]
    running, lap, found = restarts(args.corner, args.ring, args.band, args.code)
    results = {"free": found}
    if args.force:
        _, _, results["forced"] = restarts(args.corner, args.ring, args.band, args.code, running, "rail_hold_forced")
        settings.append(("forced", running))
    print(f"running_rail_mv = {running * 1e3:.1f}")
    print(f"lap_ps = {lap * 1e12:.2f}")
    for label, _ in settings:
        for point in results[label]:
            print(f"# {label}: freeze {point['freeze'] * 1e12:5.1f} ps into the lap, rail {point['before'] * 1e3:+.1f} mV "
                  f"before the restart and {point['run'] * 1e3:+.1f} mV over the run, first lap {point['first'] * 100:+.2f} %")
        firsts = np.array([p["first"] for p in results[label]])
        print(f"{label}_rail_before_restart_mv = {max((p['before'] for p in results[label]), key=abs) * 1e3:+.1f}")
        print(f"{label}_first_lap_worst_pct = {firsts[np.argmax(abs(firsts))] * 100:+.2f}")
        print(f"{label}_first_lap_rms_pct = {np.sqrt(np.mean(firsts ** 2)) * 100:.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
