#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import clock_path  # noqa: E402
import ngspice  # noqa: E402
from divider import kit_cell  # noqa: E402
from model.measure import MeasureError, edges  # noqa: E402

REFERENCE_PERIOD = 10e-9
REFERENCE_HIGH = 0.5 * REFERENCE_PERIOD
MAX_PATH_DELAY = 1.5e-9
STEP = clock_path.STEP
# the tank's start-up: at ss_hot the kicked tank is within 0.5 % of its full amplitude and period by 8 ns
START = 10e-9
SETTLE_TOLERANCE = 0.01

# control waveforms: (time, level) pairs, first level from t = 0; every time after it, each event's
# stop and the reference edges are counted from START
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
                init_n=[(0, 0), (1.5e-9, 1)])
POSTDIV_RELEASE = 1.5e-9


def nominal_high(dco_period):
    """Nominal high time of each source: half the reference period, and one, two and four DCO periods."""
    if not np.isfinite(dco_period) or dco_period <= 0:
        raise MeasureError(f"DCO period must be positive, not {dco_period}")
    return {"ref": REFERENCE_HIGH, "d2": dco_period, "d4": 2 * dco_period, "d8": 4 * dco_period}


def dco_period(time, tank, start, tolerance=SETTLE_TOLERANCE, minimum_cycles=20):
    """Mean period of the tank's rising zero crossings after START.

    The tank must have settled by START: every period within TOLERANCE of the mean, and the swing of the
    first whole cycle after START within TOLERANCE of the last one's.
    """
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if time.ndim != 1 or time.shape != tank.shape or not np.all(np.isfinite(time)) \
            or not np.all(np.isfinite(tank)) or np.any(np.diff(time) <= 0):
        raise MeasureError("tank record must be finite, of equal length and in increasing time")
    after = time >= start
    rises = edges(time[after], tank[after], 0.0, "rise")
    if rises.size < minimum_cycles + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} tank cycles after start-up, at least {minimum_cycles} needed")
    periods = np.diff(rises)
    period = periods.mean()
    if np.max(np.abs(periods - period)) > tolerance * period:
        raise MeasureError(f"tank period spans {1e12 * periods.min():.1f} to {1e12 * periods.max():.1f} ps "
                           "after start-up: not settled")
    early = np.ptp(tank[(time >= rises[0]) & (time <= rises[1])])
    late = np.ptp(tank[(time >= rises[-2]) & (time <= rises[-1])])
    if abs(early - late) > tolerance * late:
        raise MeasureError(f"tank swing {early:.3f} V early and {late:.3f} V late after start-up: not settled")
    return period


def shifted(steps, by=START):
    """Control STEPS with every time after the first moved later BY."""
    return [steps[0]] + [(time + by, level) for time, level in steps[1:]]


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


WAVES = ["tank", "clk_out", "ref_clk", "d2", "d4", "d8", "alive", "ref_on", "pll_on"]


