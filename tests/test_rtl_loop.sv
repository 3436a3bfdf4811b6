`timescale 1ps / 1fs

// unit test of the loop logic, not the logic bench
module test_rtl_loop #(
  parameter bit  PRESET_START = 1'b0,
  parameter real OFFSET_UNITS = 4.0,
  parameter real START_PHASE = 1000.0,
  parameter int  CYCLES = 900,
  parameter int  MEDIUM_MOVES = 0,
  parameter bit  TRACE = 1'b0,
  parameter bit  PIPELINE = 1'b0,
  parameter int  ALPHA = 146,
  parameter int  RHO = 116,
  parameter int  ALPHA_ACQUIRE = 260,
  parameter int  RHO_ACQUIRE = 367
);
  localparam real REFERENCE_PERIOD = 10000.0;
  localparam real STEP = 15.0;
  localparam real FINE_GAIN = 150.0e3;
  localparam real MEDIUM_GAIN = 2.5e6;
  localparam real CENTRE = 3.2e9;
  localparam int  TARGET = 16;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n = 1'b0;
  logic tdc_done = 1'b0;
  logic [11:0] code = '0;

  logic [4:0] coarse_code, medium_code;
  logic [63:0] fine;
  logic fine_dither, dco_en, tdc_en, divider_rst_n, lock;
  logic reg_ack, tdc_trim, postdiv_rst_n, clock_select, mux_rst_n, ref_clear, lor;
  logic [7:0] reg_rdata;
  logic [5:0] trim_slow;
  logic [7:0] trim_fast;
  logic [1:0] divide_select;

  pll_logic #(
    .PRESET_START  (PRESET_START),
    .TDC_DECODED   (1'b1),
    .PIPELINE      (PIPELINE),
    .ALPHA         (10'(ALPHA)),
    .RHO           (12'(RHO)),
    .ALPHA_ACQUIRE (10'(ALPHA_ACQUIRE)),
    .RHO_ACQUIRE   (12'(RHO_ACQUIRE))
  ) dut (
    .ref_clk        (ref_clk),
    .fb_clk         (fb_clk),
    .rst_n          (rst_n),
    .standby        (1'b0),
    .mux_alive      (1'b0),
    .tdc_done       (tdc_done),
    .tdc_sign       (1'b0),
    .tdc_catch      (9'd0),
    .tdc_phase_slow (3'd0),
    .tdc_phase_fast (3'd0),
    .tdc_lap_slow   (code),
    .tdc_lap_fast   (12'd0),
    .reg_req        (1'b0),
    .reg_we         (1'b0),
    .reg_addr       (4'd0),
    .reg_wdata      (8'd0),
    .reg_ack        (reg_ack),
    .reg_rdata      (reg_rdata),
    .coarse_code    (coarse_code),
    .medium_code    (medium_code),
    .fine           (fine),
    .fine_dither    (fine_dither),
    .dco_en         (dco_en),
    .tdc_en         (tdc_en),
    .tdc_trim       (tdc_trim),
    .trim_slow      (trim_slow),
    .trim_fast      (trim_fast),
    .divider_rst_n  (divider_rst_n),
    .postdiv_rst_n  (postdiv_rst_n),
    .clock_select   (clock_select),
    .mux_rst_n      (mux_rst_n),
    .ref_clear      (ref_clear),
    .divide_select  (divide_select),
    .lock           (lock),
    .lor            (lor)
  );

  always #(REFERENCE_PERIOD / 2) ref_clk = ~ref_clk;

  // DCO and divider as one phase, the lateness in ps of the divided edge
  real phase = START_PHASE;
  real residue = 0.5;
  real frequency, total;
  int  units, quantised;
  bit  running = PRESET_START;
  int  failures = 0;
  int  checks = 0;
  int  cycle = 0;
  int  lock_cycle = -1;
  int  first_medium;
  int  word_sum = 0;
  int  unit_sum = 0;
  real late_sum = 0.0;
  int  late_count = 0;
  int  fine_start;

  function automatic int ones(input logic [63:0] lines);
    ones = 0;
    for (int i = 0; i < 64; i++)
      ones += lines[i];
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL cycle %0d: %s", cycle, what);
  endtask

  // the DCO runs fast by OFFSET_UNITS at the preset codes, so the loop must raise the fine word
  always @(posedge ref_clk) begin
    cycle++;
    units = ones(fine) + fine_dither;
    frequency = CENTRE + OFFSET_UNITS * FINE_GAIN
              - FINE_GAIN * (units - 33) - MEDIUM_GAIN * (int'(medium_code) - 16);
    // the first edge finds the flops unknown until reset
    if (running && cycle > 1)
      phase += 32.0e12 / frequency - REFERENCE_PERIOD;
    if (TRACE && running)
      $display("TRACE %0d %f", cycle, phase / STEP);
    if (!divider_rst_n) begin
      running = 1'b0;
      phase = START_PHASE;
    end else
      running = 1'b1;

    tdc_done <= 1'b0;
    if (running && tdc_en) begin
      total = phase / STEP + residue;
      quantised = $floor(total);
      residue = total - quantised;
      #2000 code <= quantised[11:0];
      tdc_done <= 1'b1;
    end
  end

  // encoder and dither against the word, and the loop's direction
  always @(posedge ref_clk) begin
    #100;
    if (cycle > 1) begin
      checks++;
      // a reduction, because this Icarus reports $isunknown of a concatenation wrongly
      if (^{reg_ack, reg_rdata, coarse_code, medium_code, fine, fine_dither, dco_en, tdc_en,
                      tdc_trim, trim_slow, trim_fast, divider_rst_n, postdiv_rst_n, clock_select,
                      mux_rst_n, ref_clear, divide_select, lock, lor} === 1'bx)
        fail("unknown output");
    end
    if (rst_n) begin
      checks++;
      if (fine != {64{1'b1}} >> (63 - dut.word[11:6]))
        fail($sformatf("fine lines %h for word %0d", fine, dut.word));
      word_sum += dut.word[5:0];
      unit_sum += fine_dither;
      if (word_sum / 64 - unit_sum > 1 || unit_sum - word_sum / 64 > 1)
        fail($sformatf("dither sum %0d against word fraction %0d / 64", unit_sum, word_sum));
      if (lock && lock_cycle < 0)
        lock_cycle = cycle;
    end
  end

  initial begin
    fine_start = 0;
    first_medium = 16;
    #(3.3 * REFERENCE_PERIOD) rst_n = 1'b1;
    wait (dut.run);
    fine_start = dut.word;

    repeat (CYCLES) @(posedge ref_clk);
    repeat (64) begin
      @(negedge ref_clk);
      late_sum += phase / STEP;
      late_count++;
    end

    checks++;
    if (lock_cycle < 0)
      fail("never locked");
    checks++;
    if (!lock)
      fail("lock lost at the end");
    checks++;
    if (late_sum / late_count < TARGET - 1.0 || late_sum / late_count > TARGET + 1.0)
      fail($sformatf("mean phase %f steps, target %0d", late_sum / late_count, TARGET));
    checks++;
    if (!dut.final_target)
      fail("phase reference never reached the target");
    checks++;
    if ((OFFSET_UNITS > 0.5 && MEDIUM_MOVES == 0 && dut.word <= fine_start)
        || (OFFSET_UNITS < -0.5 && MEDIUM_MOVES == 0 && dut.word >= fine_start))
      fail($sformatf("fine word went from %0d to %0d against an offset of %f units",
                     fine_start, dut.word, OFFSET_UNITS));
    checks++;
    if (int'(medium_code) - first_medium != MEDIUM_MOVES)
      fail($sformatf("medium code %0d, expected %0d moves", medium_code, MEDIUM_MOVES));

    $display("RESULT lock_cycle=%0d mean_phase=%f word=%0d medium=%0d", lock_cycle,
             late_sum / late_count, dut.word, medium_code);
    $display("CHECKS %0d FAILURES %0d", checks, failures);
    $finish;
  end

  initial begin
    #(REFERENCE_PERIOD * (CYCLES + 2000));
    fail("time-out");
    $display("CHECKS %0d FAILURES %0d", checks, failures);
    $finish;
  end
endmodule
