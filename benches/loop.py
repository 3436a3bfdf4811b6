#!/usr/bin/env python3
import importlib
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dco  # noqa: E402
import divider  # noqa: E402
import ngspice  # noqa: E402
from model import gains as loop_gains  # noqa: E402
from model import measure  # noqa: E402

ROOT = ngspice.ROOT
REFERENCE_HZ = 100e6
RATIO = 32
TARGET_HZ = 3.2e9
# the logic's target reading (rtl/phase_align.sv's TARGET, in steps). At tt the TDC reads about 5
# steps under the interval, so the loop locks near 21 steps (320 ps), where a conversion ends about
# 3.1 ns after the earlier edge. Near 10 steps the first coincidence came within the first three fast
# edges, before the catch is armed, and every conversion waited twelve edges more (2 ns); between
# about 15 and 19 steps conversions alternate between two coincidences and readings swing by 4 to 7
TARGET_STEPS = 16
# the check converts where the loop will lock: the target plus the TDC's offset at tt
CHECK_STEPS = 20
# the run starts above its lock point, so that it never crosses the span where readings alternate
INITIAL_STEPS = 4
LOCK_TOLERANCE = 2
# the flag needs 32 conversions inside the window and the row counts 32 more with it up, and one
# conversion lost to the first cut's TDC restarts the count, so the run gives room for that
SETTLING_STOP = 1.2e-6
REFERENCE_START = 2e-9
REFERENCE_EDGE = 50e-12
INDUCTANCE = 1.1e-9
LOGIC_DELAY = 400e-12

# the logic's registers take their reset values only at the first reference edge, and d_cosim outputs
# stay low until then, so the DCO model holds its preset tank and enables until just after that edge
PRESET_TIME = REFERENCE_START + 1.5e-9

# d_cosim drops input edges on steps of hundreds of ps (none were lost at 100 ps), so decks with it
# are held to 50 ps, and to 2 ps where the behavioural TDC takes its edge times from the input
# bridges; the transistor TDC sets its own shorter steps while its rings run
TRANSISTOR_STEP = 50e-12
MODEL_STEP = 2e-12

# logic names that differ from the deck's nets
NET_OF_LOGIC = {
    "tdc_done": "done", "tdc_sign": "sign", "tdc_catch": "h", "tdc_phase_slow": "ps", "tdc_phase_fast": "pf",
    "tdc_lap_slow": "ls", "tdc_lap_fast": "lf",
    "fine": "f", "fine_dither": "fd", "coarse_code": "c", "medium_code": "m", "tdc_trim": "trim",
    "trim_slow": "ts", "trim_fast": "tf", "divider_rst_n": "div_rst_n", "mux_alive": "alive",
}

# inputs held at a level in these runs
HELD_HIGH = {"rst_n"}


def declared_widths(text):
    widths = {}
    for match in re.finditer(r"^\s*logic\s+(?:signed\s+)?(?:\[(\d+):(\d+)\]\s+)?([\w\s,]+);", text, re.MULTILINE):
        width = int(match[1]) - int(match[2]) + 1 if match[1] else 1
        for name in match[3].split(","):
            widths[name.strip()] = width
    return widths


def expand(name, width, low=0):
    net = NET_OF_LOGIC.get(name, name)
    return [net] if width == 1 else [f"{net}{k}" for k in range(low, low + width)]