def deck(event, vdd):
    settings = EVENTS[event]
    controls = dict(DEFAULTS)
    controls.update(settings["controls"])
    stop = START + settings["stop"]
    rises = START + np.asarray(settings.get("reference", np.arange(2e-9, settings["stop"], REFERENCE_PERIOD)))
    lines = [
        f"* glitch bench, {event}, clocked by the DCO's ck_post buffer",
        ngspice.includes("spice/coil.sp", "spice/dco.sp"),
        kit_cell("sky130_fd_sc_hd__clkinv_16"),
        ".option method=trap klu",
        f"vlog vlog 0 {vdd}",
        "* bias, DCO, feedback divider and post-divider as in the analog top",
        *clock_path.dco_lines(vdd),
        *clock_path.kick_lines(),
        *clock_path.divider_lines(),
        *clock_path.postdiv_lines(vdd, START + POSTDIV_RELEASE),
        "* reference through 50 ohm with real edges",
        reference(rises, vdd),
        "rref refsrc ref_in 50",
        "xrefbuf vdd vss ref_in ref_clk refbuf",
        "* multiplexer, output buffer and clock-tree root",
        "xclkmux vdd vss ref_clk d2 d4 d8 sel div0 div1 rst_n init_n clr_ref out alive ref_on pll_on clkmux",
        "xoutbuf vdd vss out clk_out outbuf",
        "xroot1 clk_out vss vss vlog vlog root1 sky130_fd_sc_hd__clkinv_16",
        "xroot2 clk_out vss vss vlog vlog root2 sky130_fd_sc_hd__clkinv_16",
        "cwire clk_out vss 100f",
    ]
    lines += [control(name, shifted(steps), vdd) for name, steps in controls.items()]
    lines += [
        ".control",
        "set wr_singlescale",
        "save xdco.outp xdco.outn clk_out ref_clk d2 d4 d8 alive ref_on pll_on",
        f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
        "wrdata glitch.txt v(xdco.outp)-v(xdco.outn) v(clk_out) v(ref_clk) v(d2) v(d4) v(d8) v(alive) v(ref_on) "
        "v(pll_on)",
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
    delays = {}
    for name, which, pulse in ((last, "last", output_pulses[-1]), (first, "first", output_pulses[0])):
        if name is None:
            continue
        try:
            delays[name] = latest_lag(pulse[0], source_rises[name])
        except MeasureError as error:
            raise MeasureError(f"no {name} edge within {1e9 * MAX_PATH_DELAY:.1f} ns before the {which} of "
                               f"{len(output_pulses)} output pulses") from error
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


def pulse_shares(output_pulses, source_rises, delays, nominal, enabled=None, sources=None):
    """Each output pulse as (source, width over that source's nominal high time, from NOMINAL).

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
    data = ngspice.read_wrdata(folder / "glitch.txt", WAVES)
    half = 0.5 * vdd
    settings = EVENTS[event]
    after = data["time"] >= START
    time = data["time"][after]
    try:
        period = dco_period(data["time"], data["tank"], START)
        source_rises = {name: edges(time, data[name if name != "ref" else "ref_clk"][after], half)
                        for name in settings["sources"]}
        enabled = {name: level(time, data["ref_on" if name == "ref" else "pll_on"][after], half)
                   for name in settings["sources"]}
        output = pulses(time, data["clk_out"][after], half)
        delays = path_delays(output, source_rises, settings["first"], settings["last"])
        shares = pulse_shares(output, source_rises, delays, nominal_high(period), enabled, settings["sources"])
    except MeasureError as error:
        raise MeasureError(f"{event}: {error}") from error
    try:
        worst = judge(shares, settings["first"], settings["last"])
    except MeasureError as error:
        seen = ", ".join(f"{name} {100 * share:.1f} %" for name, share in shares)
        raise MeasureError(f"{event}: {error} (output pulses judged before the stop: {seen})") from error
    alive = data["alive"][after]
    if event == "reset" and not (np.max(alive) > half and alive[-1] < half):
        raise MeasureError("keep-alive did not rise and then clear during the reset")
    return worst, shares, period


def main():
    directory = ngspice.workdir() / "glitch"
    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {event: pool.submit(run_event, event, directory) for event in EVENTS}
        for event, future in futures.items():
            try:
                results[event] = future.result()
            except (ngspice.SimulationError, MeasureError) as error:
                failures.append(str(error))
    for event, (worst, shares, period) in results.items():
        print(f"{event}: shortest pulse {100 * worst:.1f} % over {len(shares)} pulses, "
              f"DCO {1e-9 / period:.4f} GHz", file=sys.stderr)
    if failures:
        # an event that cannot be judged gives no figure: the shortest pulse of the others would hide it
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}", flush=True)
        for failure in failures:
            print(f"glitch bench failed: {failure}", file=sys.stderr)
        print(f"glitch bench failed: {len(failures)} of {len(EVENTS)} events cannot be judged; {failures[0]}",
              file=sys.stderr)
        return 1
    for event, (worst, _, _) in results.items():
        print(f"{event}_min_pulse_pct = {100 * worst:.1f}")
    print(f"dco_ghz = {1e-9 / np.mean([period for _, _, period in results.values()]):.4f}")
    print(f"min_pulse_pct = {100 * min(worst for worst, _, _ in results.values()):.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
