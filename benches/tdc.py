#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model.measure import MeasureError, edges  # noqa: E402
from model.tdc_code import K, Decoder  # noqa: E402

TAU_SLOW = 90e-12
SLOW_TOLERANCE = 0.01
SLOW_BITS = 6
FAST_BITS = 8
TRIM_OPEN = 0.5e-9
TRIM_WINDOW = 2.8e-9
TRIM_START = ((36, 192), (56, 248))
TRIM_SETTLE = 0.4e-9
TRIM_RUNS = 7
CONVERSION_PERIOD = 8e-9
SHORT_PERIOD = 6e-9
REFERENCE_PERIOD = 10e-9
STEP_NOMINAL = 2 * TAU_SLOW / K
EDGE = 50e-12

CATCH = [f"h{k}" for k in range(9)]
PHASES = ["ps0", "ps1", "ps2", "pf0", "pf1", "pf2"]
LAPS = [f"ls{i}" for i in range(12)] + [f"lf{i}" for i in range(12)]
PORTS = " ".join(["vdd vss vbn tdc_en trim ref_clk fb_clk", *(f"ts{i}" for i in range(6)),
                  *(f"tf{i}" for i in range(8)), "sign", *CATCH, *PHASES, *LAPS, "done"])
OUTPUTS = ["done", "sign", *CATCH, *PHASES, *LAPS]


class BenchError(RuntimeError):
    pass


def pulse_train(name, node, times, high, vdd, edge=EDGE, resistance=50):
    """A source with real edges through RESISTANCE, rising at each of TIMES and high for HIGH seconds."""
    points = ["0 0"]
    for t in times:
        points += [f"{t:.6e} 0", f"{t + edge:.6e} {vdd}", f"{t + high:.6e} {vdd}", f"{t + high + edge:.6e} 0"]
    return f"v{name} {name}_source 0 pwl({' '.join(points)})\nr{name} {name}_source {node} {resistance}"


def feedback_driver(times, high, vdd, divider_edge):
    """fb_clk from 50 ohm through the reference buffer, or, given DIVIDER_EDGE, the output stage of the
    loop's behavioural divider: a 10-90 % edge of DIVIDER_EDGE through 100 ohm into 20 fF."""
    if divider_edge is None:
        return f"{pulse_train('fb', 'fb_in', times, high, vdd)}\nxfbbuf vdd 0 fb_in fb_clk refbuf"
    return (f"{pulse_train('fb', 'fb_clk', times, high, vdd, divider_edge / 0.8, 100)}\n"
            "cfb_model fb_clk 0 20f")


def code_sources(slow, fast, vdd):
    lines = [f"vts{i} ts{i} 0 {vdd if slow >> i & 1 else 0}" for i in range(SLOW_BITS)]
    lines += [f"vtf{i} tf{i} 0 {vdd if fast >> i & 1 else 0}" for i in range(FAST_BITS)]
    return "\n".join(lines)


def ring_start(vdd):
    """.ic terms of the rings' power-up state, which also settles the frozen phase buffers' keepers."""
    return " ".join(f"v(xtdc.x{ring}.a)={vdd} v(xtdc.x{ring}.b)=0 v(xtdc.x{ring}.c)={vdd}" for ring in ("slow", "fast"))


def deck(title, slow, fast, ref_times, fb_times, trim, stop, vectors, data_file, high=2.5e-9, divider_edge=None):
    vdd = ngspice.corner()["vdd"]
    rings = ring_start(vdd)
    return f"""* {title}
{ngspice.includes('spice/tdc.sp')}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
* reference through the reference buffer from 50 ohm, and the feedback clock
{pulse_train('ref', 'ref_in', ref_times, high, vdd)}
xrefbuf vdd 0 ref_in ref_clk refbuf
{feedback_driver(fb_times, high, vdd, divider_edge)}
* estimated wires to the TDC, as in the loop decks
cwire_ref ref_clk 0 20f
cwire_fb fb_clk 0 20f
vtdc_en tdc_en 0 {0 if trim else vdd}
vtrim trim 0 {vdd if trim else 0}
{code_sources(slow, fast, vdd)}
xtdc {PORTS.replace('vss', '0')} tdc
* power-up state of the rings
.ic {rings}
.option method=trap klu
.control
set wr_singlescale
tran 20p {stop:.6e}
wrdata {data_file} {' '.join(f'v({v})' for v in vectors)}
.endc
.end
"""