def cosim_nodes(rtl=None):
    """Deck net of every node of the pll_cosim ports, read from its source; node p is bit 31 - p."""
    rtl = Path(rtl or ROOT / "rtl")
    text = (rtl / "pll_cosim.sv").read_text()
    widths = declared_widths(text)
    core = {f"logic_core.{k}": v for k, v in declared_widths((rtl / "pll_logic.sv").read_text()).items()}
    nodes = {}

    for bus in ("control", "lap"):
        table = [None] * 32
        pattern = rf"\.(\w+)\s*\(\s*{bus}_nodes\[(\d+)(?::(\d+))?\]\s*\)"
        for port, high, low in re.findall(pattern, text):
            low = int(low) if low else int(high)
            for k, net in enumerate(expand(port, int(high) - low + 1)):
                table[low + k] = net
        nodes[bus] = table

    for bus in ("fine_low", "fine_high"):
        match = re.search(rf"assign\s+{bus}_nodes\s*=\s*(\w+)\[(\d+):(\d+)\]\s*;", text)
        if not match:
            raise measure.MeasureError(f"pll_cosim: no assignment of {bus}_nodes")
        nodes[bus] = expand(match[1], int(match[2]) - int(match[3]) + 1, int(match[3]))

    for bus in ("bank", "status"):
        match = re.search(rf"assign\s+{bus}_nodes\s*=\s*\{{(.*?)\}}\s*;", text, re.DOTALL)
        if not match:
            raise measure.MeasureError(f"pll_cosim: no assignment of {bus}_nodes")
        table = []
        for item in reversed([x.strip() for x in match[1].split(",")]):
            part = re.fullmatch(r"([\w.]+)(?:\[(\d+):(\d+)\])?", item)
            if not part:
                raise measure.MeasureError(f"pll_cosim: cannot read {item!r} in {bus}_nodes")
            name = part[1]
            if part[2]:
                width, low = int(part[2]) - int(part[3]) + 1, int(part[3])
            else:
                width, low = widths.get(name) or core.get(name), 0
            if not width:
                raise measure.MeasureError(f"pll_cosim: no width for {name}")
            table += expand(name.replace("logic_core.", "state_" if bus == "status" else ""), width, low)
        nodes[bus] = table

    for bus, table in nodes.items():
        if len(table) != 32:
            raise measure.MeasureError(f"pll_cosim: {bus} has {len(table)} nodes, not 32")
    return nodes


@dataclass
class Fits:
    dco: object
    divider_delay: float
    divider_edge: float
    restart_lag: float
    reference_delay: float
    tdc_step: float
    tdc_trim: tuple
    logic: dict = field(default_factory=dict)
    tdc_offset: float = 0.0

    # the interval, in steps, at which the TDC reads the loop's target
    def lock_point(self):
        return TARGET_STEPS - self.tdc_offset


# block fits at the corner

