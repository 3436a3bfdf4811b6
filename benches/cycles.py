#!/usr/bin/env python3
import sys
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
# conversion 0 closes the start-up period and conversion 1 is the warm-up, whose correction the
# logic takes from the preset start rather than from a settled reading
WARM_UP = 1
# the thermometer keeps line 0 on at code 0, and the dither's mean is the word's fraction, so the
# fine lines of an uncorrected word average the word plus one unit
ALWAYS_ON_UNITS = 1
# above the lock point, where conversions read alike (below it, between about 15 and 19 steps at tt,
# readings alternate); at two steps the error came out near one step and the corrections' sign was
# not clear in 7 of 10 cycles
INITIAL_STEPS = 4
STEPS_PER_CYCLE = 50
STEP = 1 / (STEPS_PER_CYCLE * 3.2e9)
PROBE_STOP = 45e-9
DRIVER_RESISTANCE = 500
TANK_KICK = 4.5e-13

# output-path controls from the logic, by the top's pin names
PATH_DRIVES = {"clock_select": "sel", "divide_select0": "div0", "divide_select1": "div1",
               "postdiv_rst_n": "pd_rst_n", "ref_clear": "clr_ref", "mux_rst_n": "rst_n"}


def drives():
    """Every logic output that reaches the analog top, through its own driver resistance."""
    nodes = loop.cosim_nodes()
    result = {name: f"{name}_out" for name in nodes["fine_low"] + nodes["fine_high"] + nodes["bank"]
              if name not in PATH_DRIVES}
    result.update({name: f"{pin}_out" for name, pin in PATH_DRIVES.items()})
    result["lock"] = "lock"
    return result


def top_pins():
    return " ".join([
        "vdd vss ref_in dco_en div_rst_n", *(f"c{i}" for i in range(5)), *(f"m{i}" for i in range(5)),
        *(f"f{i}" for i in range(64)), "fd tdc_en trim", *(f"ts{i}" for i in range(6)),
        *(f"tf{i}" for i in range(8)), *loop.TDC_OUTPUTS[1:], loop.TDC_OUTPUTS[0],
        "pd_rst_n sel div0 div1 rst_n init_n clr_ref alive ref_on pll_on ref_clk fb_clk ck_div clk_out",
    ])


def reference_pwl(vdd, rises, stop):
    """Reference high from the start, so the logic takes its reset values at once, then RISES."""
    edge = loop.REFERENCE_EDGE
    points = [(0.0, vdd), (rises[0] - 0.5 / loop.REFERENCE_HZ, vdd),
              (rises[0] - 0.5 / loop.REFERENCE_HZ + edge, 0.0)]
    for rise in rises:
        fall = rise + 0.5 / loop.REFERENCE_HZ
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    kept = [p for p in points if p[0] < stop]
    points = kept + [(stop, kept[-1][1])]
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"vreference ref_source 0 pwl({text})\nrsource ref_source ref_in 50"


def common(vdd, library, sampled, rises, stop):
    lines = [
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        reference_pwl(vdd, rises, stop),
        "cwire_ref ref_clk 0 20f",
        "cwire_fb fb_clk 0 20f",
        "",
        "* logic outputs through driver resistance",
    ]
    lines += [f"rdrive_{net} {net} {net[:-4]} {DRIVER_RESISTANCE}" for net in drives().values()
              if net.endswith("_out")]
    lines += [
        f"vinit init_n 0 pwl(0 0 1n 0 1.03n {vdd})",
        "",
        "* tank kick once the logic has enabled the DCO",
        f"ikick kick_n kick_p pulse(0 {TANK_KICK / 100e-12:.6g} 1n 10p 10p 80p 1)",
        "",
        "* logic",
        loop.logic_instance(library, sampled, drives()),
        "",
        ".option method=trap klu",
        f".tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
    ]
    return lines


def deck(fits, library, rises, stop):
    """The whole transistor deck."""
    vdd = ngspice.corner()["vdd"]
    lines = [
        "* ten reference cycles on transistors",
        ngspice.includes("spice/coil.sp", "spice/dco.sp", "spice/tdc.sp", "spice/top.sp"),
        kit_cell("sky130_fd_sc_hd__clkinv_16"),
        f"xtop {top_pins()} top",
        *common(vdd, library, ["ref_clk", "fb_clk", "alive", *loop.TDC_OUTPUTS], rises, stop),
    ]
    lines = [line.replace("kick_n kick_p", "xtop.xdco.outn xtop.xdco.outp") for line in lines]
    return "\n".join(lines + record(vdd)) + "\n"