def ring_delays(time, slow_phases, fast_phases, start, stop):
    """Stage delays of both rings from the rising edges of all three phases, fitted over [start, stop].

    Consecutive rising edges of a ring are two stage delays apart, and a fit over whole laps averages
    out the stages' mismatch.
    """
    delays = []
    for phases in (slow_phases, fast_phases):
        rising = np.sort(np.concatenate([edges(time, wave, 0.5 * ngspice.corner()["vdd"], "rise")
                                         for wave in phases]))
        rising = rising[(rising >= start) & (rising <= stop)]
        rising = rising[:rising.size - rising.size % 3]
        if rising.size < 6:
            raise BenchError(f"only {rising.size} ring edges in the trim window")
        spacing = np.polyfit(np.arange(rising.size), rising, 1)[0]
        delays.append(spacing / 2)
    return delays


def trim_window(slow, fast, name):
    """Both rings free-running in the front end's trim window, as (tau_slow, tau_fast)."""
    directory = ngspice.workdir()
    data = directory / f"{name}.txt"
    stop = TRIM_OPEN + TRIM_WINDOW
    phases = [f"xtdc.{ring}q{k}" for ring in "sf" for k in range(3)]
    text = deck(f"tdc trim window, slow {slow}, fast {fast}", slow, fast, [TRIM_OPEN], [], True, stop,
                phases, data.name, high=0.5 * TRIM_WINDOW)
    ngspice.run(text, name, directory)
    wave = ngspice.read_wrdata(data, phases)
    return ring_delays(wave["time"], [wave[v] for v in phases[:3]], [wave[v] for v in phases[3:]],
                       TRIM_OPEN + TRIM_SETTLE, stop)


def secant_code(tried, target, bits):
    """Next integer code from the try closest to TARGET and the nearest other try on the same trend.

    The curve falls or rises monotonically over the code, but between close codes a DAC carry can
    step it the other way, and a secant across such a step runs off to the wrong end.
    """
    ranked = sorted(tried, key=lambda x: abs(x[1] - target))
    c0, v0 = ranked[0]
    codes, values = zip(*tried)
    if len(set(codes)) < 2:
        return c0
    trend = np.sign(np.polyfit(codes, values, 1)[0])
    for c1, v1 in ranked[1:]:
        if c1 != c0 and v1 != v0 and np.sign((v1 - v0) / (c1 - c0)) == trend:
            code = c0 + (target - v0) * (c1 - c0) / (v1 - v0)
            return int(min(max(round(code), 0), (1 << bits) - 1))
    return c0


