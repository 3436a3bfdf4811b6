#!/usr/bin/env python3
"""A trim DAC's settling after a code change, on a deck of the bias and both rings, frozen.

The codes step while the rings are frozen, as in the trim. The figure is the starving mirror's current
(the ng diode's drain current, and the current that the rail's mirror takes for the gate ng), against
its level at the end of the run.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice  # noqa: E402

RINGS = ("slow", "fast")
BITS = {"slow": 6, "fast": 8}
# the ng diode and the rail's mirror of each sheet
DIODE = {"slow": "xm4", "fast": "xm4"}
MIRROR = {"slow": "xm17", "fast": "xm25"}
STEP_AT = 20e-9
STOP = 1000e-9
MAX_STEP = 50e-12
EDGE = 100e-12
# figures taken against the mean of the run's last 20 ns
FINAL = 20e-9
LIMITS = (1e-3, 1e-4, 1e-5)

# (name, slow before, fast before, slow after, fast after) as (band, code) pairs
CASES = (
    ("full_to_start", (3, 63), (3, 255), (1, 13), (2, 56)),
    ("midscale_carry", (1, 31), (2, 127), (1, 32), (2, 128)),
    ("one_code", (1, 13), (2, 56), (1, 14), (2, 57)),
    ("band_change", (1, 13), (2, 56), (2, 13), (1, 56)),
)


def sources(ring, before, after):
    vdd = ngspice.corner()["vdd"]
    prefix = ring[0]
    lines = []

    def bits(setting):
        band, code = setting
        return [(f"b{prefix}{i}", band >> i & 1) for i in range(2)] + \
            [(f"t{prefix}{i}", code >> i & 1) for i in range(BITS[ring])]
    for (net, old), (_, new) in zip(bits(before), bits(after)):
        lines.append(f"v{net} {net} 0 pwl(0 {old * vdd} {STEP_AT:.4e} {old * vdd} "
                     f"{STEP_AT + EDGE:.4e} {new * vdd})")
    return lines


def deck(case):
    name, slow_before, fast_before, slow_after, fast_after = case
    vdd = ngspice.corner()["vdd"]
    ports = {ring: " ".join([f"b{ring[0]}0", f"b{ring[0]}1", *(f"t{ring[0]}{i}" for i in range(BITS[ring]))])
             for ring in RINGS}
    saves = []
    for ring in RINGS:
        saves += [f"v(x{ring}.pd)", f"v(x{ring}.ng)", f"v(x{ring}.vt)"]
        for device in (DIODE[ring], MIRROR[ring]):
            saves.append(f"@m.x{ring}.{device}.msky130_fd_pr__nfet_01v8[id]")
    return f"""* trim dac step {name}
{ngspice.includes()}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
ven_s en_s 0 0
ven_s_b en_s_b 0 {vdd}
ven_f en_f 0 0
ven_f_b en_f_b 0 {vdd}
{chr(10).join(sources('slow', slow_before, slow_after))}
{chr(10).join(sources('fast', fast_before, fast_after))}
xslow vdd 0 vbn en_s en_s_b {ports['slow']} sq0 sq1 sq2 gro_slow
xfast vdd 0 vbn en_f en_f_b {ports['fast']} fq0 fq1 fq2 gro_fast
.ic v(xslow.a)={vdd} v(xslow.b)=0 v(xslow.c)={vdd} v(xfast.a)={vdd} v(xfast.b)=0 v(xfast.c)={vdd}
.option method=trap klu
.control
save {' '.join(saves)}
tran {MAX_STEP:.3e} {STOP:.4e} 0 {MAX_STEP:.3e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(saves)}
.endc
.end
"""


def settle_time(time, error, limit):
    """The time after the step from which ERROR stays within LIMIT."""
    outside = np.nonzero(np.abs(error) > limit)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        return float("inf")
    return float(time[outside[-1] + 1] - STEP_AT)


def measure(case):
    name = case[0]
    ngspice.run(deck(case), name)
    path = ngspice.workdir() / f"{name}.txt"
    data = np.loadtxt(path, skiprows=1)
    heads = path.read_text().split("\n", 1)[0].split()
    column = {head: data[:, k] for k, head in enumerate(heads)}
    time = column["time"]
    after = time >= STEP_AT
    final = time >= STOP - FINAL
    results = {}
    for ring in RINGS:
        pd = column[f"v(x{ring}.pd)"]
        ng = column[f"v(x{ring}.ng)"]
        diode = np.abs(column[f"@m.x{ring}.{DIODE[ring]}.msky130_fd_pr__nfet_01v8[id]"])
        mirror = np.abs(column[f"@m.x{ring}.{MIRROR[ring]}.msky130_fd_pr__nfet_01v8[id]"])
        found = {
            "pd_kick_mv": 1e3 * (pd[after] - pd[final].mean())[np.argmax(np.abs(pd[after] - pd[final].mean()))],
            "pd_end_drift_uv": 1e6 * (pd[final][-1] - pd[final][0]),
            "ng_move_mv": 1e3 * (ng[final].mean() - ng[time < STEP_AT][-1]),
            "current_move_pct": 100 * (mirror[final].mean() / mirror[time < STEP_AT][-1] - 1),
        }
        for label, wave in (("diode", diode), ("mirror", mirror)):
            error = wave[after] / wave[final].mean() - 1
            for limit in LIMITS:
                found[f"{label}_settle_{limit:g}_ns"] = 1e9 * settle_time(time[after], error, limit)
        results[ring] = found
    return results


def main():
    selected = set(sys.argv[1:])
    for case in CASES:
        if selected and case[0] not in selected:
            continue
        try:
            results = measure(case)
        except ngspice.SimulationError as error:
            print(f"{case[0]} failed: {error}")
            print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
            return 1
        for ring, found in results.items():
            for key, value in found.items():
                print(f"{case[0]}_{ring}_{key} = {value:.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
