module pll_logic #(
  parameter bit          PRESET_START = 1'b0,
  parameter bit          TDC_DECODED = 1'b0,
  parameter bit          PIPELINE = 1'b0,
  parameter logic [4:0]  PRESET_COARSE = 5'd16,
  parameter logic [4:0]  PRESET_MEDIUM = 5'd16,
  parameter logic [11:0] PRESET_FINE = 12'd2048,
  parameter logic [9:0]  ALPHA = 10'd146,
  parameter logic [11:0] RHO = 12'd116,
  parameter logic [9:0]  ALPHA_ACQUIRE = 10'd260,
  parameter logic [11:0] RHO_ACQUIRE = 12'd367,
  parameter logic [11:0] MEDIUM_STEP = 12'd1067,
  parameter logic [5:0]  TRIM_SLOW = 6'd32,
  parameter logic [7:0]  TRIM_FAST = 8'd128,
  parameter int          FREEZE_EDGES = 5
) (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        standby,
  input  logic        mux_alive,

  input  logic        tdc_done,
  input  logic        tdc_sign,
  input  logic [8:0]  tdc_catch,
  input  logic [2:0]  tdc_phase_slow,
  input  logic [2:0]  tdc_phase_fast,
  input  logic [11:0] tdc_lap_slow,
  input  logic [11:0] tdc_lap_fast,

  input  logic        reg_req,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic        reg_ack,
  output logic [7:0]  reg_rdata,

  output logic [4:0]  coarse_code,
  output logic [4:0]  medium_code,
  output logic [63:0] fine,
  output logic        fine_dither,
  output logic        dco_en,
  output logic        tdc_en,
  output logic        tdc_trim,
  output logic [5:0]  trim_slow,
  output logic [7:0]  trim_fast,
  output logic        divider_rst_n,
  output logic        postdiv_rst_n,
  output logic        clock_select,
  output logic        mux_rst_n,
  output logic        ref_clear,
  output logic [1:0]  divide_select,
  output logic        lock,
  output logic        lor
);
  logic reset_n;

  logic signed [11:0] tdc_phase, phase;
  logic tdc_conversion, conversion;

  logic load, run, capture, walk, acquire, tdc_request, dco_request, handover;
  logic [2:0] state_code;
  logic final_target;
  logic signed [8:0] error;

  logic [11:0] word, word_next;
  logic at_low, at_high;
  logic shift, shift_down;
  logic [63:0] fine_next;

  reset_sync reset_sync (
    .clk     (ref_clk),
    .rst_n   (rst_n),
    .reset_n (reset_n)
  );

  // conversions sampled on the falling edge, after done
  generate
    if (TDC_DECODED) begin : behavioural
      logic done_sample;
      logic signed [11:0] code_sample;

      // a behavioural TDC in the model hands over its code on the slow lap bus
      always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n) begin
          done_sample <= 1'b0;
          code_sample <= '0;
        end else begin
          done_sample <= tdc_done;
          code_sample <= tdc_lap_slow;
        end

      assign tdc_phase = code_sample;
      assign tdc_conversion = done_sample;
    end else begin : decoder
      tdc_decode #(
        .FREEZE_EDGES (FREEZE_EDGES)
      ) tdc_decode (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .enable     (tdc_en),
        .done       (tdc_done),
        .sign       (tdc_sign),
        .catch      (tdc_catch),
        .phase_slow (tdc_phase_slow),
        .phase_fast (tdc_phase_fast),
        .lap_slow   (tdc_lap_slow),
        .lap_fast   (tdc_lap_fast),
        .e          (tdc_phase),
        .valid      (tdc_conversion)
      );
    end
  endgenerate

  // The decoder and the filter together miss the half cycle from the falling edge
  // at the slow corner, so this register gives the filter a whole cycle, at the cost
  // of a second reference cycle of loop latency.
  generate
    if (PIPELINE) begin : pipeline
      always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
          phase <= '0;
          conversion <= 1'b0;
        end else begin
          phase <= tdc_phase;
          conversion <= tdc_conversion;
        end
    end else begin : direct
      assign phase = tdc_phase;
      assign conversion = tdc_conversion;
    end
  endgenerate

  sequencer #(
    .PRESET_START (PRESET_START),
    .PIPELINE     (PIPELINE)
  ) sequencer (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .conversion    (conversion),
    .final_target  (final_target),
    .lock          (lock),
    .dco_request   (dco_request),
    .tdc_request   (tdc_request),
    .divider_rst_n (divider_rst_n),
    .load          (load),
    .run           (run),
    .capture       (capture),
    .walk          (walk),
    .acquire       (acquire),
    .handover      (handover),
    .state_code    (state_code)
  );

  // the TDC is enabled between reference edges, never across one
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n)
      tdc_en <= PRESET_START;
    else
      tdc_en <= tdc_request;

  phase_align #(
    .AT_TARGET (PRESET_START)
  ) phase_align (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .capture      (capture),
    .walk         (walk),
    .phase        (phase),
    .error        (error),
    .final_target (final_target)
  );

  loop_filter #(
    .RESET_WORD (PRESET_FINE)
  ) loop_filter (
    .clk         (ref_clk),
    .rst_n       (reset_n),
    .load        (load),
    .preset      (PRESET_FINE),
    .run         (run),
    .update      (conversion),
    .error       (error),
    .alpha       (acquire ? ALPHA_ACQUIRE : ALPHA),
    .rho         (acquire ? RHO_ACQUIRE : RHO),
    .shift       (shift),
    .shift_down  (shift_down),
    .medium_step (MEDIUM_STEP),
    .word_next   (word_next),
    .word        (word),
    .at_low      (at_low),
    .at_high     (at_high)
  );

  medium_tracker #(
    .RESET_CODE (PRESET_MEDIUM)
  ) medium_tracker (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .load         (load),
    .preset       (PRESET_MEDIUM),
    .run          (run),
    .fine_integer (word[11:6]),
    .code         (medium_code),
    .shift        (shift),
    .shift_down   (shift_down)
  );

  // fine lines and dither registered from the next word, so they change together
  thermometer #(
    .WIDTH (6)
  ) thermometer (
    .code  (word_next[11:6]),
    .lines (fine_next)
  );

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n)
      fine <= {64{1'b1}} >> (6'd63 - PRESET_FINE[11:6]);
    else
      fine <= fine_next;

  fine_dither sigma_delta (
    .clk      (ref_clk),
    .rst_n    (reset_n),
    .fraction (word_next[5:0]),
    .dither   (fine_dither)
  );

  lock_detector lock_detector (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .run          (run),
    .final_target (final_target),
    .update       (conversion),
    .error        (error),
    .lock         (lock)
  );

  ref_watchdog ref_watchdog (
    .fb_clk  (fb_clk),
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .reset_n (reset_n),
    .lor     (lor)
  );

  register_port register_port (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .reg_req       (reg_req),
    .reg_we        (reg_we),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_ack       (reg_ack),
    .reg_rdata     (reg_rdata),
    .status        ({lock, lor, clock_select, 2'd0, state_code}),
    .coarse_code   (coarse_code),
    .medium_code   (medium_code),
    .fine_integer  (word[11:6]),
    .divide_select (divide_select)
  );

  // the keep-alive holds the DCO and post-divider until the output has left the PLL
  assign dco_en = dco_request | mux_alive;
  assign postdiv_rst_n = handover | mux_alive;
  assign mux_rst_n = reset_n;
  assign ref_clear = 1'b0;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n)
      clock_select <= 1'b0;
    else
      clock_select <= handover;

  assign coarse_code = PRESET_COARSE;
  assign tdc_trim = 1'b0;
  assign trim_slow = TRIM_SLOW;
  assign trim_fast = TRIM_FAST;
endmodule
