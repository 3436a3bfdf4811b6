#!/usr/bin/env python3
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402

TARGET_HZ = 3.2e9
MID_CODES = (16, 16, 32)
STEPS_PER_CYCLE = 50
PARALLEL_RUNS = 2

# a charge into the tank standing for its thermal noise, sqrt(kT/C) = 43 uV across 2.25 pF
NOISE_KICK_C = 1.0e-16
# a kick of about 20 mV across the tank for the frequency runs, so they skip the slow build-up
FAST_KICK_C = 4.5e-14

TAIL = "@m.xdco.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id]"

FINE_UNITS = 64
FINE_SPAN = 24


@dataclass
class Waveform:
    time: np.ndarray
    differential: np.ndarray
    ck_div: np.ndarray
    supply_current: np.ndarray
    tail_current: np.ndarray


@dataclass
class Measurement:
    frequency: float
    amplitude: float
    supply_current: float
    tail_current: float
    ck_swing: float


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} out of range for {width} bits")
    return [(value >> i) & 1 for i in range(width)]


def thermometer(value):
    if not 0 <= value <= FINE_UNITS:
        raise ValueError(f"fine code {value} out of range")
    return [1 if i < value else 0 for i in range(FINE_UNITS)]


def deck(codes, stop_ns, kick_charge, kick_ns, enable_ns, step_s):
    """Testbench for the DCO at bank CODES, its enable rising at ENABLE_NS."""
    coarse, medium, fine = codes
    vdd = ngspice.corner()["vdd"]
    levels = bits(coarse, 5) + bits(medium, 5) + thermometer(fine) + [0]
    names = [f"c{i}" for i in range(5)] + [f"m{i}" for i in range(5)] + [f"f{i}" for i in range(64)] + ["fd"]
    lines = [
        "* dco testbench",
        ngspice.includes("spice/coil.sp", "spice/dco.sp"),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* bias, with a one-unit mirror on vbn",
        "xbias vdd vss vbp vbn bias",
        "xunit unit vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "vunit vdd unit 0",
        "",
        "* logic drivers: 500 ohm outputs with 30 ps edges",
        f"vhigh high 0 {vdd}",
        f"venable enable_source 0 pwl(0 0 {enable_ns}n 0 {enable_ns + 0.03}n {vdd})" if enable_ns > 0
        else f"venable enable_source 0 {vdd}",
        "renable enable_source dco_en 500",
    ]
    for name, level in zip(names, levels):
        lines.append(f"r{name} {'high' if level else 'vss'} {name} 500")
    fine_ports = " ".join(names[10:])
    lines += [
        "",
        f"xdco vdd vss vbp dco_en {' '.join(names[:10])}",
        f"+ {fine_ports}",
        "+ ck_div ck_post dco",
        "",
        "* next stages: gates as on the divider (8 um) and post-divider (30 um) clock inputs, on their own supply",
        f"vload vdd_load 0 {vdd}",
        "xdivp ck_div_load ck_div vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xdivn ck_div_load ck_div vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xpostp ck_post_load ck_post vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58",
        "xpostn ck_post_load ck_post vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58",
        "cdivload ck_div_load 0 5f",
        "cpostload ck_post_load 0 5f",
        "",
        "* kick into the tank",
        f"ikick xdco.outn xdco.outp pulse(0 {kick_charge / 100e-12:.6g} {kick_ns}n 10p 10p 80p 1)",
        "",
        ".option method=trap klu",
        f".tran {step_s:.4g} {stop_ns}n 0 {step_s:.4g}",
        ".control",
        "set wr_singlescale",
        f"save xdco.outp xdco.outn ck_div vsupply#branch vunit#branch {TAIL}",
        "run",
        f"wrdata dco.txt v(xdco.outp)-v(xdco.outn) v(ck_div) i(vsupply) i(vunit) {TAIL}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rising_crossings(time_s, signal, level=0.0):
    """Times at which SIGNAL rises through LEVEL, by linear interpolation."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.ndim != 1 or time_s.shape != signal.shape or time_s.size < 3:
        raise ValueError("time and signal must be equal 1-D arrays of at least 3 samples")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time_s) > 0):
        raise ValueError("signal must be finite and time strictly increasing")
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def frequency(time_s, signal, start_s, minimum_cycles=16):
    """Frequency from a least-squares line through the rising zero crossings after START_S."""
    edges = rising_crossings(time_s, signal)
    edges = edges[edges >= start_s]
    if edges.size < minimum_cycles + 1:
        raise ValueError(f"only {edges.size} rising crossings after {start_s:.3g} s")
    index = np.arange(edges.size)
    period = np.polyfit(index, edges, 1)[0]
    residual = edges - (edges[0] + period * index)
    if np.max(np.abs(residual - residual.mean())) > 0.1 * period:
        raise ValueError("crossings are not periodic")
    return 1.0 / period


def amplitude(signal):
    signal = np.asarray(signal, dtype=float)
    return 0.5 * (np.max(signal) - np.min(signal))


def startup_time(time_s, signal, enable_s, fraction=0.9, period_s=1 / TARGET_HZ):
    """Time from the enable to the first cycle whose amplitude reaches FRACTION of the final one."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    final = amplitude(signal[time_s >= time_s[-1] - 8 * period_s])
    if final <= 0:
        raise ValueError("no oscillation at the end of the run")
    window = 2 * period_s
    starts = np.arange(enable_s, time_s[-1] - window, period_s / 2)
    for start in starts:
        part = signal[(time_s >= start) & (time_s < start + window)]
        if part.size and amplitude(part) >= fraction * final:
            return start + window - enable_s
    raise ValueError("the oscillation never reached its final amplitude")


def simulate(codes, name, stop_ns=24.0, settle_ns=10.0, kick_charge=FAST_KICK_C, kick_ns=0.05,
             enable_ns=0.0, frequency_guess=3.4e9):
    step = 1.0 / (STEPS_PER_CYCLE * frequency_guess)
    text = deck(codes, stop_ns, kick_charge, kick_ns, enable_ns, step)
    directory = ngspice.workdir() / "dco" / name
    ngspice.run(text, name, directory=directory)
    data = ngspice.read_wrdata(directory / "dco.txt", ["differential", "ck_div", "supply", "unit", "tail"])
    wave = Waveform(data["time"], data["differential"], data["ck_div"], -data["supply"], data["tail"])
    window = wave.time >= settle_ns * 1e-9
    if np.count_nonzero(window) < 100:
        raise ngspice.SimulationError(f"{name}: run too short for its settling time")
    measured = frequency(wave.time, wave.differential, settle_ns * 1e-9)
    edges = rising_crossings(wave.time, wave.differential)
    edges = edges[edges >= settle_ns * 1e-9]
    span = (wave.time >= edges[0]) & (wave.time <= edges[-1])
    duration = edges[-1] - edges[0]
    current = np.trapezoid(wave.supply_current[span], wave.time[span]) / duration
    tail = np.trapezoid(wave.tail_current[span], wave.time[span]) / duration
    result = Measurement(measured, amplitude(wave.differential[window]), current, tail,
                         np.max(wave.ck_div[window]) - np.min(wave.ck_div[window]))
    return result, wave, data["unit"]


def run_all(jobs, **options):
    """Run (codes, name) jobs, at most PARALLEL_RUNS ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(simulate, codes, name, **options) for codes, name in jobs]
        return [future.result()[0] for future in futures]


def inverse_square(f):
    return 1.0 / (f * f)


def nearest_code(f_here, f_there, code_here, code_there, limit):
    """Code nearest the target on a line of 1/f^2 through two measured codes, clipped to the bank."""
    slope = (inverse_square(f_there) - inverse_square(f_here)) / (code_there - code_here)
    code = code_here + (inverse_square(TARGET_HZ) - inverse_square(f_here)) / slope
    return int(np.clip(round(code), 0, limit))


@dataclass
class Fit:
    coarse: int
    medium: int
    fine: int
    f_preset: float
    fine_gain: float
    medium_step: float
    coarse_step: float
    startup: float
    amplitude: float
    power: float
    core_current: float
    bias_unit: float


def fit():
    """Preset codes nearest the target, gains of the three banks and the start-up time."""
    coarse_mid, medium_mid, fine_mid = MID_CODES

    probe = run_all([((coarse_mid, medium_mid, fine_mid), "coarse_a"),
                     ((coarse_mid + 4, medium_mid, fine_mid), "coarse_b")])
    coarse_step = (probe[0].frequency - probe[1].frequency) / 4
    coarse = nearest_code(probe[0].frequency, probe[1].frequency, coarse_mid, coarse_mid + 4, 31)

    probe = run_all([((coarse, medium_mid, fine_mid), "medium_a"),
                     ((coarse, medium_mid + 8, fine_mid), "medium_b")])
    medium_step = (probe[0].frequency - probe[1].frequency) / 8
    medium = nearest_code(probe[0].frequency, probe[1].frequency, medium_mid, medium_mid + 8, 31)

    low, high = run_all([((coarse, medium, fine_mid - FINE_SPAN), "fine_low"),
                         ((coarse, medium, fine_mid + FINE_SPAN), "fine_high")])
    fine_gain = (low.frequency - high.frequency) / (2 * FINE_SPAN)
    if fine_gain <= 0:
        raise ValueError("the fine bank does not lower the frequency")
    fine = fine_mid + (0.5 * (low.frequency + high.frequency) - TARGET_HZ) / fine_gain

    # recentre the fine code when the medium bank's local step differs from its mean
    shift = int(np.clip(round((fine - fine_mid) * fine_gain / medium_step), -medium, 31 - medium))
    medium += shift
    fine = int(np.clip(round(fine - shift * medium_step / fine_gain), 0, FINE_UNITS))

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        preset_job = pool.submit(simulate, (coarse, medium, fine), "preset")
        startup_job = pool.submit(simulate, (coarse, medium, fine), "startup", stop_ns=45.0, settle_ns=35.0,
                                  kick_charge=NOISE_KICK_C, kick_ns=1.5, enable_ns=1.0)
        preset, _, unit_current = preset_job.result()
        _, wave, _ = startup_job.result()
    startup = startup_time(wave.time, wave.differential, 1.0e-9, period_s=1 / preset.frequency)

    correction = int(round((preset.frequency - TARGET_HZ) / fine_gain))
    if correction and 0 <= fine + correction <= FINE_UNITS:
        fine += correction
        preset, _, unit_current = simulate((coarse, medium, fine), "preset_trimmed")

    if abs(preset.frequency - TARGET_HZ) > 2 * fine_gain:
        raise ValueError(f"no code reaches {TARGET_HZ / 1e9:.1f} GHz, nearest {preset.frequency / 1e9:.4f} GHz")
    return Fit(coarse, medium, fine, preset.frequency, fine_gain, medium_step, coarse_step, startup,
               preset.amplitude, preset.supply_current * ngspice.corner()["vdd"], preset.tail_current,
               float(np.mean(unit_current)))

# short runs for the band survey: overlaps are differences, so the slow settling drift of about 70 ppm cancels
BAND_RUN = {"stop_ns": 12.0, "settle_ns": 4.0, "frequency_guess": 3.6e9}
BOTTOM_PROBES = (0, 15, 16, 31)
MEDIUM_CARRIES = (0, 1, 3, 7, 15)


@dataclass
class Bands:
    low: float
    high: float
    coarse_overlap: float
    medium_overlap: float
    fine_step: float
    coarse: int


def overlap_in_steps(top_upper, bottom_upper, top_lower):
    """Overlap of band `upper` with the next band down, in steps between their tops."""
    step = top_upper - top_lower
    if step <= 0:
        raise ValueError("a higher code must give a lower frequency")
    return (top_lower - bottom_upper) / step


def covered_range(tops, bottoms, target=TARGET_HZ):
    """The continuous range of chained coarse bands around TARGET, and the band that centres it."""
    inside = [c for c in range(len(tops)) if bottoms[c] <= target <= tops[c]]
    if not inside:
        raise ValueError(f"no coarse band contains {target / 1e9:.2f} GHz")
    centre = max(inside, key=lambda c: min(tops[c] - target, target - bottoms[c]))
    low, high = centre, centre
    while high > 0 and tops[high] >= bottoms[high - 1]:
        high -= 1
    while low < len(tops) - 1 and tops[low + 1] >= bottoms[low]:
        low += 1
    return bottoms[low], tops[high], centre


def bands():
    """Coarse band edges at every code, medium overlaps at the carries, the fine step near the target."""
    tops = [m.frequency for m in run_all([((c, 0, 0), f"top_{c}") for c in range(32)], **BAND_RUN)]
    probes = run_all([((c, 31, FINE_UNITS), f"bottom_{c}") for c in BOTTOM_PROBES], **BAND_RUN)

    # the switched span adds a fixed capacitance, so it is interpolated in 1/f^2 between the probes
    span = [inverse_square(m.frequency) - inverse_square(tops[c]) for c, m in zip(BOTTOM_PROBES, probes)]
    bottoms = [1 / np.sqrt(inverse_square(tops[c]) + np.interp(c, BOTTOM_PROBES, span)) for c in range(32)]
    for c, m in zip(BOTTOM_PROBES, probes):
        bottoms[c] = m.frequency
    coarse_overlap = min(overlap_in_steps(tops[c], bottoms[c], tops[c + 1]) for c in range(31))
    low, high, centre = covered_range(tops, bottoms)

    # a binary bank's step depends only on its lowest clear bit, so the carries cover every transition
    codes = sorted((set(MEDIUM_CARRIES) | {m + 1 for m in MEDIUM_CARRIES}) - {0})
    tops_medium = dict(zip(codes, (m.frequency for m in run_all(
        [((centre, m, 0), f"medium_top_{m}") for m in codes], **BAND_RUN))))
    tops_medium[0] = tops[centre]
    bottoms_medium = dict(zip(MEDIUM_CARRIES, (m.frequency for m in run_all(
        [((centre, m, FINE_UNITS), f"medium_bottom_{m}") for m in MEDIUM_CARRIES], **BAND_RUN))))
    medium_overlap = min(overlap_in_steps(tops_medium[m], bottoms_medium[m], tops_medium[m + 1])
                         for m in MEDIUM_CARRIES)
    fine_step = max((tops_medium[m] - bottoms_medium[m]) / FINE_UNITS for m in MEDIUM_CARRIES)
    return Bands(low, high, coarse_overlap, medium_overlap, fine_step, centre)


def main():
    started = time.process_time()
    if sys.argv[1:] == ["dco_bands"]:
        survey = bands()
        print(f"low_ghz = {survey.low / 1e9:.4f}")
        print(f"high_ghz = {survey.high / 1e9:.4f}")
        print(f"coarse_overlap_steps = {survey.coarse_overlap:.3f}")
        print(f"medium_overlap_steps = {survey.medium_overlap:.3f}")
        print(f"fine_step_khz = {survey.fine_step / 1e3:.2f}")
    elif not sys.argv[1:]:
        result = fit()
        print(f"coarse_preset = {result.coarse}")
        print(f"medium_preset = {result.medium}")
        print(f"fine_preset = {result.fine}")
        print(f"f_preset_ghz = {result.f_preset / 1e9:.6f}")
        print(f"fine_gain_khz = {result.fine_gain / 1e3:.2f}")
        print(f"fine_step_khz = {result.fine_gain / 1e3:.2f}")
        print(f"medium_step_mhz = {result.medium_step / 1e6:.4f}")
        print(f"coarse_step_mhz = {result.coarse_step / 1e6:.3f}")
        print(f"startup_ns = {result.startup * 1e9:.2f}")
        print(f"amplitude_v = {result.amplitude:.3f}")
        print(f"power_mw = {result.power * 1e3:.3f}")
        print(f"core_ma = {result.core_current * 1e3:.3f}")
        print(f"bias_unit_ua = {result.bias_unit * 1e6:.3f}")
    else:
        raise ValueError(f"unknown mode {' '.join(sys.argv[1:])} (none, or dco_bands)")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
