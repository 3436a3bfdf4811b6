import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 200
STEP_FS = 15000.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    program = tmp_path_factory.mktemp("tdc") / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tests/cases/tdc_model_bench.v"),
                    str(ROOT / "model/tdc_model.v")], check=True)
    return program


def run(program, interval_fs):
    result = subprocess.run(["vvp", "-n", str(program), f"+interval={interval_fs}"], capture_output=True,
                            text=True, check=True)
    match = re.search(r"sum (-?\d+) low (-?\d+) high (-?\d+)", result.stdout)
    assert match, result.stdout + result.stderr
    return tuple(int(x) for x in match.groups())


@pytest.mark.parametrize("interval_fs", [123700.0, -123700.0, 7500.0, 301000.0])
def test_mean_code_is_interval_over_step(bench, interval_fs):
    total, low, high = run(bench, interval_fs)
    assert abs(total - CYCLES * interval_fs / STEP_FS) <= 1


@pytest.mark.parametrize("interval_fs", [123700.0, -52000.0])
def test_residue_keeps_codes_adjacent(bench, interval_fs):
    _, low, high = run(bench, interval_fs)
    assert high - low == 1
    assert low <= interval_fs / STEP_FS <= high


def test_sign_follows_the_earlier_edge(bench):
    late, _, _ = run(bench, 90000.0)
    early, _, _ = run(bench, -90000.0)
    assert late == 6 * CYCLES
    assert early == -6 * CYCLES


def test_missing_interval_fails(bench):
    result = subprocess.run(["vvp", "-n", str(bench)], capture_output=True, text=True)
    assert "no interval" in result.stdout + result.stderr
