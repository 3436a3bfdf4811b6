#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dco  # noqa: E402
import ngspice  # noqa: E402
from model.measure import MeasureError, edges  # noqa: E402

CODES = (16, 16, 32)
STOP = 100e-9
WINDOW_START = 50e-9
POSTDIV_RELEASE = 10e-9
STEP = 5e-12
KICK_CHARGE = dco.FAST_KICK_C
RATIOS = {"fb_clk": 32, "d2": 2, "d4": 4, "d8": 8}


def dco_lines(vdd, codes=CODES):
    """Supplies, bias and the DCO at CODES from 500 ohm logic drivers, with dco_en high.

    Wired as in spice/top.sp, on nets vdd, vss and an ideal logic high, high; the DCO drives ck_div and ck_post.
    """
    coarse, medium, fine = codes
    levels = dco.bits(coarse, 5) + dco.bits(medium, 5) + dco.thermometer(fine) + [0]
    names = [f"c{i}" for i in range(5)] + [f"m{i}" for i in range(5)] + [f"f{i}" for i in range(64)] + ["fd"]
    return [
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "xbias vdd vss vbp vbn bias",
        "* logic drivers: 500 ohm outputs",
        f"vhigh high 0 {vdd}",
        "renable high dco_en 500",
        *(f"r{name} {'high' if level else 'vss'} {name} 500" for name, level in zip(names, levels)),
        f"xdco vdd vss vbp dco_en {' '.join(names)} ck_div ck_post dco",
    ]


def kick_lines(kick_charge=KICK_CHARGE):
    """A charge of KICK_CHARGE into the tank at 50 ps, which otherwise sits at its balanced point."""
    return [
        "* kick into the tank",
        f"ikick xdco.outn xdco.outp pulse(0 {kick_charge / 100e-12:.6g} 0.05n 10p 10p 80p 1)",
    ]


def divider_lines():
    """The feedback divider on ck_div with its restart held released, fb_clk loaded by the TDC input and logic clock."""
    return [
        "* feedback divider with its restart held released, and the TDC input and logic clock on fb_clk",
        "xdivider vdd vss ck_div high fb_clk divider",
        "xfbp fb_load fb_clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xfbn fb_load fb_clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cfb fb_clk vss 20f",
    ]


def postdiv_lines(vdd, release=POSTDIV_RELEASE):
    """The post-divider on ck_post, its reset released by the logic at RELEASE through 500 ohm; outputs d2, d4, d8."""
    return [
        "* post-divider, its reset released by the logic, into the output multiplexer's inputs",
        f"vpd pd_src 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {vdd})",
        "rpd pd_src pd_rst_n 500",
        "xpostdiv vdd vss ck_post pd_rst_n d2 d4 d8 postdiv",
    ]


