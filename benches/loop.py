#!/usr/bin/env python3
import importlib
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dco  # noqa: E402
import divider  # noqa: E402
import ngshared  # noqa: E402
import ngspice  # noqa: E402
import ring_trim  # noqa: E402
from model import gains as loop_gains  # noqa: E402
from model import measure  # noqa: E402
from model import reading_error  # noqa: E402
from model import vernier_code  # noqa: E402

ROOT = ngspice.ROOT
REFERENCE_HZ = 100e6
RATIO = 32
TARGET_HZ = 3.2e9
# the logic's target reading (rtl/phase_align.sv's TARGET, in steps)
TARGET_STEPS = 8
# the rebuilt TDC's offset at the target is not known before its check, so the check converts there
CHECK_STEPS = TARGET_STEPS
# the run starts above its lock point
INITIAL_STEPS = 4
LOCK_TOLERANCE = 2
SETTLING_STOP = 0.8e-6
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
# the transistor TDC's step while a ring runs or a clock moves, as in the trim's windows: at the 50 ps
# step alone a ring's edges fall where the steps are cut, and the ratio error that this gives is
# many times the trim's tolerance
RUNNING_STEP = ring_trim.RUNNING_STEP
CLOCK_LEAD = 0.5e-9
CLOCK_TAIL = 0.7e-9

# logic names that differ from the deck's nets
NET_OF_LOGIC = {
    "tdc_done": "done", "tdc_sign": "sign", "tdc_catch": "h", "tdc_levels_slow": "ps", "tdc_levels_fast": "pf",
    "tdc_count_slow0": "ls", "tdc_count_slow1": "ms", "tdc_count_slow2": "ns",
    "tdc_count_fast0": "lf", "tdc_count_fast1": "mf", "tdc_count_fast2": "nf",
    "fine": "f", "fine_dither": "fd", "coarse_code": "c", "medium_code": "m", "tdc_trim": "trim",
    "tdc_clear": "cnt_clr", "trim_slow": "ts", "trim_fast": "tf", "trim_slow_band": "bs", "trim_fast_band": "bf",
    "divider_rst_n": "div_rst_n", "mux_alive": "alive",
}
# pll_cosim's input and output ports in their order, by the names of their node vectors
INPUT_BUSES = ("control", "slow_ring", "fast_ring")
OUTPUT_BUSES = ("fine_low", "fine_high", "bank", "status", "tdc_control")
# output nodes tied to a constant
SPARE = "spare_"

# inputs held at a level in these runs
HELD_HIGH = {"rst_n"}

# ring nodes in firing order, enables and starved rails, kept for the reading-error diagnosis
RINGS = ("slow", "fast")
RING_NODES = {ring: [f"xtdc.x{ring}.{node}" for node in ("a", "b", "c")] for ring in RINGS}
RING_ENABLES = {"slow": "xtdc.en_s", "fast": "xtdc.en_f"}
RING_RAILS = {ring: f"xtdc.x{ring}.vt" for ring in RINGS}
# readings from this cycle on are past the start's transient, as in the design notes' figures
DIAGNOSIS_FROM = 20
# a ring node counts as switched past these fractions of vdd, so that one frozen near mid-rail
# counts no transition until it moves on
SWITCH_LOW, SWITCH_HIGH = 0.25, 0.75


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

    for bus in INPUT_BUSES:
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

    for bus in ("bank", "status", "tdc_control"):
        match = re.search(rf"assign\s+{bus}_nodes\s*=\s*\{{(.*?)\}}\s*;", text, re.DOTALL)
        if not match:
            raise measure.MeasureError(f"pll_cosim: no assignment of {bus}_nodes")
        table = []
        for item in reversed([x.strip() for x in match[1].split(",")]):
            constant = re.fullmatch(r"(\d+)'[dbh][0-9a-fA-F]+", item)
            if constant:
                table += [f"{SPARE}{bus}{k}" for k in range(len(table), len(table) + int(constant[1]))]
                continue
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
    window_base: int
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