def trim(log=None):
    """Slow code for tau_s near 90 ps and fast code for tau_s/tau_f = k/(k-1), searched together.

    Each run measures both rings in the trim window. A set bit speeds a ring up, and the delay
    falls smoothly with the code, so a secant step from the two closest tries converges in a few
    runs. The fast target follows the latest slow delay.
    """
    ratio = K / (K - 1)
    slow_tried, fast_tried = [], []
    codes = TRIM_START[0]
    seen = set()
    for run in range(TRIM_RUNS):
        if codes in seen:
            break
        seen.add(codes)
        tau_slow, tau_fast = trim_window(*codes, f"trim_{codes[0]}_{codes[1]}")
        slow_tried.append((codes[0], tau_slow))
        fast_tried.append((codes[1], tau_fast, tau_slow))
        if log:
            print(f"# trim try {codes}: tau_s {tau_slow * 1e12:.2f} ps, tau_f {tau_fast * 1e12:.2f} ps", file=log)
        if run == 0:
            codes = TRIM_START[1]
            continue
        slow = secant_code(slow_tried, TAU_SLOW, SLOW_BITS)
        slow_target = min(slow_tried, key=lambda x: abs(x[0] - slow))[1]
        fast = secant_code([(c, f) for c, f, _ in fast_tried], slow_target / ratio, FAST_BITS)
        codes = (slow, fast)

    tried = [(s, f, ts, tf) for (s, ts), (f, tf, _) in zip(slow_tried, fast_tried)]
    slow, tau_slow = min(slow_tried, key=lambda x: abs(x[1] - TAU_SLOW))
    same_slow = [t for t in tried if t[0] == slow]
    _, fast, tau_slow, tau_fast = min(same_slow, key=lambda t: abs(t[2] / t[3] - ratio))
    if abs(tau_slow / TAU_SLOW - 1) > 2 * SLOW_TOLERANCE:
        raise BenchError(f"slow ring trims only to {tau_slow * 1e12:.1f} ps")
    if abs(tau_slow / tau_fast / ratio - 1) > 0.005:
        raise BenchError(f"ring ratio trims only to {tau_slow / tau_fast:.4f} against {ratio:.4f}")
    return {"slow": slow, "fast": fast, "tau_slow": tau_slow, "tau_fast": tau_fast,
            "step": 2 * (tau_slow - tau_fast)}


def read_outputs(wave, at):
    """Digital reading of every TDC output at time AT."""
    index = np.searchsorted(wave["time"], at)
    if index >= wave["time"].size:
        raise BenchError(f"no simulation data at {at:.3e} s")
    vdd = ngspice.corner()["vdd"]
    bits = {name: int(wave[name][index] > 0.5 * vdd) for name in OUTPUTS}
    for name in OUTPUTS:
        level = wave[name][index] / vdd
        if 0.2 < level < 0.8:
            raise BenchError(f"{name} sits at {level:.2f} of vdd when read")
    catch = sum(bits[f"h{k}"] << k for k in range(9))
    phase_slow = sum(bits[f"ps{k}"] << k for k in range(3))
    phase_fast = sum(bits[f"pf{k}"] << k for k in range(3))
    lap_slow = sum(bits[f"ls{i}"] << i for i in range(12))
    lap_fast = sum(bits[f"lf{i}"] << i for i in range(12))
    return bits["done"], bits["sign"], catch, phase_slow, phase_fast, lap_slow, lap_fast


def conversion_period(interval):
    return SHORT_PERIOD if abs(interval) < 0.7e-9 else CONVERSION_PERIOD


def convert(intervals, slow, fast, name="conversions"):
    """Readings for a train of intervals t_fb - t_ref, one conversion each period.

    Intervals under 0.7 ns get a shorter period, as their conversions end within 5 ns.
    """
    directory = ngspice.workdir()
    data = directory / f"{name}.txt"
    periods = [conversion_period(dt) for dt in intervals]
    starts = list(1e-9 + np.concatenate([[0.0], np.cumsum(periods[:-1])]))
    ref_times = [t + max(0.0, -dt) for t, dt in zip(starts, intervals)]
    fb_times = [t + max(0.0, dt) for t, dt in zip(starts, intervals)]
    stop = starts[-1] + periods[-1]
    text = deck(f"tdc conversions, slow {slow}, fast {fast}", slow, fast, ref_times, fb_times, False, stop,
                OUTPUTS, data.name, high=0.5 * SHORT_PERIOD)
    ngspice.run(text, name, directory)
    wave = ngspice.read_wrdata(data, OUTPUTS)
    return [read_outputs(wave, t + period - 0.2e-9) for t, period in zip(starts, periods)]