def reference_deck(vdd):
    return "\n".join([
        "* reference buffer delay",
        ngspice.includes(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        reference_source(vdd),
        "xref vdd vss ref_in ref_clk refbuf",
        "cwire ref_clk 0 20f",
        ".option method=trap klu",
        f".tran 1p {REFERENCE_START + 6e-9} 0 {MODEL_STEP}",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata reference.txt v(ref_source) v(ref_clk)",
        ".endc",
        ".end",
    ]) + "\n"


def reference_delay(directory):
    """Delay of the transistor reference buffer from its 50 ohm source's mid-point to ref_clk."""
    vdd = ngspice.corner()["vdd"]
    ngspice.run(reference_deck(vdd), "reference", directory=directory)
    data = ngspice.read_wrdata(directory / "reference.txt", ["source", "ref_clk"])
    source = measure.edges(data["time"], data["source"], 0.5 * vdd)
    buffered = measure.edges(data["time"], data["ref_clk"], 0.5 * vdd)
    if source.size != 1 or buffered.size != 1 or not buffered[0] > source[0]:
        raise measure.MeasureError("reference buffer gave no single edge after its input's")
    return float(buffered[0] - source[0])


def tdc_fit():
    """Trimmed step and trim codes from the TDC bench's bisection on the transistor rings."""
    tdc = importlib.import_module("tdc")
    result = tdc.trim()
    return float(result["step"]), (int(result["slow"]), int(result["fast"]))


def check_tdc(step, trim, divider=None, steps=CHECK_STEPS):
    """The TDC's offset in steps at an interval of STEPS, by default the loop's lock point.

    DIVIDER, as (10-90 % edge, delay), drives fb_clk as the settling run's behavioural divider does;
    without it fb_clk comes through a reference buffer, whose edge is close to the transistor
    divider's. Stops before a long run when the transistor TDC cannot convert there in time.
    """
    tdc = importlib.import_module("tdc")
    interval = steps * step
    _, offset = tdc.check_conversions(interval, trim[0], trim[1], step=step, divider=divider)
    print(f"# tdc check at {interval * 1e12:.0f} ps: offset {offset:+.2f} steps", file=sys.stderr)
    return offset


def logic_parameters(fit, step, trim):
    fine_word = fit.fine + (fit.f_preset - TARGET_HZ) / fit.fine_gain
    if not 0 < fine_word < 63:
        raise measure.MeasureError(f"preset fine word {fine_word:.2f} outside the fine bank")
    parameters = loop_gains.parameters(fit.fine_gain, 1 / TARGET_HZ, step, fit.medium_step / fit.fine_gain)
    parameters.update({
        "PRESET_START": 1,
        "PRESET_COARSE": fit.coarse,
        "PRESET_MEDIUM": fit.medium,
        "PRESET_FINE": round(64 * fine_word),
        "TRIM_SLOW": trim[0],
        "TRIM_FAST": trim[1],
    })
    return parameters


def fit_blocks(directory):
    with ThreadPoolExecutor(max_workers=2) as pool:
        delay_job = pool.submit(divider.delay_and_power, directory=directory / "divider")
        lags_job = pool.submit(divider.restart_lags, directory=directory / "divider_restart")
        divider_delay, _, divider_edge = delay_job.result()
        lags = lags_job.result()
    dco_fit = dco.fit()
    step, trim = tdc_fit()
    fits = Fits(dco_fit, divider_delay, divider_edge, float(np.mean(lags)),
                reference_delay(directory / "reference"), step, trim)
    fits.logic = logic_parameters(dco_fit, step, trim)
    return fits


# behavioural DCO

def tank(fit):
    """Fixed capacitance and capacitance per bank unit that reproduce the DCO fit."""
    total = 1.0 / ((2 * math.pi * fit.f_preset) ** 2 * INDUCTANCE)
    per_fine = 2 * total * fit.fine_gain / fit.f_preset
    per_medium = 2 * total * fit.medium_step / fit.f_preset
    per_coarse = 2 * total * fit.coarse_step / fit.f_preset
    base = total - fit.coarse * per_coarse - fit.medium * per_medium - fit.fine * per_fine
    if not base > 0:
        raise measure.MeasureError("the DCO fit leaves no fixed tank capacitance")
    return base, per_coarse, per_medium, per_fine


def dco_model_card(fits, first_feedback):
    """Model card with the first divided edge at FIRST_FEEDBACK, the DCO running from the start."""
    fit = fits.dco
    base, per_coarse, per_medium, per_fine = tank(fit)
    preset = (base + fit.coarse * per_coarse + fit.medium * per_medium
              + fits.logic["PRESET_FINE"] / 64 * per_fine)
    lag = fits.restart_lag
    parameters = {
        "inductance": INDUCTANCE, "capacitance": base, "fine": per_fine, "dither": per_fine, "lag": lag,
        "fb_edge": fits.divider_edge,
        "count0": RATIO + TARGET_HZ * lag - TARGET_HZ * first_feedback, "startup": fit.startup,
        "preset_time": PRESET_TIME, "preset_capacitance": preset,
    }
    parameters.update({f"coarse{i}": per_coarse * 2 ** i for i in range(5)})
    parameters.update({f"medium{i}": per_medium * 2 ** i for i in range(5)})
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model dco_fitted dco_model {card}"


# digital side

def build_library(directory, sources, top, parameters, timing):
    """Compile SOURCES into a d_cosim library with vlnggen, top-level PARAMETERS set."""
    directory.mkdir(parents=True, exist_ok=True)
    for stale in directory.glob("*_obj_dir"):
        shutil.rmtree(stale)
    overrides = [f"-G{name}={value}" for name, value in parameters.items()]
    # --timing only where there are delays, as the shim then links a timing object that is otherwise absent
    options = ["--timing"] if timing else []
    command = ["ngspice", "vlnggen", "--", *options, "-Wno-fatal", "--top-module", top, *overrides,
               *[str(s) for s in sources]]
    proc = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=1800)
    log = proc.stdout + proc.stderr
    (directory / "vlnggen.log").write_text(log)
    library = directory / (Path(sources[0]).stem + ".so")
    if proc.returncode != 0 or "%Error" in log or not library.exists():
        raise ngspice.SimulationError(f"vlnggen failed, see {directory / 'vlnggen.log'}")
    return library


