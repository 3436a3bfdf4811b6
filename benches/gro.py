#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model.measure import edges  # noqa: E402

K = 12
RATIO = K / (K - 1)
TAU_SLOW = 90e-12
SLOW_TOLERANCE = 0.01
RATIO_TOLERANCE = 0.0005
RINGS = {"slow": 6, "fast": 8}
CELLS = ("bias", "gro_slow", "gro_fast")

# estimated load of one phase: three arbiter inputs, a counter clock, a phase latch, the freshness logic and wire
PHASE_LOAD = "40f"
ENABLE_EDGE = 30e-12
START = 0.2e-9
SETTLE = 5e-9
# the guess for a rail with no run of its band on both sides of its code
COLD_RAIL = 0.3
WINDOW = 2.5e-9
BRACKET_WINDOW = 8e-9
FREEZE = 8e-9
RESTART_LAPS = 5
MAX_STEP = "2p"


class BenchError(RuntimeError):
    pass


def netlist_includes(directory):
    """The corner header and the three cells, from signoff or, for a run by hand, from the build."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return ngspice.includes()
    header = ngspice.ROOT / "build" / "dev" / "headers" / f"{ngspice.corner()['name']}.spice"
    lines = [f".include {header}"]
    for cell in CELLS:
        text = (ngspice.ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        text = text.replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        path = Path(directory) / f"{cell}.spice"
        path.write_text(text)
        lines.append(f".include {path.name}")
    return "\n".join(lines)


def enable_wave(vdd, freeze, inverted, running=False):
    """en low until START, as the rings wait frozen, or high from the start when RUNNING, and low again over
    FREEZE = (start, stop) if given; en_b its complement."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    points = [(0, high)] if running else [(0, low), (START, low), (START + ENABLE_EDGE, high)]
    if freeze:
        start, stop = freeze
        points += [(start, high), (start + ENABLE_EDGE, low), (stop, low), (stop + ENABLE_EDGE, high)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def code_lines(ring, band, code, vdd):
    lines = [f"v{ring}_b{i} {ring}_b{i} 0 {vdd if band >> i & 1 else 0}" for i in range(2)]
    lines += [f"v{ring}_t{i} {ring}_t{i} 0 {vdd if code >> i & 1 else 0}" for i in range(RINGS[ring])]
    return "\n".join(lines)


def vectors():
    return ([f"{ring}_q{k}" for ring in RINGS for k in range(3)] + [f"x{ring}.vt" for ring in RINGS]
            + [f"x{ring}.g" for ring in RINGS])


def deck(setting, stop, freeze, directory, data, rails=None, holds=None):
    vdd = ngspice.corner()["vdd"]
    rings = []
    for ring, bits in RINGS.items():
        band, code = setting[ring]
        ports = " ".join([f"{ring}_b0 {ring}_b1", *(f"{ring}_t{i}" for i in range(bits))])
        rings.append(f"x{ring} vdd 0 vbn en en_b {ports} {ring}_q0 {ring}_q1 {ring}_q2 gro_{ring}")
        rings.append(code_lines(ring, band, code, vdd))
        rings += [f"c{ring}_q{k} {ring}_q{k} 0 {PHASE_LOAD}" for k in range(3)]
    start = " ".join(f"v(x{ring}.a)={vdd} v(x{ring}.b)=0 v(x{ring}.c)={vdd}" for ring in RINGS)
    if rails:
        start += " " + " ".join(f"v(x{ring}.vt)={rails[ring]:.4f}" for ring in RINGS)
    if holds:
        start += " " + " ".join(f"v(x{ring}.h)={holds[ring]:.4f} v(x{ring}.g)={holds[ring]:.4f}" for ring in RINGS)
    title = ", ".join(f"{ring} band {band} code {code}" for ring, (band, code) in setting.items())
    rings_text = "\n".join(rings)
    return f"""* gated rings, {title}
{netlist_includes(directory)}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
ven en_source 0 pwl({enable_wave(vdd, freeze, False, bool(rails))})
ren en_source en 100
venb en_b_source 0 pwl({enable_wave(vdd, freeze, True, bool(rails))})
renb en_b_source en_b 100
* each phase loaded by the estimate of the plane, counter, latch and wire
{rings_text}
.ic {start}
.option method=trap klu
.control
set wr_singlescale
tran 1p {stop:.6e} 0 {MAX_STEP}
wrdata {data} {' '.join(f'v({v})' for v in vectors())}
.endc
.end
"""


def simulate(setting, stop, freeze=None, name=None, rails=None, holds=None):
    directory = ngspice.workdir()
    name = name or "gro_" + "_".join(f"{ring}{band}x{code}" for ring, (band, code) in setting.items())
    data = f"{name}.txt"
    ngspice.run(deck(setting, stop, freeze, directory, data, rails, holds), name, directory)
    return ngspice.read_wrdata(directory / data, vectors())


def stage_delay(time, phases, start, stop):
    """Stage delay from the rising edges of all three phases over whole laps in [start, stop].

    Consecutive rising edges of a ring are two stage delays apart.
    """
    vdd = ngspice.corner()["vdd"]
    rising = np.sort(np.concatenate([edges(time, wave, 0.5 * vdd, "rise") for wave in phases]))
    rising = rising[(rising >= start) & (rising <= stop)]
    rising = rising[:rising.size - rising.size % 3]
    if rising.size < 6:
        raise BenchError(f"only {rising.size} ring edges in the window")
    return np.polyfit(np.arange(rising.size), rising, 1)[0] / 2


def check_order(time, phases, start, stop):
    """Raise unless the phases rise in the order q0, q1, q2, each a third of a lap after the one before."""
    vdd = ngspice.corner()["vdd"]
    rising = [edges(time, wave, 0.5 * vdd, "rise") for wave in phases]
    for t0 in rising[0][(rising[0] >= start) & (rising[0] <= stop)]:
        following = [r[r > t0] for r in rising[1:]]
        if any(f.size == 0 for f in following):
            break
        if not t0 < following[0][0] < following[1][0]:
            raise BenchError(f"phases out of order after {t0 * 1e9:.3f} ns")


def transitions(time, wave, start, stop):
    """Worst 10-90 % rise and fall, and the shortest and longest high time at half supply."""
    vdd = ngspice.corner()["vdd"]
    marks = {}
    for level in (0.1, 0.5, 0.9):
        marks[level] = {d: edges(time, wave, level * vdd, d) for d in ("rise", "fall")}
    rises, falls, highs = [], [], []
    for t10 in marks[0.1]["rise"]:
        later = marks[0.9]["rise"][marks[0.9]["rise"] > t10]
        if start <= t10 <= stop and later.size:
            rises.append(later[0] - t10)
    for t90 in marks[0.9]["fall"]:
        later = marks[0.1]["fall"][marks[0.1]["fall"] > t90]
        if start <= t90 <= stop and later.size:
            falls.append(later[0] - t90)
    for up in marks[0.5]["rise"]:
        down = marks[0.5]["fall"][marks[0.5]["fall"] > up]
        if start <= up and down.size and down[0] <= stop:
            highs.append(down[0] - up)
    # a phase that no longer swings through both thresholds reads as an infinite edge
    if not rises or not falls or not highs:
        return np.inf, np.inf, 0.0, np.inf
    return max(rises), max(falls), min(highs), max(highs)


def measure(wave, start, stop):
    """Each ring's stage delay, edges, high times and mean vt over [start, stop]."""
    time = wave["time"]
    result = {}
    inside = (time >= start) & (time <= stop)
    for ring in RINGS:
        phases = [wave[f"{ring}_q{k}"] for k in range(3)]
        check_order(time, phases, start, stop)
        found = [transitions(time, phase, start, stop) for phase in phases]
        vt = wave[f"x{ring}.vt"]
        result[ring] = {
            "tau": stage_delay(time, phases, start, stop),
            "rise": max(f[0] for f in found),
            "fall": max(f[1] for f in found),
            "high_min": min(f[2] for f in found),
            "high_max": max(f[3] for f in found),
            "vt": float(np.trapezoid(vt[inside], time[inside]) / (time[inside][-1] - time[inside][0])),
            "vt_end": float(np.mean(vt[(time >= stop - 1e-9) & (time <= stop)])),
            "g_end": float(np.mean(wave[f"x{ring}.g"][(time >= stop - 1e-9) & (time <= stop)])),
        }
    return result


def window(setting, length=WINDOW, rails=None, settle=SETTLE, holds=None):
    stop = settle + length
    return measure(simulate(setting, stop, rails=rails, holds=holds), settle, stop)


def restart(setting, rails=None, holds=None, name="gro_restart"):
    """Laps after an 8 ns freeze against the steady laps before it, for both rings.

    Returns the steady measurement and the relative error of each of the first laps of each ring.
    """
    frozen = SETTLE + WINDOW
    resumed = frozen + FREEZE + ENABLE_EDGE
    stop = resumed + 0.8e-9 * (RESTART_LAPS + 1)
    wave = simulate(setting, stop, freeze=(frozen, frozen + FREEZE), name=name, rails=rails, holds=holds)
    steady = measure(wave, SETTLE, frozen)
    vdd = ngspice.corner()["vdd"]
    errors = {}
    for ring in RINGS:
        lap = 6 * steady[ring]["tau"]
        rising = edges(wave["time"], wave[f"{ring}_q0"], 0.5 * vdd, "rise")
        after = rising[rising > resumed]
        if after.size < RESTART_LAPS + 1:
            raise BenchError(f"{ring} ring: only {after.size} phase edges after the restart")
        laps = np.diff(after[:RESTART_LAPS + 1])
        errors[ring] = [float(x / lap - 1) for x in laps]
    return steady, errors


class Search:
    """Band, then binary search, of one ring's code towards a target delay; the other ring's setting is held."""

    def __init__(self, log):
        self.log = log
        self.runs = 0
        self.seen = {}
        self.order = []

    def rails(self, setting):
        """Each rail's level interpolated between the codes of its band already run, so that a window starts
        near its steady state, and whether every ring had a run of its band on both sides of its code.
        """
        rails, bracketed = {}, True
        for ring, (band, code) in setting.items():
            runs = sorted({(c, result[ring]["vt"]) for (key, _), result in self.seen.items()
                           for r, (b, c) in key if r == ring and b == band})
            below = [run for run in runs if run[0] <= code]
            above = [run for run in runs if run[0] >= code]
            if below and above:
                (c0, v0), (c1, v1) = below[-1], above[0]
                rails[ring] = v0 if c1 == c0 else v0 + (v1 - v0) * (code - c0) / (c1 - c0)
            else:
                bracketed = False
                rails[ring] = (below or above)[-1 if below else 0][1] if runs else COLD_RAIL
        return rails, bracketed

    def measure(self, setting, length=WINDOW):
        key = (tuple(sorted(setting.items())), length)
        if key not in self.seen:
            self.runs += 1
            rails, bracketed = self.rails(setting)
            if not bracketed:
                # a guessed rail runs once to find its level, and the window is taken from there
                first = window(setting, WINDOW, rails)
                rails = {ring: first[ring]["vt_end"] for ring in RINGS}
            self.seen[key] = window(setting, length, rails)
            self.order.append(key)
            found = self.seen[key]
            print(f"# run {self.runs}: " + ", ".join(
                f"{ring} band {band} code {code} tau {found[ring]['tau'] * 1e12:.3f} ps"
                for ring, (band, code) in sorted(setting.items())), file=self.log)
        return self.seen[key]

    def bands(self, setting):
        """Each band at both ends of both DACs: the spans, and full code at the top band."""
        spans = {ring: [] for ring in RINGS}
        for band in range(4):
            low = self.measure({ring: (band, 0) for ring in RINGS})
            high = self.measure({ring: (band, (1 << bits) - 1) for ring, bits in RINGS.items()})
            for ring in RINGS:
                spans[ring].append((low[ring]["tau"], high[ring]["tau"]))
        return spans, high

    def choose_band(self, spans, target):
        """The band whose span holds the target nearest its middle in log delay."""
        inside = [(abs(np.log(target) - 0.5 * np.log(slow * fast)), band)
                  for band, (slow, fast) in enumerate(spans) if fast <= target <= slow]
        if not inside:
            return None
        return min(inside)[1]

    def binary(self, ring, band, setting, target_of):
        """Binary search: a set bit speeds the ring up, so keep it while the ring is still too slow."""
        bits = RINGS[ring]
        code = 0
        for bit in reversed(range(bits)):
            trial = code | 1 << bit
            found = self.measure({**setting, ring: (band, trial)})
            if found[ring]["tau"] > target_of(found):
                code = trial
        return code


def trim(log=sys.stderr):
    """Slow ring to 90 ps within 1 %, then the fast ring to tau_s / tau_f = k / (k - 1) within 0.05 %."""
    search = Search(log)
    spans, full = search.bands({})
    slow_band = search.choose_band(spans["slow"], TAU_SLOW)
    if slow_band is None:
        raise BenchError("no slow band holds 90 ps: " + ", ".join(
            f"{a * 1e12:.1f} to {b * 1e12:.1f}" for a, b in spans["slow"]))
    fast_guess = TAU_SLOW / RATIO
    fast_band = search.choose_band(spans["fast"], fast_guess)
    if fast_band is None:
        raise BenchError("no fast band holds 82.5 ps: " + ", ".join(
            f"{a * 1e12:.1f} to {b * 1e12:.1f}" for a, b in spans["fast"]))

    middle = 1 << (RINGS["fast"] - 1)
    slow = search.binary("slow", slow_band, {"fast": (fast_band, middle)}, lambda found: TAU_SLOW)
    tried = [(code, found["slow"]["tau"]) for (key, _), found in search.seen.items()
             for ring, (band, code) in key if ring == "slow" and band == slow_band]
    for code in (slow, slow + 1):
        if code < 1 << RINGS["slow"]:
            found = search.measure({"slow": (slow_band, code), "fast": (fast_band, middle)})
            tried.append((code, found["slow"]["tau"]))
    slow, tau_slow = min(tried, key=lambda item: abs(item[1] / TAU_SLOW - 1))
    slow_setting = {"slow": (slow_band, slow)}

    fast_start = len(search.order)
    fast = search.binary("fast", fast_band, slow_setting, lambda found: found["slow"]["tau"] / RATIO)

    # bracket over long windows: step once if both codes lie on one side, keep the nearer
    def ratio_error(code):
        found = search.measure({**slow_setting, "fast": (fast_band, code)}, BRACKET_WINDOW)
        return found["slow"]["tau"] / found["fast"]["tau"] / RATIO - 1, found

    top = (1 << RINGS["fast"]) - 1
    low, high = min(fast, top - 1), min(fast, top - 1) + 1
    error_low, _ = ratio_error(low)
    error_high, _ = ratio_error(high)
    # a positive error is a fast ring that runs too fast, so it wants a lower code
    if error_low > 0 and error_high > 0 and low > 0:
        low, high = low - 1, low
    elif error_low < 0 and error_high < 0 and high < top:
        low, high = high, high + 1
    candidates = [(abs(ratio_error(code)[0]), code) for code in (low, high)]
    _, fast = min(candidates)
    error, found = ratio_error(fast)
    step = abs(ratio_error(high)[0] - ratio_error(low)[0])

    # the worst carry of a binary DAC is at its middle code
    carry = [search.measure({**slow_setting, "fast": (fast_band, code)}, BRACKET_WINDOW)["fast"]["tau"]
             for code in (middle - 1, middle)]
    carry_step = carry[0] / carry[1] - 1

    # independence: the slow ring's delay over the fast codes of the binary search, slow code held
    held = [search.seen[key]["slow"]["tau"] for key in search.order[fast_start:] if key[1] == WINDOW]
    return {
        "spans": spans, "full": full, "slow_band": slow_band, "slow": slow, "fast_band": fast_band, "fast": fast,
        "tau_slow": found["slow"]["tau"], "tau_fast": found["fast"]["tau"], "ratio_error": error,
        "vt_slow": found["slow"]["vt"], "vt_fast": found["fast"]["vt"], "found": found,
        "bracket_step": step, "carry_step": carry_step, "slow_spread": (max(held) - min(held)) / np.mean(held),
        "runs": search.runs,
    }


def band_steps(spans, bits):
    """Mean DAC step of each band, in % of the delay."""
    return [100 * (np.log(slow / fast) / ((1 << bits) - 1)) for slow, fast in spans]


def report(result, steady, errors, full):
    print(f"# slow spans (code 0 to full) by band: " + ", ".join(
        f"{a * 1e12:.2f}-{b * 1e12:.2f}" for a, b in result["spans"]["slow"]))
    print(f"# fast spans (code 0 to full) by band: " + ", ".join(
        f"{a * 1e12:.2f}-{b * 1e12:.2f}" for a, b in result["spans"]["fast"]))
    for ring in RINGS:
        f = full[ring]
        print(f"full_{ring}_tau_ps = {f['tau'] * 1e12:.2f}")
        print(f"full_{ring}_vt_mv = {f['vt'] * 1e3:.1f}")
        print(f"full_{ring}_edge_ps = {max(f['rise'], f['fall']) * 1e12:.1f}")
        print(f"full_{ring}_high_min_ps = {f['high_min'] * 1e12:.1f}")
        print(f"full_{ring}_high_max_ps = {f['high_max'] * 1e12:.1f}")
    slow_steps = band_steps(result["spans"]["slow"], RINGS["slow"])
    fast_steps = band_steps(result["spans"]["fast"], RINGS["fast"])
    print("# slow mean step by band, %: " + ", ".join(f"{s:.3f}" for s in slow_steps))
    print("# fast mean step by band, % of the ratio: " + ", ".join(f"{s:.4f}" for s in fast_steps))
    print(f"slow_band = {result['slow_band']}")
    print(f"slow_code = {result['slow']}")
    print(f"fast_band = {result['fast_band']}")
    print(f"fast_code = {result['fast']}")
    print(f"tau_slow_ps = {result['tau_slow'] * 1e12:.3f}")
    print(f"tau_fast_ps = {result['tau_fast'] * 1e12:.3f}")
    print(f"ratio = {result['tau_slow'] / result['tau_fast']:.5f}")
    print(f"ratio_error_pct = {100 * result['ratio_error']:.4f}")
    print(f"bracket_step_pct = {100 * result['bracket_step']:.4f}")
    print(f"carry_step_pct = {100 * result['carry_step']:.4f}")
    print(f"slow_spread_pct = {100 * result['slow_spread']:.4f}")
    for ring in RINGS:
        s = steady[ring]
        print(f"trimmed_{ring}_vt_mv = {s['vt'] * 1e3:.1f}")
        print(f"trimmed_{ring}_rise_ps = {s['rise'] * 1e12:.1f}")
        print(f"trimmed_{ring}_fall_ps = {s['fall'] * 1e12:.1f}")
        print(f"trimmed_{ring}_high_min_ps = {s['high_min'] * 1e12:.1f}")
        print(f"trimmed_{ring}_high_max_ps = {s['high_max'] * 1e12:.1f}")
        print(f"# {ring} laps after the freeze, %: " + " ".join(f"{100 * e:+.2f}" for e in errors[ring]))
        print(f"restart_{ring}_pct = {100 * max(errors[ring], key=abs):.2f}")
    margin = steady["slow"]["high_min"] - steady["fast"]["high_max"]
    print(f"high_margin_ps = {margin * 1e12:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="corner for a run by hand (tt, ss_hot, ff_cold)")
    args = parser.parse_args()
    if args.corner:
        settings = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.71, 125), "ff_cold": ("ff", 1.89, -40)}
        process, vdd, temp = settings[args.corner]
        os.environ.update(SIGNOFF_CORNER=args.corner, SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd),
                          SIGNOFF_TEMP=str(temp))
        os.environ.setdefault("SIGNOFF_DIR", str(ngspice.ROOT / "build" / "work" / f"gro_{args.corner}"))
    try:
        result = trim()
        setting = {"slow": (result["slow_band"], result["slow"]), "fast": (result["fast_band"], result["fast"])}
        # the freeze hold starts at its replica gate's running level, as after the trim's windows
        found = result["found"]
        steady, errors = restart(setting, {ring: found[ring]["vt_end"] for ring in RINGS},
                                 {ring: found[ring]["g_end"] for ring in RINGS})
        # the full-code window started from a guessed rail, so one more window settles rail and hold
        full = result["full"]
        top = {"slow": (3, (1 << RINGS["slow"]) - 1), "fast": (3, (1 << RINGS["fast"]) - 1)}
        settled = window(top, WINDOW, {ring: full[ring]["vt_end"] for ring in RINGS},
                         holds={ring: full[ring]["g_end"] for ring in RINGS})
        _, full_errors = restart(top, {ring: settled[ring]["vt_end"] for ring in RINGS},
                                 {ring: settled[ring]["g_end"] for ring in RINGS}, name="gro_restart_full")
    except (ngspice.SimulationError, BenchError) as error:
        print(f"gro bench failed: {error}")
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
        return 1
    report(result, steady, errors, result["full"])
    for ring in RINGS:
        print(f"# {ring} laps after the freeze at full code, %: " + " ".join(f"{100 * e:+.2f}" for e in full_errors[ring]))
        print(f"restart_full_{ring}_pct = {100 * max(full_errors[ring], key=abs):.2f}")
    print(f"runs = {result['runs'] + 3}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    ok = (abs(result["tau_slow"] / TAU_SLOW - 1) <= SLOW_TOLERANCE and abs(result["ratio_error"]) <= RATIO_TOLERANCE)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
