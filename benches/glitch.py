#!/usr/bin/env python3
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from divider import driver, kit_cell  # noqa: E402
from model.measure import MeasureError, edges  # noqa: E402

DCO_HZ = 3.2e9
REFERENCE_PERIOD = 10e-9
NOMINAL_HIGH = {"ref": 0.5 * REFERENCE_PERIOD, "d2": 1 / DCO_HZ, "d4": 2 / DCO_HZ, "d8": 4 / DCO_HZ}
MAX_PATH_DELAY = 1.5e-9
STEPS_PER_CYCLE = 50

# control waveforms: (time, level) pairs, first level from t = 0
EVENTS = {
    "handover": dict(stop=46e-9, sources=("ref", "d2"), first="ref", last="d2",
                     controls=dict(sel=[(0, 0), (22.4e-9, 1)])),
    "division": dict(stop=24e-9, sources=("d2", "d8"), first="d2", last="d8",
                     controls=dict(sel=[(0, 1)], div1=[(0, 0), (12.4e-9, 1)])),
    "reset": dict(stop=40e-9, sources=("d2", "ref"), first="d2", last="ref",
                  controls=dict(sel=[(0, 1)], rst_n=[(0, 1), (10.4e-9, 0)])),
    # the reference stops during the handover and the logic clears its enable
    "lost": dict(stop=42e-9, sources=("ref", "d2"), first="ref", last="d2", reference=(2e-9, 12e-9, 22e-9),
                 controls=dict(sel=[(0, 0), (22.4e-9, 1)], clr_ref=[(0, 0), (33e-9, 1)])),
    # the reference resumes as the clear rises, both crossing mid-rail at the mutex together, so its
    # first pulse may pass or not, and only whole
    "resume": dict(stop=40e-9, sources=("ref", "d2"), first=None, last="d2",
                   reference=(2e-9, 12e-9, 25.8e-9, 35.8e-9),
                   controls=dict(sel=[(0, 0), (12.4e-9, 1)], clr_ref=[(0, 0), (26e-9, 1)])),
}
DEFAULTS = dict(sel=[(0, 0)], div0=[(0, 0)], div1=[(0, 0)], rst_n=[(0, 1)], clr_ref=[(0, 0)],
                init_n=[(0, 0), (1.5e-9, 1)], pd_rst_n=[(0, 0), (1.5e-9, 1)])


def control(name, steps, vdd, edge=100e-12):
    """A logic-level control through two inverters, as from a register of the logic."""
    points = [f"0 {steps[0][1] * vdd}"]
    for time, level in steps[1:]:
        previous = float(points[-1].split()[1])
        points.append(f"{time:.4e} {previous}")
        points.append(f"{time + edge:.4e} {level * vdd}")
    return "\n".join([
        f"v{name} {name}_src 0 pwl({' '.join(points)})",
        f"x{name}p1 {name}_b {name}_src vlog vlog sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1",
        f"x{name}n1 {name}_b {name}_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1",
        f"x{name}p2 {name} {name}_b vlog vlog sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1",
        f"x{name}n2 {name} {name}_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1",
    ])


