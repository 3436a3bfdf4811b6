#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
import ring_trim  # noqa: E402
import vernier_tdc  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# the first conversion starts from the power-up state and only sets the decoder's previous reading
CONVERSIONS = 31
# one interval off a step's grid, so that the residue walks through the step
INTERVAL_STEPS = vernier_tdc.LOCK_STEPS + 0.37
# first-order shaping keeps the running sum of the reading errors within one step of the interval; taken
# against the readings' own mean, which holds the unknown offset, the sum is a bridge and may span two
SUM_LIMIT = 2.0


def cpu_seconds():
    return ngspice.cpu_seconds()


def running_sums(readings):
    """Running sums of each reading's error against the readings' mean, which takes out the TDC's
    offset and the trim's step error, both constant over the run."""
    errors = np.asarray(readings, dtype=float) - np.mean(readings)
    return np.concatenate([[0.0], np.cumsum(errors)])


def main():
    log = sys.stderr
    try:
        result = ring_trim.trim(log=log)
        trim_cpu = cpu_seconds()
        vernier_tdc.take_rails(result["rails"])
        codes, step = result["codes"], result["step"]
        interval = INTERVAL_STEPS * step
        print(f"# trim codes {codes}, step {step * 1e12:.3f} ps, interval {interval * 1e12:.2f} ps", file=log)
        results = vernier_tdc.convert([interval] * CONVERSIONS, codes, name="shaping",
                                      trim_edges=result["full_code_edges"])
    except (ngspice.SimulationError, vernier_tdc.BenchError, MeasureError) as error:
        print(f"shaping bench failed: {error}")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    used = results[1:]
    for n, r in enumerate(used, 1):
        reading = f"{r['e']:+d}" if r["valid"] else "invalid"
        note = f", {r['garbled']}" if r["garbled"] else ""
        print(f"# conversion {n}: {reading}, done {r['done_after'] * 1e9:.2f} ns after the earlier edge{note}")
    valid = [r["e"] for r in used if r["valid"]]
    print(f"interval_steps = {interval / step:.3f}")
    print(f"conversions = {len(used)}")
    print(f"valid_conversions = {len(valid)}")
    passed = len(valid) == len(used)
    if valid:
        sums = running_sums(valid)
        print("# running sum of the reading errors, steps: " + " ".join(f"{s:+.2f}" for s in sums[1:]))
        print(f"mean_reading = {np.mean(valid):.3f}")
        print(f"offset_steps = {np.mean(valid) - interval / step:.3f}")
        print(f"reading_spread = {max(valid) - min(valid)}")
        print(f"running_sum_span = {sums.max() - sums.min():.3f}")
        passed &= sums.max() - sums.min() <= SUM_LIMIT
    print(f"trim_cpu_s = {trim_cpu:.1f}")
    print(f"conversion_cpu_s = {cpu_seconds() - trim_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
