import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.tdc_code import Decoder
from test_tdc_code import ideal_readings, word

ROOT = Path(__file__).resolve().parent.parent

BENCH = """`timescale 1ns/1ps
module bench;
  logic clk = 1'b0, rst_n = 1'b0, enable = 1'b1, done, sign;
  logic [8:0] plane;
  logic [11:0] lap_slow, lap_fast;
  logic signed [11:0] e;
  logic valid;
  integer file, status, count;

  tdc_decode dut (.*);

  always #5 clk = ~clk;

  initial begin
    file = $fopen("readings.txt", "r");
    #12 rst_n = 1'b1;
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %d %d %d %d\\n", enable, done, sign, plane, lap_slow, lap_fast);
      @(posedge clk);
      #1;
      @(negedge clk);
      #1 $display("%0d %0d", e, valid);
    end
    $finish;
  end
endmodule
"""


def run_rtl(tmp_path, readings):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is needed to check rtl/tdc_decode.sv")
    lines = [" ".join(str(int(x)) for x in reading) for reading in readings]
    (tmp_path / "readings.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "bench.sv").write_text(BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv", str(ROOT / "rtl" / "tdc_decode.sv")],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    values = [m.groups() for m in re.finditer(r"^(-?\d+) ([01])$", result.stdout, re.MULTILINE)]
    if len(values) != len(readings):
        pytest.fail(f"bench printed {len(values)} results for {len(readings)} readings:\n{result.stdout[-2000:]}")
    return [(int(e), v == "1") for e, v in values]


def python_twin(readings):
    decoder = Decoder()
    return [decoder.read(sign, plane, slow, fast, done=bool(done), enable=bool(enable))
            for enable, done, sign, plane, slow, fast in readings]


def test_rtl_matches_python(tmp_path):
    intervals = [8.0, 8.4, -3.7, 0.3, -20.5, 40.2, 66.6, -66.6, 7.9, 1.1, -1.1, 12.0] + [70.0] * 150
    readings = [(1, 1) + reading for reading in ideal_readings(intervals)]
    good = word([[0, 1, 0], [1, 1, 0], [0, 0, 1]])
    readings[20] = (1, 1, 1, word([[1, 1, 1], [1, 1, 0], [0, 0, 1]])) + readings[20][4:]
    readings[30] = (1, 0) + readings[30][2:]
    readings[40] = (0,) + readings[40][1:]
    readings[50] = (1, 1, 0, good, (readings[49][4] + 100) % 4096, readings[50][5])
    expected = python_twin(readings)
    assert sum(valid for _, valid in expected) > 140
    assert run_rtl(tmp_path, readings) == expected


def test_rtl_catches_swapped_sign(tmp_path):
    readings = [(1, 1) + reading for reading in ideal_readings([8.0, 25.0, 25.0])]
    rtl = run_rtl(tmp_path, readings)
    assert rtl[2][1] and rtl[2][0] > 20
    flipped = readings[:2] + [readings[2][:2] + (0,) + readings[2][3:]]
    assert run_rtl(tmp_path, flipped)[2][0] < -20