def tdc_fit(cpu, log=sys.stderr):
    """Trimmed step, trim codes (slow band, slow, fast band, fast), window base, the trim's CPU seconds
    and, where the rings missed the trim's targets, why.

    The whole-TDC decks that follow start from the rails and holds where the trim left them. The
    window base comes from the trim's full-code edge count through the decoder's table, as the
    logic's own trim would place it. A trim that ends off its targets still gives its last codes, so
    that the conversion check can show what the TDC does there before the bench stops. CPU takes the
    trim's CPU seconds, also where the trim stops.
    """
    tdc = tdc_module()
    started = ngspice.cpu_seconds()
    missed = None
    try:
        result = ring_trim.trim(log=log)
    except ring_trim.BenchError as error:
        result = getattr(error, "result", None)
        if result is None:
            cpu["trim_cpu_s"] = ngspice.cpu_seconds() - started
            raise
        missed = str(error)
        print(f"# tdc trim missed its targets: {missed}", file=log)
    except Exception as error:
        cpu["trim_cpu_s"] = ngspice.cpu_seconds() - started
        raise ring_trim.BenchError(f"the ring trim stopped on {type(error).__name__} {error}") from error
    cpu["trim_cpu_s"] = float(result["cpu_s"])
    tdc.take_rails(result["rails"])
    codes = tuple(int(code) for code in result["codes"])
    base = vernier_code.window_base(result["full_code_edges"])
    print(f"# tdc trim {codes}: step {result['step'] * 1e12:.2f} ps, {result['full_code_edges']} edges "
          f"at full code, window base {base}, {result['windows']} windows", file=log)
    return float(result["step"]), codes, base, missed


def trim_stop(missed):
    """Stops the bench after its conversion check where the trim missed its targets."""
    if missed:
        raise measure.MeasureError(f"the ring trim missed its targets ({missed}), so the bench stops after "
                                   "its conversion check")


def fitting_base(counts, base):
    """The window base nearest BASE whose three-edge window holds every catch-to-freeze count, or None."""
    fitting = [b for b in range(max(counts) - 2, min(counts) + 1) if 0 <= b <= vernier_code.MAX_BASE]
    return min(fitting, key=lambda b: (abs(b - base), b)) if fitting else None


def check_tdc(step, trim, base, divider=None, steps=CHECK_STEPS):
    """The TDC's offset in steps at an interval of STEPS, by default the loop's target, and the window base.

    DIVIDER, as (10-90 % edge, delay), drives fb_clk as the settling run's behavioural divider does;
    without it fb_clk comes through a reference buffer, whose edge is close to the transistor
    divider's. Stops before a long run when the transistor TDC cannot convert there in time.

    The check's measured catch-to-freeze counts judge BASE. Where they lie outside its window, the
    base that holds them replaces it and the check runs once more; counts that no base holds stop the
    bench.
    """
    tdc = tdc_module()
    interval = steps * step

    def check(base):
        results, offset = tdc.check_conversions(interval, trim, step=step, divider=divider, base=base)
        counts = [r["counts"][1] for r in results[1:] if r["counts"] is not None]
        print(f"# tdc check at {interval * 1e12:.0f} ps, window base {base}: offset {offset:+.2f} steps, "
              f"catch-to-freeze fast edges {counts}", file=sys.stderr)
        if not counts:
            raise measure.MeasureError("no conversion of the tdc check set a single catch latch")
        return offset, counts, all(base <= count <= base + 2 for count in counts)

    offset, counts, held = check(base)
    if held:
        return offset, base
    found = fitting_base(counts, base)
    if found is not None:
        offset, counts, held = check(found)
    if not held:
        raise measure.MeasureError(f"catch-to-freeze counts {counts} lie outside every window tried, "
                                   f"the last from base {base if found is None else found}")
    return offset, found


def logic_parameters(fit, step, trim, base):
    fine_word = fit.fine + (fit.f_preset - TARGET_HZ) / fit.fine_gain
    if not 0 < fine_word < 63:
        raise measure.MeasureError(f"preset fine word {fine_word:.2f} outside the fine bank")
    parameters = loop_gains.parameters(fit.fine_gain, 1 / TARGET_HZ, step, fit.medium_step / fit.fine_gain)
    parameters.update({
        "PRESET_START": 1,
        "PRESET_COARSE": fit.coarse,
        "PRESET_MEDIUM": fit.medium,
        "PRESET_FINE": round(64 * fine_word),
        "TRIM_SLOW_BAND": trim[0],
        "TRIM_SLOW": trim[1],
        "TRIM_FAST_BAND": trim[2],
        "TRIM_FAST": trim[3],
        "WINDOW_BASE": base,
    })
    return parameters