def check_conversions(interval, slow, fast, count=4, deadline=4.5e-9, step=None, divider=None):
    """Raises RuntimeError unless COUNT conversions at one interval end in time and decode alike.

    Repeated readings of one interval may differ by the two steps of first-order shaping. Their mean
    may sit off the interval by the TDC's offset, but by less than half a slow window, since a catch
    decoded in the wrong window reads k - 1 steps away. The interval is taken at the TDC's inputs.
    DIVIDER, as (10-90 % edge, delay), drives fb_clk as the loop's behavioural divider does, its edges
    late by the delay so that they meet the buffered reference's. Returns the readings and the offset
    in steps.
    """
    step = STEP_NOMINAL if step is None else step
    directory = ngspice.workdir()
    name = f"check_{round(interval * 1e12)}ps"
    data = directory / f"{name}.txt"
    vdd = ngspice.corner()["vdd"]
    starts = [1e-9 + n * REFERENCE_PERIOD for n in range(count)]
    ref_times = [t + max(0.0, -interval) for t in starts]
    # the divider's ramp is edge / 0.8 long, the reference source's EDGE; their mid-points line up
    divider_edge, shift = (None, 0.0) if divider is None else (divider[0], divider[1] + (EDGE - divider[0] / 0.8) / 2)
    fb_times = [t + max(0.0, interval) + shift for t in starts]
    vectors = OUTPUTS + ["ref_clk", "fb_clk"]
    text = deck(f"tdc conversion check at {interval * 1e12:.0f} ps, slow {slow}, fast {fast}", slow, fast,
                ref_times, fb_times, False, starts[-1] + REFERENCE_PERIOD, vectors, data.name,
                high=0.5 * REFERENCE_PERIOD, divider_edge=divider_edge)
    ngspice.run(text, name, directory)
    wave = ngspice.read_wrdata(data, vectors)
    time = wave["time"]

    clock_edges = [edges(time, wave[clock], 0.5 * vdd, "rise") for clock in ("ref_clk", "fb_clk")]
    earliest, samples, intervals = [], [], []
    for ref, fb in zip(ref_times, fb_times):
        buffered = [found[found > source] for found, source in zip(clock_edges, (ref, fb))]
        if any(found.size == 0 for found in buffered):
            raise RuntimeError(f"tdc check at {interval * 1e12:.0f} ps: a clock edge is missing after {ref * 1e9:.1f} ns")
        earliest.append(min(found[0] for found in buffered))
        intervals.append(buffered[1][0] - buffered[0][0])
        # the logic samples on ref_clk's falling edge, half a period after the buffered edge
        samples.append(buffered[0][0] + 0.5 * REFERENCE_PERIOD)
    done = edges(time, wave["done"], 0.5 * vdd, "rise")
    readings = []
    for n, (edge, sample) in enumerate(zip(earliest, samples)):
        # the first conversion starts from the rings' power-up state and only sets the decoder's
        # previous reading, so it must end before the next one starts but is not held to the deadline
        limit = deadline if n else 0.5 * REFERENCE_PERIOD
        ended = done[(done > edge) & (done < edge + limit)]
        if ended.size == 0:
            late = done[done > edge]
            when = f"{(late[0] - edge) * 1e9:.2f} ns" if late.size and late[0] < edge + REFERENCE_PERIOD else "never"
            raise RuntimeError(f"tdc check at {interval * 1e12:.0f} ps: conversion {n} ended {when} after the "
                               f"earlier edge, the limit is {limit * 1e9:.2f} ns")
        try:
            readings.append(read_outputs(wave, sample))
        except BenchError as error:
            raise RuntimeError(f"tdc check at {interval * 1e12:.0f} ps: conversion {n}: {error}") from error

    values, expected = [], []
    for n, (value, valid) in enumerate(decode(readings)[1:], start=1):
        at_inputs = intervals[n] / step
        if not valid or np.sign(value) != np.sign(at_inputs):
            raise RuntimeError(f"tdc check at {interval * 1e12:.0f} ps: conversion {n} reads "
                               f"{value if valid else 'invalid'} against {at_inputs:.1f} steps")
        values.append(value)
        expected.append(at_inputs)
    offset = float(np.mean(values) - np.mean(expected))
    if max(values) - min(values) > 2 or abs(offset) > K / 2:
        raise RuntimeError(f"tdc check at {interval * 1e12:.0f} ps: readings {values} against "
                           f"{np.mean(expected):.1f} steps")
    return readings, offset