def deck(vdd):
    lines = [
        "* clock path: DCO buffers into the feedback divider and the post-divider",
        ngspice.includes("spice/coil.sp", "spice/dco.sp"),
        ".option method=trap klu",
        *dco_lines(vdd),
        *divider_lines(),
        *postdiv_lines(vdd),
        "xclkmux vdd vss vss d2 d4 d8 high vss vss high high vss out alive ref_on pll_on clkmux",
        "cout out vss 20f",
        *kick_lines(),
        ".control",
        "set wr_singlescale",
        "save xdco.outp xdco.outn ck_div ck_post fb_clk d2 d4 d8",
        f"tran {STEP:.4e} {STOP:.4e} 0 {STEP:.4e}",
        "wrdata clock_path.txt v(xdco.outp)-v(xdco.outn) v(ck_div) v(ck_post) v(fb_clk) v(d2) v(d4) v(d8)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cycle_ratios(dco_rises, divided_rises, ratio):
    """Longest and shortest divided period in DCO cycles, over RATIO, and the number of periods.

    With fewer than two divided edges inside the DCO's edges the whole window stands as one period,
    a lower bound on the divided clock's period.
    """
    dco_rises = np.asarray(dco_rises, dtype=float)
    divided_rises = np.asarray(divided_rises, dtype=float)
    for name, vector in (("DCO", dco_rises), ("divided", divided_rises)):
        if vector.ndim != 1 or not np.all(np.isfinite(vector)) or np.any(np.diff(vector) <= 0):
            raise MeasureError(f"{name} edge times must be a finite, strictly increasing vector")
    if dco_rises.size < 2 * ratio:
        raise MeasureError("too few DCO cycles in the window")
    inside = divided_rises[(divided_rises > dco_rises[0]) & (divided_rises < dco_rises[-1])]
    if inside.size < 2:
        bound = (dco_rises.size - 1) / ratio
        return bound, bound, 0
    counts = np.diff(np.searchsorted(dco_rises, inside))
    return counts.max() / ratio, counts.min() / ratio, counts.size


def fall_skew(reference_falls, falls, period):
    """Largest distance, in PERIODs, from each falling edge in REFERENCE_FALLS to the nearest of FALLS."""
    reference_falls = np.asarray(reference_falls, dtype=float)
    falls = np.asarray(falls, dtype=float)
    for name, vector in (("reference", reference_falls), ("compared", falls)):
        if vector.ndim != 1 or not np.all(np.isfinite(vector)) or np.any(np.diff(vector) <= 0):
            raise MeasureError(f"{name} edge times must be a finite, strictly increasing vector")
    if not np.isfinite(period) or period <= 0:
        raise MeasureError(f"period must be positive, not {period}")
    if falls.size < 2:
        raise MeasureError("fewer than two compared falling edges")
    inside = reference_falls[(reference_falls > falls[0]) & (reference_falls < falls[-1])]
    if inside.size == 0:
        raise MeasureError("no reference falling edge between the compared edges")
    index = np.searchsorted(falls, inside)
    nearest = np.minimum(falls[index] - inside, inside - falls[index - 1])
    return float(nearest.max() / period)


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = ngspice.workdir() / "clock_path"
    (folder / "clock_path.txt").unlink(missing_ok=True)
    try:
        ngspice.run(deck(vdd), "clock_path", folder)
        names = ["tank", "ck_div", "ck_post", *RATIOS]
        data = ngspice.read_wrdata(folder / "clock_path.txt", names)
        window = data["time"] >= WINDOW_START
        time = data["time"][window]
        tank_rises = edges(time, data["tank"][window], 0.0, "rise")
        results = {}
        for name, ratio in RATIOS.items():
            rises = edges(time, data[name][window], 0.5 * vdd, "rise")
            results[name] = cycle_ratios(tank_rises, rises, ratio)
        period = np.mean(np.diff(tank_rises))
    except (ngspice.SimulationError, MeasureError) as error:
        print(f"clock_path bench failed: {error}", file=sys.stderr)
        return 1

    # the output multiplexer changes on d8's falling edge, where d2 and d4 must fall too; without those
    # edges the skew figure is left out, so its row reads as not measured
    skews = {}
    try:
        d8_falls = edges(time, data["d8"][window], 0.5 * vdd, "fall")
        for name in ("d2", "d4"):
            skews[name] = fall_skew(d8_falls, edges(time, data[name][window], 0.5 * vdd, "fall"), period)
    except MeasureError as error:
        print(f"no fall skew: {error}", file=sys.stderr)
        skews = {}
    print(f"dco_ghz = {1e-9 / period:.4f}")
    print(f"tank_amplitude_v = {0.5 * np.ptp(data['tank'][window]):.3f}")
    for name in ("ck_div", "ck_post"):
        wave = data[name][window]
        high = np.mean(wave > 0.5 * vdd)
        print(f"{name}_low_v = {wave.min():.3f}")
        print(f"{name}_high_v = {wave.max():.3f}")
        print(f"{name}_high_pct = {100 * high:.1f}")
    for name, (longest, shortest, periods) in results.items():
        print(f"{name}_periods = {periods}")
        print(f"{name}_long_ratio = {longest:.4f}")
        print(f"{name}_short_ratio = {shortest:.4f}")
    print(f"long_ratio = {max(longest for longest, _, _ in results.values()):.4f}")
    print(f"short_ratio = {min(shortest for _, shortest, _ in results.values()):.4f}")
    for name, skew in skews.items():
        print(f"{name}_fall_skew = {skew:.3f}")
    if skews:
        print(f"fall_skew = {max(skews.values()):.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