def fit_blocks(directory, cpu):
    """The block fits at the corner, one run at a time; CPU collects the fits' and the trim's seconds."""
    mark = ngspice.cpu_seconds()
    divider_delay, _, divider_edge = divider.delay_and_power(directory=directory / "divider")
    lags = divider.restart_lags(directory=directory / "divider_restart")
    dco_fit = dco.fit()
    delay = reference_delay(directory / "reference")
    cpu["fits_cpu_s"] = ngspice.cpu_seconds() - mark
    step, trim, base, missed = tdc_fit(cpu)
    fits = Fits(dco_fit, divider_delay, divider_edge, float(np.mean(lags)), delay, step, trim, base)
    fits.logic = logic_parameters(dco_fit, step, trim, base)
    return fits, missed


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


def tdc_module():
    return importlib.import_module("vernier_tdc")


def tdc_outputs():
    return list(tdc_module().OUTPUTS)


def driven_outputs():
    """Logic outputs that reach the analog side: the fine lines, the banks and the TDC's controls."""
    nodes = cosim_nodes()
    return [name for name in nodes["fine_low"] + nodes["fine_high"] + nodes["bank"] + nodes["tdc_control"]
            if not name.startswith(SPARE)]


def trim_levels(trim):
    """Levels of the TDC's band and code pins, by net, for TRIM as (slow band, slow, fast band, fast)."""
    vdd = ngspice.corner()["vdd"]
    widths = {"bs": 2, "ts": 6, "bf": 2, "tf": 8}
    return {f"{net}{i}": vdd * (value >> i & 1) for (net, width), value in zip(widths.items(), trim)
            for i in range(width)}


def settling_drives(transistor_tdc=False):
    """Logic outputs and the nets that they drive; in the transistor deck, held_trim() drives the trim
    pins instead."""
    drives = {name: name for name in driven_outputs() if not (transistor_tdc and name in trim_levels((0, 0, 0, 0)))}
    drives["lock"] = "lock"
    return drives