def decode(readings):
    decoder = Decoder()
    results = []
    for done, sign, catch, phase_slow, phase_fast, lap_slow, lap_fast in readings:
        results.append(decoder.read(sign, catch, phase_slow, phase_fast, lap_slow, lap_fast, done=bool(done)))
    return results


def linearity(intervals, results):
    """Step, offset, range and DNL of a conversion sweep.

    The magnitude of each reading is |T|/step + offset plus a first-order shaped quantisation
    error, so the running sums are fitted and the spread of their residue, less the one step that
    an ideal quantiser leaves, is taken as the DNL bound.
    """
    intervals = np.asarray(intervals, dtype=float)
    values = np.array([e for e, _ in results], dtype=float)
    valid = np.array([v for _, v in results], dtype=bool)
    if valid[1:].sum() < 8:
        raise BenchError(f"only {valid.sum()} valid conversions")
    if not valid[1:].all():
        first_bad = int(np.nonzero(~valid[1:])[0][0]) + 1
        raise BenchError(f"conversion {first_bad} ({intervals[first_bad] * 1e12:.0f} ps) is not valid")
    used = slice(1, None)
    magnitude = np.abs(values[used])
    span = np.abs(intervals[used])
    sign_ok = (np.sign(values[used]) == np.sign(intervals[used])) | (span < 30e-12)
    total_in = np.cumsum(span)
    total_out = np.cumsum(magnitude)
    count = np.arange(1, span.size + 1)
    design = np.column_stack([total_in, count, np.ones_like(total_in)])
    (gain, offset, constant), *_ = np.linalg.lstsq(design, total_out, rcond=None)
    if gain <= 0:
        raise BenchError("conversion gain is not positive")
    step = 1 / gain
    residue = total_in / step + offset * count + constant - total_out
    dnl = max(0.0, float(residue.max() - residue.min()) - 1.0)
    error = np.abs(magnitude - (span / step + offset))
    good = sign_ok & (error <= 2.5)
    reach = np.inf
    for interval, ok in zip(intervals[used], good):
        if not ok:
            reach = min(reach, abs(interval))
    covered = [abs(x) for x, ok in zip(intervals[used], good) if ok and abs(x) < reach]
    positive = max((x for x, ok in zip(intervals[used], good) if ok and x > 0 and x < reach), default=0.0)
    negative = max((-x for x, ok in zip(intervals[used], good) if ok and x < 0 and -x < reach), default=0.0)
    return {"step": step, "offset": offset, "dnl": dnl, "range": min(positive, negative),
            "worst_error": float(error.max()), "covered": max(covered, default=0.0)}


def sweep_intervals():
    """A first reading, a ramp across one period of the plane (k steps) for the DNL, then both signs."""
    ramp = [120e-12 + n * 25.7e-12 for n in range(8)]
    return [120e-12] + ramp + [1250e-12, -1250e-12, -7e-12]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        codes = trim(log=sys.stderr)
        trim_cpu = cpu_seconds()
        intervals = sweep_intervals()
        readings = convert(intervals, codes["slow"], codes["fast"])
        sweep = linearity(intervals, decode(readings))
    except (ngspice.SimulationError, BenchError, MeasureError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        print(f"# {cpu_seconds():.1f} s cpu", file=sys.stderr)
        return 1
    total_cpu = cpu_seconds()
    print(f"# trim {trim_cpu:.1f} s cpu, {len(intervals)} conversions "
          f"{(total_cpu - trim_cpu) / len(intervals):.1f} s cpu each", file=sys.stderr)
    print(f"# trim step {codes['step'] * 1e12:.2f} ps, offset {sweep['offset']:.2f} steps, "
          f"worst error {sweep['worst_error']:.2f} steps", file=sys.stderr)
    print(f"step_ps = {sweep['step'] * 1e12:.3f}")
    print(f"range_ns = {sweep['range'] * 1e9:.3f}")
    print(f"dnl_lsb = {sweep['dnl']:.3f}")
    print(f"trim_slow = {codes['slow']}")
    print(f"trim_fast = {codes['fast']}")
    print(f"cpu_s = {total_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
