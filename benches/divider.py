#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model.measure import MeasureError, edges, rise_times  # noqa: E402

trapezoid = getattr(np, "trapezoid", None) or np.trapz

RATIO = 32
NOMINAL_HZ = 3.2e9
STEPS_PER_CYCLE = 50
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")


def kit_cell(name, library=KIT_CELLS):
    """A standard cell's subcircuit from the kit's library netlist."""
    text = Path(library).read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ngspice.SimulationError(f"{name} not found in {library}")
    return match.group(0)


def counts_between(clock_edges, divided_edges):
    """Number of clock edges in each interval between consecutive divided edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    for edge_list in (clock_edges, divided_edges):
        if edge_list.ndim != 1 or not np.all(np.isfinite(edge_list)) or np.any(np.diff(edge_list) <= 0):
            raise MeasureError("edge times must be a finite, strictly increasing vector")
    if divided_edges.size < 2:
        raise MeasureError("at least two divided edges are needed")
    if clock_edges.size == 0 or clock_edges[0] > divided_edges[0] or clock_edges[-1] < divided_edges[-1]:
        raise MeasureError("clock edges must span the divided edges")
    position = np.searchsorted(clock_edges, divided_edges)
    return np.diff(position)


def divides_by(clock_edges, divided_edges, ratio=RATIO, minimum_periods=2):
    """True when every divided period holds exactly RATIO clock edges."""
    counts = counts_between(clock_edges, divided_edges)
    return counts.size >= minimum_periods and bool(np.all(counts == ratio))


def causal_delays(clock_edges, first_stage_edges, divided_edges, release, ratio=RATIO):
    """Delay of each divided edge from the clock edge that started it.

    The first stage's rising edges after release are counted: the first starts the first divided
    edge and every (ratio / 2)-th after it the next. Each is traced back to the clock edge before it.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    first_stage_edges = np.asarray(first_stage_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    for edge_list in (clock_edges, first_stage_edges, divided_edges):
        if edge_list.ndim != 1 or not np.all(np.isfinite(edge_list)) or np.any(np.diff(edge_list) <= 0):
            raise MeasureError("edge times must be a finite, strictly increasing vector")
    if divided_edges.size == 0:
        raise MeasureError("no divided edge")
    starts = first_stage_edges[first_stage_edges > release]
    delays = []
    for n, t in enumerate(divided_edges):
        index = (ratio // 2) * n
        if index >= starts.size:
            break
        before = np.searchsorted(clock_edges, starts[index]) - 1
        if before < 0:
            raise MeasureError("a first-stage edge precedes every clock edge")
        delays.append(t - clock_edges[before])
    delays = np.array(delays)
    if delays.size == 0 or np.any(delays <= 0):
        raise MeasureError("a divided edge precedes the clock edge that started it")
    return delays


def driver(frequency, delay, vdd):
    """Clock with real edges through two inverters, as from the DCO's buffer."""
    period = 1.0 / frequency
    edge = min(40e-12, 0.15 * period)
    return "\n".join([
        f"vsrc src 0 pulse(0 {vdd} {delay:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})",
        "xd1p ckb src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xd1n ckb src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xd2p ck ckb vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16",
        "xd2n ck ckb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16",
    ])


def deck(frequency, stop, reference_at, clock_delay, vdd):
    """Divider from the clock driver, rst_n from a reference-clocked kit register."""
    period = 1.0 / frequency
    step = period / STEPS_PER_CYCLE
    reference_edge = 60e-12
    lines = [
        "* divider bench",
        ngspice.includes(),
        kit_cell("sky130_fd_sc_hd__dfrtp_1"),
        ".option method=trap klu",
        f"vdiv vddiv 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
        f"vlog vlog 0 {vdd}",
        driver(frequency, clock_delay, vdd),
        "* reference edge into the restart register",
        f"vref refsrc 0 pwl(0 0 {reference_at:.4e} 0 {reference_at + reference_edge:.4e} {vdd})",
        "xr1p refb refsrc vlog vlog sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xr1n refb refsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xr2p ref refb vlog vlog sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xr2n ref refb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"vrb rb 0 pwl(0 0 0.1n 0 0.15n {vdd})",
        "xreg ref vlog rb 0 0 vlog vlog rst_n sky130_fd_sc_hd__dfrtp_1",
        "* divider and its load (tdc front end and logic clock input)",
        "xdiv vddiv 0 ck rst_n fb_clk divider",
        "xlp fbl fb_clk vlog vlog sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xln fbl fb_clk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cwire fb_clk 0 20f",
    ]
    lines += [
        ".control",
        "set wr_singlescale",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "wrdata divider.txt v(ck) v(fb_clk) v(rst_n) v(ref) i(vdiv) v(xdiv.q1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(frequency, stop, reference_at, clock_delay, name, directory=None):
    corner = ngspice.corner()
    directory = Path(directory or ngspice.workdir())
    text = deck(frequency, stop, reference_at, clock_delay, corner["vdd"])
    (directory / "divider.txt").unlink(missing_ok=True)
    ngspice.run(text, name, directory)
    data = ngspice.read_wrdata(directory / "divider.txt", ["ck", "fb_clk", "rst_n", "ref", "supply", "first"])
    data["vdd"] = corner["vdd"]
    return data


def run_at(frequency, name, periods=3, directory=None, clock_delay=0.0):
    """Divided edges, clock edges and the release time at one clock frequency."""
    period = 1.0 / frequency
    reference_at = 0.5e-9
    stop = reference_at + 1.0e-9 + (periods + 0.5) * RATIO * period
    data = simulate(frequency, stop, reference_at, clock_delay, name, directory)
    half = 0.5 * data["vdd"]
    return {
        "clock": edges(data["time"], data["ck"], half),
        "divided": edges(data["time"], data["fb_clk"], half),
        "release": edges(data["time"], data["rst_n"], half),
        "first": edges(data["time"], data["first"], half),
        "reference": edges(data["time"], data["ref"], half),
        "data": data,
    }


def counts_at(frequency, name, directory=None):
    result = run_at(frequency, name, directory=directory)
    if result["release"].size != 1:
        raise MeasureError("rst_n must rise exactly once")
    if result["divided"].size < 3:
        return False
    return divides_by(result["clock"], result["divided"])


def fmax(start=3.2e9, ceiling=8e9, floor=1e9, resolution=0.01, directory=None):
    """Highest clock frequency at which the divider counts exactly 32, by a short search."""
    low, high = None, None
    frequency = start
    while frequency <= ceiling:
        if counts_at(frequency, f"fmax_{frequency / 1e9:.3f}", directory):
            low = frequency
            frequency *= 1.15
        else:
            high = frequency
            break
    if low is None:
        low = floor
        if not counts_at(low, f"fmax_{low / 1e9:.3f}", directory):
            raise MeasureError(f"divider fails even at {low / 1e9:.2f} GHz")
    if high is None:
        return low
    while high / low - 1 > resolution:
        middle = np.sqrt(low * high)
        if counts_at(middle, f"fmax_{middle / 1e9:.3f}", directory):
            low = middle
        else:
            high = middle
    return low


def delay_and_power(frequency=NOMINAL_HZ, directory=None):
    """Clock-to-fb_clk delay, supply power and fb_clk's 10-90 % rise time in steady counting."""
    result = run_at(frequency, "nominal", periods=4, directory=directory)
    if result["release"].size != 1:
        raise MeasureError("rst_n must rise exactly once")
    release = result["release"][0]
    if not divides_by(result["clock"], result["divided"]):
        raise MeasureError(f"divider does not count by {RATIO} at {frequency / 1e9:.2f} GHz")
    delays = causal_delays(result["clock"], result["first"], result["divided"], release)
    data = result["data"]
    start, stop = result["divided"][1], result["divided"][-1]
    window = (data["time"] >= start) & (data["time"] <= stop)
    current = -trapezoid(data["supply"][window], data["time"][window]) / (stop - start)
    if not current > 0:
        raise MeasureError("divider draws no supply current")
    rises = rise_times(data["time"][window], data["fb_clk"][window], 0.1 * data["vdd"], 0.9 * data["vdd"])
    return float(np.median(delays[1:])), current * data["vdd"], float(np.median(rises))


def restart_lags(frequency=NOMINAL_HZ, phases=4, directory=None):
    """First divided edge after the register releases rst_n on a reference edge, at several clock phases."""
    period = 1.0 / frequency
    reference_at = 0.8e-9
    lags = []
    for k in range(phases):
        clock_delay = k * period / phases
        data = simulate(frequency, reference_at + 2.5e-9, reference_at, clock_delay, f"restart_{k}", directory)
        half = 0.5 * data["vdd"]
        reference = edges(data["time"], data["ref"], half)
        divided = edges(data["time"], data["fb_clk"], half)
        if reference.size != 1 or divided.size == 0:
            raise MeasureError(f"restart {k}: no reference edge or no divided edge")
        lag = divided[0] - reference[0]
        if not lag > 0:
            raise MeasureError(f"restart {k}: divided edge before the reference edge")
        lags.append(lag)
    return np.array(lags)


def dco_highest():
    """The DCO's frequency with every bank off, the highest that band search can visit."""
    import dco

    measured, _, _ = dco.simulate((0, 0, 0), "all_banks_off")
    return measured.frequency


def main():
    directory = ngspice.workdir() / "divider"
    try:
        highest = fmax(directory=directory)
        top = dco_highest()
        delay, power, _ = delay_and_power(directory=directory)
        lags = restart_lags(directory=directory)
    except (ngspice.SimulationError, MeasureError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    print(f"fmax_ghz = {highest / 1e9:.3f}")
    print(f"dco_highest_ghz = {top / 1e9:.3f}")
    print(f"headroom_pct = {100 * (highest / top - 1):.1f}")
    print(f"delay_ps = {delay * 1e12:.1f}")
    print(f"restart_lag_ps = {np.mean(lags) * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