def held_trim(trim):
    """Sources that hold the TDC's band and code pins at the trimmed codes from time zero.

    The logic drives these pins with its constant TRIM parameters, but d_cosim's outputs stay low until
    the first reference edge, and 2.5 ns at band 0, code 0 moved the freeze holds so far that the first
    decoded readings came out 8 to 10 steps high.
    """
    return [f"vtrim_{net} {net} 0 {level}" for net, level in trim_levels(trim).items()]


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
    inputs = [input_node(name) for bus in INPUT_BUSES for name in nodes[bus]]
    outputs = [name for bus in OUTPUT_BUSES for name in nodes[bus]]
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
    expected.update({("slow_ring", k): f"ls{k}" for k in range(12)})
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
        tdc = [
            "* transistor TDC with its bias, the rails where the trim left them",
            "xbias vdd vss vbp vbn bias",
            f"xtdc {tdc_module().ports()} vernier_tdc",
            f".ic {tdc_module().initial_state('xtdc')}",
            "* trim codes held from time zero",
            *held_trim(fits.tdc_trim),
        ]
    # the transistor run also keeps the TDC's outputs and the logic's enable and clear, which the
    # bench decodes at the logic's sample
    tdc_vectors = "".join(f" v({name})" for name in transistor_vectors()) if transistor_tdc else ""
    lines = [
        "* settling run",
        ngspice.includes("spice/tdc_plane.sp", "spice/vernier_tdc.sp") if transistor_tdc else ngspice.includes(),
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
        logic_instance(library, ["ref_clk", "fb_clk", *(tdc_outputs() if transistor_tdc else [])],
                       settling_drives(transistor_tdc)),
        "",
        ".option method=trap klu",
        f".tran 1p {stop} 0 {TRANSISTOR_STEP if transistor_tdc else MODEL_STEP}",
        ".control",
        f"pre_osdi {ROOT / 'build' / 'model' / 'dco.osdi'}",
        "set wr_singlescale",
        f"save v(ref_clk) v(fb_clk) v(lock){tdc_vectors}",
        "run",
        "rusage all",
        f"wrdata settling.txt v(ref_clk) v(fb_clk) v(lock){tdc_vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def shared_settling_deck(fits, library, stop=SETTLING_STOP):
    """The transistor settling deck for ngspice's shared library, which sets its step as it runs."""
    text = settling_deck(fits, library, True, stop)
    body = text[:text.index(".tran")]
    return body + "\n".join([
        "vfinish finish 0 dc 0 external",
        ".control",
        f"pre_osdi {ROOT / 'build' / 'model' / 'dco.osdi'}",
        ".endc",
        ".end",
    ]) + "\n"


def clock_moves(fits, stop):
    """Times of the reference buffer's rising and falling edges up to STOP."""
    period = 1 / REFERENCE_HZ
    first = REFERENCE_START + REFERENCE_EDGE / 2 + fits.reference_delay
    rises = first + period * np.arange(int((stop - first) / period) + 1)
    return rises, rises + period / 2


def shared_settling_run(fits, library, directory, stop=SETTLING_STOP):
    """The transistor settling run in the shared library: the step is RUNNING_STEP while either ring's
    enable is up, from CLOCK_LEAD before to CLOCK_TAIL after a reference edge (fb_clk's edges and
    the logic's outputs fall there) and for 0.3 ns after the rings stop, and TRANSISTOR_STEP elsewhere.
    Returns the run's log."""
    vdd = ngspice.corner()["vdd"]
    rises, falls = clock_moves(fits, stop)
    moves = np.sort(np.concatenate([rises, falls]))
    enables = ("xtdc.en_s", "xtdc.en_f")
    state = {"running": False, "changed": 0.0}
    run = None

    def point(time, values):
        level = max(values.get(f"v({n})", values.get(n, 0.0)) for n in enables)
        running = level > 0.05 * vdd
        if running != state["running"]:
            state["changed"] = time
        state["running"] = running
        if time >= stop:
            run.finished = True

    def max_step(time):
        index = np.searchsorted(moves, time - CLOCK_TAIL)
        near = index < moves.size and moves[index] - CLOCK_LEAD <= time
        if state["running"] or near or time - state["changed"] < 0.3e-9:
            return RUNNING_STEP
        return TRANSISTOR_STEP

    vectors = ["ref_clk", "fb_clk", "lock", *transistor_vectors()]
    run = ngshared.Run(shared_settling_deck(fits, library, stop), "settling", {"vfinish": None}, point, max_step,
                       directory)
    saved = [f"v({v})" for v in vectors] + [f"v({n})" for n in enables if n not in vectors] + ["v(finish)"]
    return run.run(f"tran 1p {stop + 1e-9:.6e} 0 {TRANSISTOR_STEP:.3e}", saved,
                   after=["rusage all", f"wrdata {directory / 'settling.txt'} {' '.join(f'v({v})' for v in vectors)}"])


def transistor_vectors():
    rings = [name for ring in RINGS for name in (*RING_NODES[ring], RING_ENABLES[ring], RING_RAILS[ring])]
    return [*tdc_outputs(), "tdc_en", "cnt_clr", *rings]


def phase_response(directory, step, transistor_tdc=False, base=None):
    """Phase error and lock flag at every reference edge after the first, and for the transistor TDC
    its reading of that edge (NaN where the conversion does not decode)."""
    vdd = ngspice.corner()["vdd"]
    vectors = ["ref_clk", "fb_clk", "lock"] + (transistor_vectors() if transistor_tdc else [])
    data = ngspice.read_wrdata(directory / "settling.txt", vectors)
    reference = measure.edges(data["time"], data["ref_clk"], vdd / 2)
    feedback = measure.edges(data["time"], data["fb_clk"], vdd / 2)
    errors = measure.phase_errors(reference, feedback, step)
    flags = np.interp(reference, data["time"], data["lock"]) > vdd / 2
    readings = tdc_readings(data, reference, base) if transistor_tdc else np.full(reference.size, np.nan)
    return errors[1:], flags[1:], readings[1:]


def tdc_readings(data, reference, base):
    """The TDC's reading of each reference edge, decoded as the logic does at ref_clk's falling edge.

    The logic's clear and enable at the sample restart and enable the decoder, as they do the
    logic's. A conversion with an output between the rails at the sample, or that does not decode,
    is NaN, and so is the next one, whose edge differences it would give.
    """
    tdc = tdc_module()
    vdd = ngspice.corner()["vdd"]
    samples = measure.edges(data["time"], data["ref_clk"], vdd / 2, "fall")
    decoder = tdc.decoder(base)
    readings = []
    for edge in reference:
        later = samples[samples > edge]
        try:
            if later.size == 0:
                raise tdc.BenchError("no falling edge to sample at")
            at = later[0]
            restart, enable = (np.interp(at, data["time"], data[name]) > vdd / 2 for name in ("cnt_clr", "tdc_en"))
            reading = tdc.read_outputs(data, at, tdc.PHASES if restart else None)
        except tdc.BenchError:
            decoder.previous = None
            readings.append(np.nan)
            continue
        value, valid = decoder.read(reading, restart=bool(restart), enable=bool(enable))
        readings.append(value if valid else np.nan)
    return np.array(readings, dtype=float)


def ring_states(data, reference, samples):
    """Each ring's freeze in each conversion: lap position at the freeze (stage delays from node a's
    rise, NaN where the ring did not run), node levels at the logic's sample in vdd, the starved rail
    at the conversion's restart, and the time the ring lost at that restart."""
    vdd = ngspice.corner()["vdd"]
    time = data["time"]
    states = {}
    for ring in RINGS:
        times, indices = reading_error.transitions(time, [data[n] for n in RING_NODES[ring]],
                                                   SWITCH_LOW * vdd, SWITCH_HIGH * vdd)
        starts = measure.edges(time, data[RING_ENABLES[ring]], vdd / 2, "rise")
        stops = measure.edges(time, data[RING_ENABLES[ring]], vdd / 2, "fall")
        found, runs = [], []
        for edge in reference:
            sample = samples[samples > edge][0] if np.any(samples > edge) else time[-1]
            opened = starts[(starts > edge - 2.5e-9) & (starts < sample)]
            closed = stops[(stops > edge - 2.5e-9) & (stops < sample + 0.2e-9)]
            ran = bool(opened.size and closed.size and closed[-1] > opened[0])
            runs.append((opened[0], closed[-1]) if ran else None)
            position = reading_error.lap_position(times, indices, closed[-1]) if ran else np.nan
            levels = [float(np.interp(sample, time, data[n])) / vdd for n in RING_NODES[ring]]
            rail = float(np.interp(opened[0], time, data[RING_RAILS[ring]])) if opened.size else np.nan
            found.append({"position": position, "levels": levels, "rail": rail})
        for state, loss in zip(found, reading_error.restart_losses(times, indices, runs)):
            state["loss"] = loss
        states[ring] = found
    return states


def diagnose(directory, step, base, log=sys.stderr):
    """Prints each conversion's interval at the TDC's inputs beside its reading and both rings' freezes,
    then the reading error's rms and its parts, and returns the summary as figures.

    The reading error of conversion n is taken against the restart from conversion n - 1's freeze
    (where the rings stood when they started again) and against its own freeze. The shaped and
    unshaped parts come from the running sum of the errors over runs of decoded conversions.
    """
    vdd = ngspice.corner()["vdd"]
    vectors = ["ref_clk", "fb_clk", "lock", *transistor_vectors()]
    data = ngspice.read_wrdata(directory / "settling.txt", vectors)
    reference = measure.edges(data["time"], data["ref_clk"], vdd / 2)
    feedback = measure.edges(data["time"], data["fb_clk"], vdd / 2)
    samples = measure.edges(data["time"], data["ref_clk"], vdd / 2, "fall")
    intervals = measure.phase_errors(reference, feedback, step)
    readings = tdc_readings(data, reference, base)
    states = ring_states(data, reference, samples)
    reader = tdc_module()

    print(f"# diagnosis at a step of {step * 1e12:.3f} ps, window base {base}", file=log)
    print("# conversion, interval at the tdc's inputs and reading (steps), then for each ring the latched "
          "phases, the node levels a b c at the sample (vdd), the lap position at the freeze (stage delays "
          "from a's rise), the starved rail at the restart (V) and the time lost at the restart (ps)", file=log)
    for n, edge in enumerate(reference):
        sample = samples[samples > edge]
        latched = reader.read_outputs(data, sample[0], []) if sample.size else None
        text = [f"# {n:3d} {intervals[n]:7.2f} {readings[n]:4.0f}"]
        for ring in RINGS:
            state = states[ring][n]
            word = f"{latched[f'levels_{ring}']:03b}" if latched else "---"
            levels = " ".join(f"{level:.2f}" for level in state["levels"])
            text.append(f"{ring} {word} {levels} {state['position']:5.2f} {state['rail']:.3f} "
                        f"{state['loss'] * 1e12:6.1f}")
        print("  ".join(text), file=log)

    cycles = np.arange(reference.size)
    restart = {ring: np.array([np.nan] + [s["position"] for s in states[ring][:-1]]) for ring in RINGS}
    own = {ring: np.array([s["position"] for s in states[ring]]) for ring in RINGS}
    used = (cycles >= DIAGNOSIS_FROM) & np.isfinite(readings) & np.isfinite(intervals)
    losses = {ring: np.array([s["loss"] for s in states[ring]]) for ring in RINGS}
    used &= np.all([np.isfinite(p) for p in (*restart.values(), *own.values(), *losses.values())], axis=0)
    if used.sum() < 12:
        raise measure.MeasureError(f"only {int(used.sum())} decoded conversions from cycle {DIAGNOSIS_FROM} on")
    # a chain of decoded readings, whose differences telescope, breaks at every invalid conversion
    chains = reading_error.segments_of(np.isfinite(readings) & np.isfinite(intervals))[used]
    offset = float(np.mean(readings[used] - intervals[used]))
    errors = readings[used] - intervals[used] - offset
    figures = {"reading_error_rms": float(np.sqrt(np.mean(errors ** 2)))}
    for name, regressors in (
            ("slow_restart", reading_error.features(restart["slow"][used])),
            ("fast_restart", reading_error.features(restart["fast"][used])),
            ("both_restart", np.hstack([reading_error.features(restart[r][used]) for r in RINGS])),
            ("both_own_freeze", np.hstack([reading_error.features(own[r][used]) for r in RINGS]))):
        fitted, left_out = reading_error.correlated_part(errors, regressors)
        figures[f"reading_error_{name}_fit_rms"] = fitted
        figures[f"reading_error_{name}_rms"] = left_out
    # a slow ring that lost time starts late and shortens the reading, a fast one lengthens it
    lost = {"slow": -losses["slow"][used] / step, "fast": losses["fast"][used] / step}
    lost = {ring: value - value.mean() for ring, value in lost.items()}
    for ring in RINGS:
        figures[f"restart_loss_{ring}_rms_ps"] = float(np.std(losses[ring][used]) * 1e12)
        figures[f"reading_error_{ring}_loss_correlation"] = float(np.corrcoef(errors, lost[ring])[0, 1])
    predicted = lost["slow"] + lost["fast"]
    remainder = errors - predicted
    figures["reading_error_loss_correlation"] = float(np.corrcoef(errors, predicted)[0, 1])
    figures["reading_error_after_losses_rms"] = float(np.std(remainder))
    both = np.column_stack([lost["slow"], lost["fast"]])
    weights, *_ = np.linalg.lstsq(both, errors, rcond=None)
    shaped, unshaped, span = reading_error.shaping(errors, chains)
    figures.update({"reading_error_shaped_rms": shaped, "reading_error_unshaped_rms": unshaped,
                    "reading_error_running_sum_span": span})

    print(f"# reading error from cycle {DIAGNOSIS_FROM} on, {errors.size} decoded conversions in "
          f"{np.unique(chains).size} chains: offset {offset:+.2f} steps, rms {figures['reading_error_rms']:.2f}, "
          f"running sum spans {span:.2f} steps", file=log)
    for ring in RINGS:
        whole = np.floor(restart[ring][used]).astype(int)
        means = ", ".join(f"{state}: {errors[whole == state].mean():+.2f} ({int((whole == state).sum())})"
                          for state in range(reading_error.STATES) if np.any(whole == state))
        print(f"# {ring} ring's restart state: mean error (count) {means}", file=log)
    for name in ("slow_restart", "fast_restart", "both_restart", "both_own_freeze"):
        print(f"# part following {name.replace('_', ' ')}: {figures[f'reading_error_{name}_fit_rms']:.2f} "
              f"steps rms fitted, {figures[f'reading_error_{name}_rms']:.2f} left out one at a time", file=log)
    print(f"# first-order shaped part {shaped:.2f} steps rms, unshaped part {unshaped:.2f} steps rms "
          "(running sum's spread over 1 to 8 conversions)", file=log)
    for ring, weight in zip(RINGS, weights):
        value = losses[ring][used] * 1e12
        print(f"# {ring} ring's restart loss {value.mean():.1f} ps mean, {value.std():.1f} ps rms "
              f"({value.min():.1f} to {value.max():.1f}), {lost[ring].std():.2f} steps rms; correlation with the "
              f"error {figures[f'reading_error_{ring}_loss_correlation']:+.2f}, weight in the joint fit {weight:.2f}",
              file=log)
    rest_shaped, rest_unshaped, rest_span = reading_error.shaping(remainder, chains)
    print(f"# both losses as steps, {predicted.std():.2f} steps rms, correlate with the error at "
          f"{figures['reading_error_loss_correlation']:+.2f}", file=log)
    print(f"# error less both losses {figures['reading_error_after_losses_rms']:.2f} steps rms, "
          f"shaped part {rest_shaped:.2f}, unshaped part {rest_unshaped:.2f}, running sum spans {rest_span:.2f} "
          "steps", file=log)
    return figures


def run_statistics(log):
    """Accepted time points, Newton iterations and CPU seconds of a transient from ngspice's rusage."""
    found = {}
    for key, pattern in (("points", r"Accepted timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([0-9.]+)")):
        match = re.search(pattern, log)
        found[key] = float(match[1]) if match else np.nan
    return found


def settle(fits, directory, cpu):
    """The model's and the transistor TDC's settling runs, one after the other, with their CPU seconds."""
    mark = ngspice.cpu_seconds()
    libraries = {name: logic_library(directory / f"logic_{name}", fits, name == "model")
                 for name in ("model", "transistor")}
    cpu["logic_cpu_s"] = ngspice.cpu_seconds() - mark
    logs = {}
    for name, library in libraries.items():
        mark = ngspice.cpu_seconds()
        if name == "transistor":
            logs[name] = shared_settling_run(fits, library, directory / name)
        else:
            logs[name] = ngspice.run(settling_deck(fits, library, False), "settling", directory / name, 7200)
        cpu["model_cpu_s" if name == "model" else "conversions_cpu_s"] = ngspice.cpu_seconds() - mark
        print(f"# {name} settling run: {cpu['model_cpu_s' if name == 'model' else 'conversions_cpu_s']:.1f} CPU s",
              file=sys.stderr, flush=True)
    statistics = run_statistics(logs["transistor"])
    return ({name: phase_response(directory / name, fits.tdc_step, name == "transistor", fits.window_base)
             for name in libraries}, statistics)


def print_cpu(cpu):
    for name, value in cpu.items():
        print(f"{name} = {value:.1f}")
    sys.stdout.flush()


def main():
    directory = ngspice.workdir() / "loop"
    cpu = {}
    try:
        fits, missed = fit_blocks(directory, cpu)
        mark = ngspice.cpu_seconds()
        try:
            fits.tdc_offset, fits.window_base = check_tdc(fits.tdc_step, fits.tdc_trim, fits.window_base,
                                                          (fits.divider_edge, fits.reference_delay))
        finally:
            cpu["check_cpu_s"] = ngspice.cpu_seconds() - mark
        trim_stop(missed)
        fits.logic["WINDOW_BASE"] = fits.window_base
        print_cpu(cpu)
        cpu.clear()
        runs, statistics = settle(fits, directory, cpu)
    finally:
        print_cpu(cpu)
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}", flush=True)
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
    raised = np.nonzero(flags)[0]
    print(f"# tdc offset {offset:+.2f} steps in the run, {fits.tdc_offset:+.2f} by the check; "
          f"{int(np.isnan(readings).sum())} conversions of {readings.size} did not decode; "
          f"phase {span}, lock point {lock_point:.2f}; lock flag first up at cycle "
          f"{raised[0] + 1 if raised.size else 'none'}", file=sys.stderr)
    print(f"settle_lock_cycles = {lock}")
    print(f"step_mismatch_pct = {mismatch:.1f}")
    print(f"conversions = {readings.size}")
    print(f"settling_points = {statistics['points']:.0f}")
    print(f"settling_iterations = {statistics['iterations']:.0f}")
    print(f"ms_per_point = {1e3 * statistics['seconds'] / statistics['points']:.1f}", flush=True)
    for name, value in diagnose(directory / "transistor", fits.tdc_step, fits.window_base).items():
        print(f"{name} = {value:.3f}")
    return 0


def diagnose_saved(arguments):
    """The diagnosis of a saved transistor settling run: loop.py --diagnose FOLDER STEP_PS BASE."""
    folder, step, base = Path(arguments[0]), float(arguments[1]) * 1e-12, int(arguments[2])
    for name, value in diagnose(folder, step, base, log=sys.stdout).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--diagnose"]:
            sys.exit(diagnose_saved(sys.argv[2:]))
        sys.exit(main())
    except (RuntimeError, ValueError, ImportError, KeyError, AttributeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
