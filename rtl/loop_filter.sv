module loop_filter #(
  parameter logic [11:0] RESET_WORD = 12'd2048
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load,
  input  logic [11:0]        preset,
  input  logic               run,
  input  logic               update,
  input  logic signed [8:0]  error,
  input  logic [9:0]         alpha,
  input  logic [11:0]        rho,
  input  logic               shift,
  input  logic               shift_down,
  input  logic [11:0]        medium_step,
  output logic [11:0]        word_next,
  output logic [11:0]        word,
  output logic               at_low,
  output logic               at_high
);
  // error in half steps, alpha in 1/64 unit a step, rho in 1/4096 unit a step,
  // integral and both terms in 1/8192 unit, the word in 1/64 unit
  logic [18:0] integral;
  logic signed [26:0] proportional, proportional_next;
  logic signed [26:0] increment, adjust, integral_sum;
  logic signed [26:0] subtrahend, total;
  logic [17:0] gain;
  logic [18:0] integral_next;
  logic freeze, step;
  logic low_next, high_next;

  // The freeze follows the error's sign and the registered clip flags rather than
  // the product, and the word takes one product of the summed gains, which keeps the
  // path from the error to the word short.
  assign step = run && update;
  assign freeze = (at_high && error[8]) || (at_low && !error[8] && error != 0);
  assign gain = {1'b0, alpha, 6'd0} + (freeze ? 18'd0 : {6'd0, rho});

  always_comb begin
    adjust = '0;
    if (shift)
      adjust = shift_down ? -$signed({8'd0, medium_step, 7'd0}) : $signed({8'd0, medium_step, 7'd0});

    proportional_next = proportional;
    increment = '0;
    subtrahend = proportional;
    if (step) begin
      proportional_next = $signed({1'b0, alpha, 6'd0}) * error;
      if (!freeze)
        increment = $signed({1'b0, rho}) * error;
      subtrahend = $signed({1'b0, gain}) * error;
    end

    integral_sum = $signed({8'd0, integral}) + adjust - increment;
    if (load)
      integral_next = {preset, 7'd0};
    else if (integral_sum[26])
      integral_next = '0;
    else if (|integral_sum[25:19])
      integral_next = '1;
    else
      integral_next = integral_sum[18:0];

    total = ($signed({8'd0, integral}) + adjust + 27'sd64 - subtrahend) >>> 7;
    if (load)
      total = $signed({15'd0, preset});
    low_next = total[26] || total == 0;
    high_next = !total[26] && (|total[25:12] || &total[11:0]);
    if (low_next)
      word_next = '0;
    else if (high_next)
      word_next = 12'd4095;
    else
      word_next = total[11:0];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integral <= {RESET_WORD, 7'd0};
      proportional <= '0;
      word <= RESET_WORD;
      at_low <= 1'b0;
      at_high <= 1'b0;
    end else begin
      integral <= integral_next;
      proportional <= load ? 27'sd0 : proportional_next;
      word <= word_next;
      at_low <= low_next;
      at_high <= high_next;
    end
endmodule
