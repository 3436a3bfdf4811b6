"""Unit test of the loop logic in Icarus (not the logic bench)."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import gains

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "test_rtl_loop.sv"] + sorted(
    path for path in (ROOT / "rtl").glob("*.sv") if path.name not in ("pll_cosim.sv", "tdc_decode.sv")
)

# the testbench's DCO: 150 kHz a fine unit, 2.5 MHz a medium step, 3.2 GHz, 15 ps steps
FINE_GAIN = 150e3
DCO_PERIOD = 1 / 3.2e9
STEP = 15e-12
MEDIUM_UNITS = 2.5e6 / 150e3
# the logic's target reading in steps, as in rtl/phase_align.sv and tests/test_rtl_loop.sv
TARGET = 16

CASES = {
    "close_fast_dco": {"PRESET_START": 0, "OFFSET_UNITS": 4.0, "START_PHASE": 1000.0},
    "close_slow_dco": {"PRESET_START": 0, "OFFSET_UNITS": -6.0, "START_PHASE": 700.0},
    "close_late_restart": {"PRESET_START": 0, "OFFSET_UNITS": 2.5, "START_PHASE": 1350.0},
    "preset_phase_error": {"PRESET_START": 1, "OFFSET_UNITS": 0.0, "START_PHASE": 330.0},
    "preset_negative_error": {"PRESET_START": 1, "OFFSET_UNITS": -1.5, "START_PHASE": 180.0},
    "medium_up": {"PRESET_START": 1, "OFFSET_UNITS": 24.0, "START_PHASE": 240.0,
                  "CYCLES": 1400, "MEDIUM_MOVES": 1},
    "medium_down": {"PRESET_START": 1, "OFFSET_UNITS": -24.0, "START_PHASE": 240.0,
                    "CYCLES": 1400, "MEDIUM_MOVES": -1},
}


def filter_parameters(pipeline):
    codes = gains.parameters(FINE_GAIN, DCO_PERIOD, STEP, MEDIUM_UNITS, latency=1 + pipeline)
    return {key: codes[key] for key in ("ALPHA", "RHO", "ALPHA_ACQUIRE", "RHO_ACQUIRE")}


def run_case(name, parameters, directory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    binary = directory / f"{name}.vvp"
    overrides = []
    for key, value in parameters.items():
        overrides += ["-P", f"test_rtl_loop.{key}={value}"]
    subprocess.run(
        ["iverilog", "-g2012", "-s", "test_rtl_loop", "-o", str(binary), *overrides,
         *map(str, SOURCES)],
        check=True, capture_output=True, text=True,
    )
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


@pytest.mark.parametrize("pipeline", [0, 1])
@pytest.mark.parametrize("name", CASES)
def test_loop_case(name, pipeline, tmp_path):
    parameters = dict(CASES[name], PIPELINE=pipeline, **filter_parameters(pipeline))
    log = run_case(name, parameters, tmp_path)
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    summary = re.search(r"^CHECKS (\d+) FAILURES (\d+)", log, re.MULTILINE)
    assert summary, f"no summary line:\n{log[-2000:]}"
    assert not failures, "\n".join(failures[:20])
    assert int(summary.group(2)) == 0
    assert int(summary.group(1)) > 600


def sampled_loop(latency, cycles, start, alpha, rho):
    """Phase in steps of the linear loop with the testbench's DCO."""
    gain = 10e-9 * FINE_GAIN * DCO_PERIOD / STEP
    phase, integral, codes = [start], 0.0, [0.0] * (latency + 1)
    for _ in range(cycles - 1):
        error = phase[-1] - TARGET
        integral -= rho * error
        codes.append(integral - alpha * error)
        phase.append(phase[-1] + gain * codes[-1 - latency])
    return np.array(phase)


@pytest.mark.parametrize("pipeline", [0, 1])
def test_latency_matches_sampled_loop(pipeline, tmp_path):
    # a 12-step phase error from the preset start, traced edge by edge
    codes = filter_parameters(pipeline)
    log = run_case("trace", {"PRESET_START": 1, "OFFSET_UNITS": 0.0, "START_PHASE": 420.0,
                             "TRACE": 1, "PIPELINE": pipeline, **codes}, tmp_path)
    trace = [float(m.group(1)) for m in re.finditer(r"^TRACE \d+ (\S+)", log, re.MULTILINE)]
    assert len(trace) > 100, log[-2000:]

    # the edge whose conversion the filter takes first, after the reset synchroniser
    first = 4
    measured = np.array(trace[first:first + 70])
    assert measured[0] == pytest.approx(TARGET + 12.0)
    alpha, rho = codes["ALPHA"] / 64, codes["RHO"] / 4096
    deviation = {latency: np.max(np.abs(sampled_loop(latency, 70, measured[0], alpha, rho) - measured))
                 for latency in (0, 1, 2, 3)}
    expected = 1 + pipeline
    assert deviation[expected] < 0.2
    assert deviation[expected - 1] > 0.5 and deviation[expected + 1] > 0.5