def reference(rises, vdd, edge=200e-12):
    """Reference source with a rising edge at each of RISES and a 50 % duty cycle."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + 0.5 * REFERENCE_PERIOD
        points += [f"{rise:.4e} 0", f"{rise + edge:.4e} {vdd}", f"{fall:.4e} {vdd}", f"{fall + edge:.4e} 0"]
    return f"vref refsrc 0 pwl({' '.join(points)})"


def deck(event, vdd):
    settings = EVENTS[event]
    controls = dict(DEFAULTS)
    controls.update(settings["controls"])
    step = 1 / DCO_HZ / STEPS_PER_CYCLE
    lines = [
        f"* glitch bench, {event}",
        ngspice.includes(),
        kit_cell("sky130_fd_sc_hd__clkinv_16"),
        ".option method=trap klu",
        f"vclk vclk 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
        f"vlog vlog 0 {vdd}",
        "* reference through 50 ohm with real edges",
        reference(settings.get("reference", np.arange(2e-9, settings["stop"], REFERENCE_PERIOD)), vdd),
        "rref refsrc ref_in 50",
        "xrefbuf vclk 0 ref_in ref_clk refbuf",
        "* dco clock and post-divider",
        driver(DCO_HZ, 0.0, vdd),
        "xpostdiv vclk 0 ck pd_rst_n d2 d4 d8 postdiv",
        "* multiplexer, output buffer and clock-tree root",
        "xclkmux vclk 0 ref_clk d2 d4 d8 sel div0 div1 rst_n init_n clr_ref out alive ref_on pll_on clkmux",
        "xoutbuf vclk 0 out clk_out outbuf",
        "xroot1 clk_out 0 0 vlog vlog root1 sky130_fd_sc_hd__clkinv_16",
        "xroot2 clk_out 0 0 vlog vlog root2 sky130_fd_sc_hd__clkinv_16",
        "cwire clk_out 0 100f",
    ]
    lines += [control(name, steps, vdd) for name, steps in controls.items()]
    lines += [
        ".control",
        "set wr_singlescale",
        f"tran {step:.4e} {settings['stop']:.4e} 0 {step:.4e}",
        "wrdata glitch.txt v(clk_out) v(ref_clk) v(d2) v(d4) v(d8) v(alive) v(ref_on) v(pll_on)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulses(time, value, threshold):
    """(rise, fall) pairs of every whole high pulse."""
    rises = edges(time, value, threshold, "rise")
    falls = edges(time, value, threshold, "fall")
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            result.append((rise, later[0]))
    return result


def latest_lag(rise, edges_before, limit=MAX_PATH_DELAY):
    lag = rise - np.asarray(edges_before)
    lag = lag[(lag > 0) & (lag <= limit)]
    if not lag.size:
        raise MeasureError("no source edge before the output pulse")
    return lag.min()


def path_delays(output_pulses, source_rises, first, last):
    """Source-to-output delay of the first source, from the first pulse, and of the last, from the last pulse.

    A FIRST of None leaves the start open, for an event whose first pulse may or may not pass.
    """
    if not output_pulses:
        raise MeasureError("no output pulse")
    delays = {last: latest_lag(output_pulses[-1][0], source_rises[last])}
    if first is not None:
        delays[first] = latest_lag(output_pulses[0][0], source_rises[first])
    return delays


def classify(rise, source_rises, delays, enabled=None, tolerance=120e-12):
    """The source whose rising edge, one path delay earlier, explains an output rise at RISE.

    Only sources whose enable is high at RISE count. None when no source or more than one fits.
    The first pulse after an enable rises about 70 ps later than the rest, so the tolerance is wide,
    yet under half the d2 period, so that an edge of another divided clock never fits.
    """
    found = []
    for name, delay in delays.items():
        if enabled is not None and not enabled[name](rise):
            continue
        lag = rise - np.asarray(source_rises[name])
        if np.any(np.abs(lag - delay) < tolerance):
            found.append(name)
    return found[0] if len(found) == 1 else None


def pulse_shares(output_pulses, source_rises, delays, enabled=None, sources=None, nominal=NOMINAL_HIGH):
    """Each output pulse as (source, width over that source's nominal high time).

    A pulse that no source edge explains, or that several could, is held to the longest nominal
    high time among the sources in play.
    """
    if not output_pulses:
        raise MeasureError("no output pulse")
    shares = []
    for rise, fall in output_pulses:
        name = classify(rise, source_rises, delays, enabled)
        if name is None:
            shares.append(("unexplained", (fall - rise) / max(nominal[s] for s in (sources or delays))))
        else:
            shares.append((name, (fall - rise) / nominal[name]))
    return shares


def level(time, value, threshold):
    """A function of time giving whether VALUE is above THRESHOLD."""
    def above(at):
        return bool(np.interp(at, time, value) > threshold)
    return above


def judge(shares, first, last):
    """Smallest share of the event; the output must start on FIRST and end on LAST."""
    if len(shares) < 3:
        raise MeasureError("too few output pulses to judge the event")
    if first is not None and shares[0][0] != first:
        raise MeasureError(f"output started on {shares[0][0]}, expected {first}")
    if shares[-1][0] != last:
        raise MeasureError(f"output ended on {shares[-1][0]}, expected {last}")
    return min(share for _, share in shares)


def run_event(event, directory):
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = Path(directory) / event
    (folder / "glitch.txt").unlink(missing_ok=True)
    ngspice.run(deck(event, vdd), event, folder)
    names = ["clk_out", "ref_clk", "d2", "d4", "d8", "alive", "ref_on", "pll_on"]
    data = ngspice.read_wrdata(folder / "glitch.txt", names)
    half = 0.5 * vdd
    settings = EVENTS[event]
    source_rises = {name: edges(data["time"], data[name if name != "ref" else "ref_clk"], half)
                    for name in settings["sources"]}
    enabled = {name: level(data["time"], data["ref_on" if name == "ref" else "pll_on"], half)
               for name in settings["sources"]}
    output = pulses(data["time"], data["clk_out"], half)
    try:
        delays = path_delays(output, source_rises, settings["first"], settings["last"])
        shares = pulse_shares(output, source_rises, delays, enabled, settings["sources"])
        worst = judge(shares, settings["first"], settings["last"])
    except MeasureError as error:
        raise MeasureError(f"{event}: {error}") from error
    if event == "reset" and not (np.max(data["alive"]) > half and data["alive"][-1] < half):
        raise MeasureError("keep-alive did not rise and then clear during the reset")
    return worst, shares


def main():
    directory = ngspice.workdir() / "glitch"
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {event: pool.submit(run_event, event, directory) for event in EVENTS}
            for event, future in futures.items():
                results[event] = future.result()
    except (ngspice.SimulationError, MeasureError) as error:
        print(f"glitch bench failed: {error}", file=sys.stderr)
        return 1
    for event, (worst, shares) in results.items():
        print(f"{event}: shortest pulse {100 * worst:.1f} % over {len(shares)} pulses", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"min_pulse_pct = {100 * min(worst for worst, _ in results.values()):.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