def probe_deck(fits, library, rises, stop):
    """DCO, divider and logic alone, to find the divided edges before any reference edge."""
    vdd = ngspice.corner()["vdd"]
    codes = " ".join([*(f"c{i}" for i in range(5)), *(f"m{i}" for i in range(5)), *(f"f{i}" for i in range(64)),
                      "fd"])
    lines = [
        "* divided edges of the starting DCO",
        ngspice.includes("spice/coil.sp", "spice/dco.sp"),
        "xbias vdd vss vbp vbn bias",
        f"xdco vdd vss vbp dco_en {codes} ck_div ck_post dco",
        "xdivider vdd vss ck_div div_rst_n fb_clk divider",
        "xref vdd vss ref_in ref_clk refbuf",
        "* next stages: the TDC's input and the post-divider's clock",
        "cload_fb fb_clk 0 10f",
        "cload_post ck_post 0 10f",
        *common(vdd, library, ["ref_clk", "fb_clk"], rises, stop),
    ]
    lines = [line.replace("kick_n kick_p", "xdco.outn xdco.outp") for line in lines]
    return "\n".join(lines + record(vdd)) + "\n"


def record(vdd):
    fine = " + ".join(f"v(f{i})" for i in range(64)) + " + v(fd)"
    return [
        ".control",
        "set wr_singlescale",
        "run",
        f"let fine_units = ({fine})/{vdd}",
        "wrdata cycles.txt v(ref_clk) v(fb_clk) v(ck_div) fine_units",
        ".endc",
        ".end",
    ]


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

    The first one pairs with the first divided edge that closes a period of exactly 32 DCO cycles.
    The TDC is enabled only at the first falling reference edge, so it sees no earlier divided edge.
    """
    feedback = probe["feedback"]
    counts = measure.counts_between(probe["dco"], feedback) if feedback.size > 1 else np.array([])
    steady = np.nonzero(counts == loop.RATIO)[0]
    if steady.size == 0:
        raise measure.MeasureError("the probe run has no divided period of 32 DCO cycles")
    lead = (fits.lock_point() + INITIAL_STEPS) * fits.tdc_step + fits.reference_delay
    first = feedback[steady[0] + 1] - lead
    if first - 0.5 / loop.REFERENCE_HZ < 2e-9:
        raise measure.MeasureError("the DCO settles too early for the reference to initialise the logic")
    return first + np.arange(CYCLES + WARM_UP + 2) / loop.REFERENCE_HZ


def right_cycles(run, step, rest_units, lock_point):
    """Warm-up and judged cycles with exactly 32 DCO edges in the divided period and a fine correction
    against the error, as (warm_up, right).

    REST_UNITS is the fine lines' mean for a word with no correction. An error or a correction under
    half a step or half a unit has no clear sign and is not counted.
    """
    reference = run["reference"]
    if reference.size != CYCLES + WARM_UP + 2:
        raise measure.MeasureError(f"{reference.size} reference edges, expected {CYCLES + WARM_UP + 2}")
    feedback = run["feedback"]
    errors = measure.phase_errors(reference, feedback, step)
    verdicts = []
    for n in range(1, CYCLES + WARM_UP + 1):
        if np.isnan(errors[n]):
            verdicts.append(False)
            continue
        closing = np.argmin(np.abs(feedback - reference[n]))
        if closing == 0:
            verdicts.append(False)
            continue
        counted = measure.counts_between(run["dco"], feedback[closing - 1:closing + 1])[0] == loop.RATIO
        after = reference[n + 1] + 0.5 / loop.REFERENCE_HZ
        correction = np.interp(after, run["time"], run["fine"]) - rest_units
        error = errors[n] - lock_point
        clear = abs(correction) >= 0.5 and abs(error) >= 0.5
        opposed = clear and np.sign(correction) == -np.sign(error)
        verdicts.append(bool(counted and opposed))
    return int(sum(verdicts[:WARM_UP])), int(sum(verdicts[WARM_UP:]))


def main():
    directory = ngspice.workdir() / "cycles"
    fit = dco.fit()
    step, trim = loop.tdc_fit()
    # the check converts where the run does, above the lock point
    offset = loop.check_tdc(step, trim, steps=loop.CHECK_STEPS + INITIAL_STEPS)
    # the transistor divider runs here, so its fitted delay, edge and lag are not used
    fits = loop.Fits(fit, 0.0, 0.0, 0.0, loop.reference_delay(directory / "reference"), step, trim,
                     tdc_offset=offset)
    fits.logic = loop.logic_parameters(fit, step, trim)
    library = loop.logic_library(directory / "logic", fits, behavioural_tdc=False)

    far = [PROBE_STOP + 1 / loop.REFERENCE_HZ]
    ngspice.run(probe_deck(fits, library, far, PROBE_STOP), "probe", directory / "probe", 7200)
    rises = reference_times(fits, read(directory / "probe"))
    stop = rises[-1] + 0.5 / loop.REFERENCE_HZ
    ngspice.run(deck(fits, library, rises, stop), "cycles", directory / "run", 7200)

    rest = fits.logic["PRESET_FINE"] / 64 + ALWAYS_ON_UNITS
    warm_up, right = right_cycles(read(directory / "run"), step, rest, fits.lock_point())
    print(f"warm_up_right = {warm_up}")
    print(f"right_cycles = {right}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, ImportError, KeyError, AttributeError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
