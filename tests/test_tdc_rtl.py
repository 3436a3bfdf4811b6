import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.tdc_code import Decoder
from test_tdc_code import ideal_readings, sweep

ROOT = Path(__file__).resolve().parent.parent

BENCH = """`timescale 1ns/1ps
module bench #(parameter int FREEZE_EDGES = 5);
  logic clk = 1'b0, rst_n = 1'b0, enable, done, sign;
  logic [8:0] catch;
  logic [2:0] phase_slow, phase_fast;
  logic [11:0] lap_slow, lap_fast;
  logic signed [11:0] e;
  logic valid;
  integer file, status;

  tdc_decode #(.FREEZE_EDGES(FREEZE_EDGES)) dut (.*);

  always #5 clk = ~clk;

  initial begin
    file = $fopen("readings.txt", "r");
    #12 rst_n = 1'b1;
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %d %d %d %d %d %d\\n",
                       enable, done, sign, catch, phase_slow, phase_fast, lap_slow, lap_fast);
      @(posedge clk);
      #1;
      @(negedge clk);
      #1 $display("%0d %0d", e, valid);
    end
    $finish;
  end
endmodule
"""


def run_rtl(tmp_path, readings, freeze_edges=3):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is needed to check rtl/tdc_decode.sv")
    lines = [" ".join(str(int(x)) for x in reading) for reading in readings]
    (tmp_path / "readings.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "bench.sv").write_text(BENCH)
    subprocess.run(["iverilog", "-g2012", "-P", f"bench.FREEZE_EDGES={freeze_edges}", "-o", "bench.vvp",
                    "bench.sv", str(ROOT / "rtl" / "tdc_decode.sv")],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    values = [m.groups() for m in re.finditer(r"^(-?\d+) ([01])$", result.stdout, re.MULTILINE)]
    if len(values) != len(readings):
        pytest.fail(f"bench printed {len(values)} results for {len(readings)} readings:\n{result.stdout[-2000:]}")
    return [(int(e), v == "1") for e, v in values]


def python_twin(readings, freeze_edges=3):
    decoder = Decoder(freeze_edges=freeze_edges)
    return [decoder.read(sign, catch, slow, fast, lap_slow, lap_fast, done=bool(done), enable=bool(enable))
            for enable, done, sign, catch, slow, fast, lap_slow, lap_fast in readings]


def random_readings(count, seed):
    """Readings near and far from their predecessor, with every kind of catch and phase word."""
    rng = random.Random(seed)
    catches = [1 << n for n in range(9)]
    catches += [1 << 3 * r + m | 1 << 3 * ((r + 1) % 3) + (m + 1) % 3 for r in range(3) for m in range(3)]
    lap_slow = lap_fast = 4000
    readings = []
    for _ in range(count):
        if rng.random() < 0.05:
            lap_slow, lap_fast = rng.randrange(4096), rng.randrange(4096)
        else:
            lap_slow = (lap_slow + rng.randrange(24)) % 4096
            lap_fast = (lap_fast + rng.randrange(24)) % 4096
        catch = rng.choice(catches) if rng.random() < 0.9 else rng.randrange(512)
        phases = [rng.randrange(1, 7) if rng.random() < 0.9 else rng.randrange(8) for _ in range(2)]
        readings.append((int(rng.random() < 0.98), int(rng.random() < 0.98), rng.randrange(2), catch,
                         *phases, lap_slow, lap_fast))
    return readings


def test_rtl_matches_python(tmp_path):
    intervals = [8.0, 8.4, -3.7, 0.3, -20.5, 40.2, 66.6, -66.6, 7.9, 1.1, -1.1, 12.0] + [70.0] * 150
    intervals += sweep(200)
    readings = [(1, 1) + reading for reading in ideal_readings(intervals, aperture=0.3, late={120})]
    readings[20] = readings[20][:3] + (0b000000011,) + readings[20][4:]
    readings[25] = readings[25][:4] + (0b111,) + readings[25][5:]
    readings[30] = (1, 0) + readings[30][2:]
    readings[40] = (0,) + readings[40][1:]
    readings[50] = readings[50][:6] + ((readings[49][6] + 100) % 4096,) + readings[50][7:]
    readings[55] = readings[55][:6] + ((readings[54][6] + 26) % 4096,) + readings[55][7:]
    readings[58] = readings[58][:7] + ((readings[58][7] ^ 1 << 9),)
    readings[60] = readings[60][:6] + (readings[59][6], (readings[59][7] + 63) % 4096)
    expected = python_twin(readings)
    assert sum(valid for _, valid in expected) > 340
    assert run_rtl(tmp_path, readings) == expected


@pytest.mark.parametrize("freeze_edges", [3, 4, 5])
def test_rtl_matches_python_on_any_reading(tmp_path, freeze_edges):
    readings = random_readings(3000, seed=freeze_edges)
    expected = python_twin(readings, freeze_edges)
    assert 300 < sum(valid for _, valid in expected) < 2000
    assert max(abs(e) for e, _ in expected) > 500
    assert run_rtl(tmp_path, readings, freeze_edges) == expected


def test_rtl_reads_another_freeze_window(tmp_path):
    intervals = sweep(100, seed=6)
    readings = [(1, 1) + reading for reading in ideal_readings(intervals, freeze_edges=5)]
    results = run_rtl(tmp_path, readings, freeze_edges=5)
    assert all(valid and abs(e - t) <= 1 for t, (e, valid) in zip(intervals[1:], results[1:]))


def test_rtl_catches_swapped_sign(tmp_path):
    readings = [(1, 1) + reading for reading in ideal_readings([8.0, 25.0, 25.0])]
    rtl = run_rtl(tmp_path, readings)
    assert rtl[2][1] and rtl[2][0] > 20
    flipped = readings[:2] + [readings[2][:2] + (0,) + readings[2][3:]]
    assert run_rtl(tmp_path, flipped)[2][0] < -20
