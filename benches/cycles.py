#!/usr/bin/env python3
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dco  # noqa: E402
import loop  # noqa: E402
import ngspice  # noqa: E402
from divider import kit_cell  # noqa: E402
from model import measure  # noqa: E402

CYCLES = 10
INITIAL_STEPS = 4
STEPS_PER_CYCLE = 50
PROBE_STOP = 30e-9
DRIVER_RESISTANCE = 500
TANK_KICK = 4.5e-14

# bench-held controls of the output path: reference selected, post-divider running
HELD = {"sel": 0, "div0": 0, "div1": 0, "rst_n": 1, "clr_ref": 0}
POWER_UP = ("init_n", "pd_rst_n")
UNDRIVEN = {"bypass", "div0", "div1"}


def top_pins():
    return " ".join([
        "vdd vss ref_in dco_en div_rst_n", *(f"c{i}" for i in range(5)), *(f"m{i}" for i in range(5)),
        *loop.FINE_NODES, "fd tdc_en trim", *(f"ts{i}" for i in range(6)), *(f"tf{i}" for i in range(8)),
        "sign", *(f"p{i}" for i in range(9)), *(f"ls{i}" for i in range(12)), *(f"lf{i}" for i in range(12)),
        "done pd_rst_n sel div0 div1 rst_n init_n clr_ref alive ref_on pll_on ref_clk fb_clk ck_div clk_out",
    ])


def reference_pwl(vdd, rises, stop):
    """Reference high from the start, so the logic takes its reset values at once, then RISES."""
    edge = loop.REFERENCE_EDGE
    points = [(0.0, vdd), (rises[0] - 0.5 / loop.REFERENCE_HZ, vdd),
              (rises[0] - 0.5 / loop.REFERENCE_HZ + edge, 0.0)]
    for rise in rises:
        fall = rise + 0.5 / loop.REFERENCE_HZ
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    points = [p for p in points if p[0] <= stop] + [(stop, points[-1][1])]
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"vreference ref_source 0 pwl({text})\nrsource ref_source ref_in 50"


def deck(fits, library, rises, stop):
    vdd = ngspice.corner()["vdd"]
    step = 1 / (STEPS_PER_CYCLE * loop.TARGET_HZ)
    controlled = [name for name in loop.FINE_NODES + loop.BANK_NODES if name not in UNDRIVEN]
    lines = [
        "* ten reference cycles on transistors",
        ngspice.includes("spice/coil.sp", "spice/dco.sp", "spice/tdc.sp", "spice/top.sp"),
        kit_cell("sky130_fd_sc_hd__clkinv_16"),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        reference_pwl(vdd, rises, stop),
        f"xtop {top_pins()} top",
        "cwire_ref ref_clk 0 20f",
        "cwire_fb fb_clk 0 20f",
        "",
        "* logic outputs through driver resistance",
    ]
    lines += [f"rdrive_{name} {name}_out {name} {DRIVER_RESISTANCE}" for name in controlled]
    lines += [f"v{name} {name} 0 {vdd * level}" for name, level in HELD.items()]
    lines += [f"v{name} {name} 0 pwl(0 0 1n 0 1.03n {vdd})" for name in POWER_UP]
    lines += [
        "",
        "* tank kick so that the DCO runs from the start",
        f"ikick xtop.xdco.outn xtop.xdco.outp pulse(0 {TANK_KICK / 100e-12:.6g} 1n 10p 10p 80p 1)",
        "",
        "* logic",
        loop.logic_instance(library, True, suffix="_out", undriven=UNDRIVEN),
        "",
        ".option method=trap",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".control",
        "set wr_singlescale",
        "run",
        "let fine_units = (" + " + ".join(f"v({n})" for n in loop.FINE_NODES + ["fd"]) + f")/{vdd}",
        "wrdata cycles.txt v(ref_clk) v(fb_clk) v(ck_div) fine_units",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(directory):
    data = ngspice.read_wrdata(directory / "cycles.txt", ["ref_clk", "fb_clk", "ck_div", "fine"])
    vdd = ngspice.corner()["vdd"]
    return {
        "time": data["time"],
        "fine": data["fine"],
        "reference": measure.edges(data["time"], data["ref_clk"], vdd / 2),
        "feedback": measure.edges(data["time"], data["fb_clk"], vdd / 2),
        "dco": measure.edges(data["time"], data["ck_div"], vdd / 2),
    }


def reference_times(fits, probe):
    """Reference edges leading the divided edges by the target and INITIAL_STEPS.

    The first edge pairs with the probe's first divided edge, so the TDC never sees a divided edge
    without its reference edge.
    """
    feedback = probe["feedback"]
    if feedback.size < 1:
        raise measure.MeasureError("no divided edge in the probe run")
    lead = (loop.TARGET_STEPS + INITIAL_STEPS) * fits.tdc_step + fits.reference_delay
    return feedback[0] - lead + np.arange(CYCLES + 2) / loop.REFERENCE_HZ


def right_cycles(run, step, preset_units):
    """Cycles with exactly 32 DCO edges in the divided period and a fine correction against the error.

    Conversions 1 to CYCLES are judged; conversion 0 closes a divided period that began at start-up.
    """
    reference = run["reference"]
    if reference.size != CYCLES + 2:
        raise measure.MeasureError(f"{reference.size} reference edges, expected {CYCLES + 2}")
    feedback = run["feedback"]
    errors = measure.phase_errors(reference, feedback, step)
    right = 0
    for n in range(1, CYCLES + 1):
        if np.isnan(errors[n]):
            continue
        closing = np.argmin(np.abs(feedback - reference[n]))
        if closing == 0:
            continue
        counted = measure.counts_between(run["dco"], feedback[closing - 1:closing + 1])[0] == loop.RATIO
        after = reference[n + 1] + 0.5 / loop.REFERENCE_HZ
        correction = np.interp(after, run["time"], run["fine"]) - preset_units
        error = errors[n] - loop.TARGET_STEPS
        opposed = correction != 0 and error != 0 and np.sign(correction) == -np.sign(error)
        right += int(counted and opposed)
    return right


def main():
    started = time.process_time()
    directory = ngspice.workdir() / "cycles"
    fit = dco.fit()
    step, trim = loop.tdc_fit(directory / "tdc")
    fits = loop.Fits(fit, 0.0, 0.0, loop.reference_delay(directory / "reference"), step, trim)
    fits.logic = loop.logic_parameters(fit, step, trim)
    library = loop.logic_library(directory / "logic", fits, behavioural_tdc=False)

    far = [PROBE_STOP + 1 / loop.REFERENCE_HZ]
    ngspice.run(deck(fits, library, far, PROBE_STOP), "probe", directory / "probe", 7200)
    rises = reference_times(fits, read(directory / "probe"))
    stop = rises[-1] + 0.5 / loop.REFERENCE_HZ
    ngspice.run(deck(fits, library, rises, stop), "cycles", directory / "run", 7200)

    right = right_cycles(read(directory / "run"), step, fits.logic["PRESET_FINE"] / 64)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"right_cycles = {right}")
    print(f"cpu_s = {time.process_time() - started + usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, ValueError, ImportError, KeyError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