def logic_library(directory, fits, behavioural_tdc):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if behavioural_tdc:
        check_model_wrapper()
        sources = [ROOT / "model" / "tdc_model_cosim.v", ROOT / "model" / "tdc_model.v", *rtl]
        parameters = dict(fits.logic, STEP=f"{fits.tdc_step * 1e15:.3f}",
                          LATENCY=f"{tdc_latency(fits.tdc_step) * 1e15:.1f}")
    else:
        # vlnggen names the library after the first .v file, so a one-line shim leads the list
        shim = directory / "pll_cosim_top.v"
        directory.mkdir(parents=True, exist_ok=True)
        shim.write_text("`timescale 1ns/1ps\n")
        sources = [shim, *rtl]
        parameters = dict(fits.logic)
    top = "tdc_model_cosim" if behavioural_tdc else "pll_cosim"
    return build_library(directory, sources, top, parameters, timing=behavioural_tdc)


def tdc_latency(step, k=12):
    return k * (k - 1) * step + 300e-12


def digital_nets(node):
    return f"{node}_d"


TDC_OUTPUTS = ["done", "sign", *(f"h{i}" for i in range(9)), "ps0", "ps1", "ps2", "pf0", "pf1", "pf2",
               *(f"ls{i}" for i in range(12)), *(f"lf{i}" for i in range(12))]


def settling_drives():
    nodes = cosim_nodes()
    drives = {name: name for name in nodes["fine_low"] + nodes["fine_high"] + nodes["bank"]}
    drives["lock"] = "lock"
    return drives


def logic_instance(library, sampled, drives):
    """The d_cosim instance, its bridges and the held inputs.

    SAMPLED inputs come from the analog nets of their names and the others are held. DRIVES maps
    logic outputs to the analog nets that they drive.
    """
    vdd = ngspice.corner()["vdd"]
    nodes = cosim_nodes()

    def input_node(name):
        if name in sampled:
            return digital_nets(name)
        return "held_high" if name in HELD_HIGH else "held_low"

    # d_cosim takes one input and one output list, the ports following each other
    inputs = [input_node(name) for name in nodes["control"] + nodes["lap"]]
    outputs = nodes["fine_low"] + nodes["fine_high"] + nodes["bank"] + nodes["status"]
    missing = set(drives) - set(outputs)
    if missing:
        raise measure.MeasureError(f"pll_cosim has no output {sorted(missing)}")
    return "\n".join([
        f"alogic [{' '.join(inputs)}]",
        f"+ [{' '.join(digital_nets('logic_' + name) for name in outputs)}] logic",
        f".model logic d_cosim simulation=\"{library}\" delay={LOGIC_DELAY}",
        "ahigh held_high held_pullup",
        "alow held_low held_pulldown",
        ".model held_pullup d_pullup",
        ".model held_pulldown d_pulldown",
        f"asample [{' '.join(sampled)}] [{' '.join(digital_nets(n) for n in sampled)}] sampler",
        f".model sampler adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        f"adrive [{' '.join(digital_nets('logic_' + n) for n in drives)}]",
        f"+ [{' '.join(drives.values())}] driver",
        f".model driver dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p",
    ])


