import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name not in ("pll_cosim.sv", "tdc_decode.sv"))

BENCH = """`timescale 1ns/1ps
module bench;
  logic ref_clk = 1'b0, rst_n = 1'b0, standby = 1'b0;
  logic tdc_en, tdc_clear, restart_seen;
  logic [2:0] levels_slow = 3'b011, levels_fast = 3'b110;
  int cycle = 0, failures = 0, clear_falls = 0, enable_rises = 0, restarts = 0;
  logic clear_before, enable_before;

  pll_logic #(.PRESET_START(1'b1)) dut (
    .ref_clk (ref_clk), .fb_clk (1'b0), .rst_n (rst_n), .standby (standby), .mux_alive (1'b0),
    .tdc_done (1'b0), .tdc_sign (1'b0), .tdc_catch (9'd0),
    .tdc_levels_slow (levels_slow), .tdc_levels_fast (levels_fast),
    .tdc_count_slow0 (12'd0), .tdc_count_slow1 (5'd0), .tdc_count_slow2 (5'd0),
    .tdc_count_fast0 (12'd0), .tdc_count_fast1 (5'd0), .tdc_count_fast2 (5'd0),
    .reg_req (1'b0), .reg_we (1'b0), .reg_addr (4'd0), .reg_wdata (8'd0),
    .reg_ack (), .reg_rdata (), .coarse_code (), .medium_code (), .fine (), .fine_dither (),
    .dco_en (), .tdc_en (tdc_en), .tdc_trim (), .tdc_clear (tdc_clear), .trim_slow (), .trim_fast (),
    .trim_slow_band (), .trim_fast_band (), .divider_rst_n (), .postdiv_rst_n (), .clock_select (),
    .mux_rst_n (), .ref_clear (), .divide_select (), .lock (), .lor ()
  );

  always #5 ref_clk = ~ref_clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0d: %s", cycle, what);
  endtask

  // the rings run only while tdc_en is high, so a clear with tdc_en high is a failure
  always @(tdc_en or tdc_clear)
    if (tdc_en === 1'b1 && tdc_clear === 1'b1)
      fail("tdc_en high during the counter clear");

  always @(posedge ref_clk) begin
    cycle++;
    clear_before = tdc_clear;
    #1;
    if (clear_before === 1'b1 && tdc_clear === 1'b0)
      clear_falls++;
  end

  always @(negedge ref_clk) begin
    enable_before = tdc_en;
    #1;
    if (dut.decoder.vernier_decode.sample_restart === 1'b1) begin
      restarts++;
      if (tdc_en !== 1'b0)
        fail("restart sampled with the rings running");
    end
    if (enable_before === 1'b0 && tdc_en === 1'b1)
      enable_rises++;
  end

  initial begin
    // the first reference edge applies the reset
    #6;
    if (tdc_clear !== 1'b1 || tdc_en !== 1'b0)
      fail("no clear in reset");
    #26 rst_n = 1'b1;
    repeat (6) @(posedge ref_clk);
    #2;
    if (clear_falls != 1 || enable_rises != 1 || tdc_clear !== 1'b0 || tdc_en !== 1'b1)
      fail($sformatf("after reset: %0d clear falls, %0d enable rises", clear_falls, enable_rises));
    if (restarts < 1)
      fail("the decoder saw no restart after reset");
    if (dut.decoder.vernier_decode.cleared_slow !== 2'd1 || dut.decoder.vernier_decode.cleared_fast !== 2'd2)
      fail("the restart took the wrong cleared phases");

    // a wake with other frozen levels
    restarts = 0;
    @(negedge ref_clk);
    #2 standby = 1'b1;
    levels_slow = 3'b001;
    levels_fast = 3'b100;
    repeat (4) @(posedge ref_clk);
    #2;
    if (tdc_clear !== 1'b1 || tdc_en !== 1'b0)
      fail("no clear in standby");
    standby = 1'b0;
    repeat (3) @(posedge ref_clk);
    #2;
    if (clear_falls != 2 || enable_rises != 2 || tdc_clear !== 1'b0 || tdc_en !== 1'b1)
      fail($sformatf("after the wake: %0d clear falls, %0d enable rises", clear_falls, enable_rises));
    if (restarts < 1)
      fail("the decoder saw no restart at the wake");
    if (dut.decoder.vernier_decode.cleared_slow !== 2'd0 || dut.decoder.vernier_decode.cleared_fast !== 2'd2)
      fail("the wake took the wrong cleared phases");
    $display("CHECKS FAILURES %0d", failures);
    $finish;
  end
endmodule
"""


def test_counter_clear_and_restart(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is needed to check the counter clear")
    (tmp_path / "bench.sv").write_text(BENCH)
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", "bench.vvp", "bench.sv", *map(str, SOURCES)],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    summary = re.search(r"^CHECKS FAILURES (\d+)", log, re.MULTILINE)
    assert summary, log[-2000:]
    assert int(summary.group(1)) == 0, log[-2000:]