def check_model_wrapper():
    """The behavioural TDC wrapper taps fixed nodes of pll_cosim, so they must not have moved."""
    nodes = cosim_nodes()
    expected = {("control", 0): "ref_clk", ("control", 1): "fb_clk", ("control", 4): "done",
                ("bank", 12): "tdc_en"}
    expected.update({("lap", k): f"ls{k}" for k in range(12)})
    for (bus, index), name in expected.items():
        if nodes[bus][index] != name:
            raise measure.MeasureError(f"pll_cosim moved {name}; model/tdc_model_cosim.v must follow")


def reference_source(vdd):
    period = 1 / REFERENCE_HZ
    high = period / 2 - REFERENCE_EDGE
    return "\n".join([
        f"vreference ref_source 0 pulse(0 {vdd} {REFERENCE_START} {REFERENCE_EDGE} {REFERENCE_EDGE} {high} {period})",
        "rsource ref_source ref_in 50",
    ])


def first_reference(fits):
    return REFERENCE_START + REFERENCE_EDGE / 2 + fits.reference_delay + 1 / REFERENCE_HZ


def settling_deck(fits, library, transistor_tdc, stop=SETTLING_STOP):
    vdd = ngspice.corner()["vdd"]
    # each run starts INITIAL_STEPS from the interval at which its own TDC reads the target
    lock_point = fits.lock_point() if transistor_tdc else TARGET_STEPS
    first_feedback = first_reference(fits) + (lock_point + INITIAL_STEPS) * fits.tdc_step
    tdc = []
    if transistor_tdc:
        trims = " ".join([*(f"ts{i}" for i in range(6)), *(f"tf{i}" for i in range(8))])
        raw = " ".join([*TDC_OUTPUTS[1:], "done"])
        tdc = [
            "* transistor TDC with its bias",
            "xbias vdd vss vbp vbn bias",
            f"xtdc vdd vss vbn tdc_en trim ref_clk fb_clk {trims} {raw} tdc",
            f".ic {importlib.import_module('tdc').ring_start(vdd)}",
        ]
    # the transistor run also keeps the TDC's outputs, which the bench decodes at the logic's sample
    tdc_vectors = "".join(f" v({name})" for name in TDC_OUTPUTS) if transistor_tdc else ""
    lines = [
        "* settling run",
        ngspice.includes("spice/tdc.sp") if transistor_tdc else ngspice.includes(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        reference_source(vdd),
        "xref vdd vss ref_in ref_clk refbuf",
        "cwire_ref ref_clk 0 20f",
        "",
        "* behavioural DCO and divider",
        dco_model_card(fits, first_feedback),
        "ndco vdd vss dco_en div_rst_n c0 c1 c2 c3 c4 m0 m1 m2 m3 m4",
        f"+ {' '.join(f'f{i}' for i in range(64))} fd ck fb_clk dco_fitted",
        "cwire_fb fb_clk 0 20f",
        "",
        *tdc,
        "",
        "* logic",
        logic_instance(library, ["ref_clk", "fb_clk", *(TDC_OUTPUTS if transistor_tdc else [])],
                       settling_drives()),
        "",
        ".option method=trap klu",
        f".tran 1p {stop} 0 {TRANSISTOR_STEP if transistor_tdc else MODEL_STEP}",
        ".control",
        f"pre_osdi {ROOT / 'build' / 'model' / 'dco.osdi'}",
        "set wr_singlescale",
        "run",
        f"wrdata settling.txt v(ref_clk) v(fb_clk) v(lock){tdc_vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phase_response(directory, step, transistor_tdc=False):
    """Phase error and lock flag at every reference edge after the first, and for the transistor TDC
    its reading of that edge (NaN where the conversion does not decode)."""
    vdd = ngspice.corner()["vdd"]
    vectors = ["ref_clk", "fb_clk", "lock"] + (TDC_OUTPUTS if transistor_tdc else [])
    data = ngspice.read_wrdata(directory / "settling.txt", vectors)
    reference = measure.edges(data["time"], data["ref_clk"], vdd / 2)
    feedback = measure.edges(data["time"], data["fb_clk"], vdd / 2)
    errors = measure.phase_errors(reference, feedback, step)
    flags = np.interp(reference, data["time"], data["lock"]) > vdd / 2
    readings = tdc_readings(data, reference) if transistor_tdc else np.full(reference.size, np.nan)
    return errors[1:], flags[1:], readings[1:]


def tdc_readings(data, reference):
    """The TDC's reading of each reference edge, decoded as the logic does at ref_clk's falling edge.

    A conversion with an output between the rails at the sample, or that does not decode, is NaN,
    and so is the next one, whose lap differences it would give.
    """
    tdc = importlib.import_module("tdc")
    vdd = ngspice.corner()["vdd"]
    samples = measure.edges(data["time"], data["ref_clk"], vdd / 2, "fall")
    decoder = tdc.Decoder()
    readings = []
    for edge in reference:
        later = samples[samples > edge]
        try:
            if later.size == 0:
                raise tdc.BenchError("no falling edge to sample at")
            done, sign, catch, slow, fast, lap_slow, lap_fast = tdc.read_outputs(data, later[0])
        except tdc.BenchError:
            decoder.previous = None
            readings.append(np.nan)
            continue
        value, valid = decoder.read(sign, catch, slow, fast, lap_slow, lap_fast, done=bool(done))
        readings.append(value if valid else np.nan)
    return np.array(readings, dtype=float)


def settle(fits, directory):
    with ThreadPoolExecutor(max_workers=2) as pool:
        libraries = {
            "transistor": pool.submit(logic_library, directory / "logic_transistor", fits, False),
            "model": pool.submit(logic_library, directory / "logic_model", fits, True),
        }
        libraries = {name: job.result() for name, job in libraries.items()}
        jobs = {name: pool.submit(ngspice.run, settling_deck(fits, library, name == "transistor"),
                                  "settling", directory / name, 7200)
                for name, library in libraries.items()}
        for job in jobs.values():
            job.result()
    return {name: phase_response(directory / name, fits.tdc_step, name == "transistor") for name in jobs}


def main():
    directory = ngspice.workdir() / "loop"
    fits = fit_blocks(directory)
    fits.tdc_offset = check_tdc(fits.tdc_step, fits.tdc_trim, (fits.divider_edge, fits.reference_delay))
    runs = settle(fits, directory)
    errors, flags, readings = runs["transistor"]
    model_errors, _, _ = runs["model"]
    count = min(errors.size, model_errors.size)
    # the loop holds its own TDC's reading at the target, so the lock point is the interval at which
    # that TDC reads the target in this run, from its conversions while the lock flag is up; the
    # behavioural TDC of the model has no offset
    if np.any(flags & np.isfinite(readings)):
        offset = measure.reading_offset(errors, readings, flags)
    else:
        # no locked cycle with a decoded conversion to take the lock point from, so the window and
        # the comparison use the check's offset
        offset = fits.tdc_offset
        print("# the lock flag never rose over a decoded conversion", file=sys.stderr)
    lock_point = TARGET_STEPS - offset
    lock = measure.lock_cycles(errors, flags, lock_point, LOCK_TOLERANCE)
    mismatch = measure.step_mismatch(errors[:count] + offset, model_errors[:count], TARGET_STEPS)
    held = errors[errors.size - lock:] if lock else errors[-1:]
    span = f"{held.min():.2f} to {held.max():.2f} steps over the lock cycles" if lock else f"{held[0]:.2f} steps at the end"
    print(f"# tdc offset {offset:+.2f} steps in the run, {fits.tdc_offset:+.2f} by the check; "
          f"{int(np.isnan(readings).sum())} conversions of {readings.size} did not decode; "
          f"phase {span}, lock point {lock_point:.2f}", file=sys.stderr)
    print(f"settle_lock_cycles = {lock}")
    print(f"step_mismatch_pct = {mismatch:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, ImportError, KeyError, AttributeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
