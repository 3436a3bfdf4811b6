module vernier_decode #(
  parameter int         K = 12,
  // window base in fast edges from the catching edge to the freeze; below zero, the table places it
  parameter int         WINDOW_BASE = -1,
  // Window table by slow-ring edges in the trim-mode window at full code, as in
  // model/vernier_code.py; the third entry is unused while the table has two.
  parameter int         WINDOW_ENTRIES = 2,
  parameter logic [11:0] WINDOW_LEAST1 = 12'd77,
  parameter logic [11:0] WINDOW_LEAST2 = 12'd85,
  parameter int         WINDOW_BASE0 = 4,
  parameter int         WINDOW_BASE1 = 3,
  parameter int         WINDOW_BASE2 = 2
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               restart,
  input  logic               enable,
  input  logic               done,
  input  logic               sign,
  input  logic [8:0]         catch,
  input  logic [2:0]         levels_slow,
  input  logic [2:0]         levels_fast,
  input  logic [11:0]        count_slow0,
  input  logic [4:0]         count_slow1,
  input  logic [4:0]         count_slow2,
  input  logic [11:0]        count_fast0,
  input  logic [4:0]         count_fast1,
  input  logic [4:0]         count_fast2,
  input  logic [11:0]        trim_edges,
  output logic signed [11:0] e,
  output logic               valid
);

  // under 16 laps between two catches, so that a rippling bit 4 (48 edges) is always flagged
  localparam int MaxEdges = 47;

  logic        sample_restart, sample_enable, sample_done, sample_sign;
  logic [8:0]  sample_catch;
  logic [2:0]  sample_levels_slow, sample_levels_fast;
  logic [14:0] sample_slow, sample_fast;
  logic [11:0] sample_trim;

  logic             have_previous;
  logic signed [8:0] previous_slow, previous_fast;
  logic [1:0]       cleared_slow, cleared_fast;

  // the conversion has ended by the falling edge, so readings are sampled there and e is
  // ready for the rising edge; the previous reading is kept on the rising edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_restart     <= 1'b0;
      sample_enable      <= 1'b0;
      sample_done        <= 1'b0;
      sample_sign        <= 1'b0;
      sample_catch       <= '0;
      sample_levels_slow <= '0;
      sample_levels_fast <= '0;
      sample_slow        <= '0;
      sample_fast        <= '0;
      sample_trim        <= '0;
    end else begin
      sample_restart     <= restart;
      sample_enable      <= enable;
      sample_done        <= done;
      sample_sign        <= sign;
      sample_catch       <= catch;
      sample_levels_slow <= levels_slow;
      sample_levels_fast <= levels_fast;
      sample_slow        <= {count_slow2, count_slow1, count_slow0[4:0]};
      sample_fast        <= {count_fast2, count_fast1, count_fast0[4:0]};
      sample_trim        <= trim_edges;
    end
  end

  function automatic logic [1:0] mod3(input logic [3:0] x);
    case (x)
      4'd0, 4'd3, 4'd6, 4'd9, 4'd12, 4'd15: return 2'd0;
      4'd1, 4'd4, 4'd7, 4'd10, 4'd13:       return 2'd1;
      default:                              return 2'd2;
    endcase
  endfunction

  function automatic logic levels_ok(input logic [2:0] levels);
    return levels != 3'b000 && levels != 3'b111;
  endfunction

  // phase risen last: high, with the next phase low
  function automatic logic [1:0] last_phase(input logic [2:0] levels);
    if (levels[0] & ~levels[1])
      return 2'd0;
    else if (levels[1] & ~levels[2])
      return 2'd1;
    else
      return 2'd2;
  endfunction

  // counter clear of both neighbouring transitions: the phase whose level differs from the others
  function automatic logic [1:0] clear_phase(input logic [2:0] levels);
    if (levels[1] == levels[2])
      return 2'd0;
    else if (levels[0] == levels[2])
      return 2'd1;
    else
      return 2'd2;
  endfunction

  // rising edges since the clear, plus two; the phases after the one risen last at the clear
  // count one lap more
  function automatic logic [6:0] ring_edges(input logic [2:0] levels, input logic [4:0] count,
                                            input logic [1:0] cleared);
    logic [1:0] last, phase;
    last = last_phase(levels);
    phase = clear_phase(levels);
    return 7'd3 * 7'(count) + 7'(mod3(4'(last) + 4'd3 - 4'(phase)))
         + 7'(mod3(4'(phase) + 4'd5 - 4'(cleared)));
  endfunction

  function automatic logic [6:0] mod96(input logic signed [9:0] x);
    logic [9:0] y;
    y = 10'(x + 10'sd192);
    if (y >= 10'd288)
      y = y - 10'd288;
    else if (y >= 10'd192)
      y = y - 10'd192;
    else if (y >= 10'd96)
      y = y - 10'd96;
    return y[6:0];
  endfunction

  // one catch latch set
  logic       catch_ok;
  logic [1:0] row, column;
  always_comb begin
    catch_ok = 1'b0;
    row = 2'd0;
    column = 2'd0;
    for (int n = 0; n < 9; n++)
      if (sample_catch == 9'd1 << n) begin
        catch_ok = 1'b1;
        row = 2'(n / 3);
        column = 2'(n % 3);
      end
  end

  logic [3:0] base;
  always_comb begin
    base = 4'(WINDOW_BASE0);
    if (WINDOW_ENTRIES >= 2 && sample_trim >= WINDOW_LEAST1)
      base = 4'(WINDOW_BASE1);
    if (WINDOW_ENTRIES >= 3 && sample_trim >= WINDOW_LEAST2)
      base = 4'(WINDOW_BASE2);
    if (WINDOW_BASE >= 0)
      base = 4'(WINDOW_BASE);
  end

  // edges from the catch to the freeze: the fast count in base .. base + 2, the slow count as
  // many or one more
  logic [1:0]       slow_last, fast_last, slow_phase, fast_phase, extra;
  logic [4:0]       fast_since, slow_since;
  logic [6:0]       slow_edges, fast_edges;
  logic             levels_good, since_ok;
  logic signed [8:0] slow_catch, fast_catch;
  always_comb begin
    slow_last = last_phase(sample_levels_slow);
    fast_last = last_phase(sample_levels_fast);
    slow_phase = clear_phase(sample_levels_slow);
    fast_phase = clear_phase(sample_levels_fast);
    levels_good = levels_ok(sample_levels_slow) & levels_ok(sample_levels_fast);
    slow_edges = ring_edges(sample_levels_slow, sample_slow[5*slow_phase +: 5], cleared_slow);
    fast_edges = ring_edges(sample_levels_fast, sample_fast[5*fast_phase +: 5], cleared_fast);
    fast_since = 5'(base) + 5'(mod3(4'(fast_last) + 4'd6 - 4'(row) - 4'(mod3(base))));
    extra = mod3(4'(slow_last) + 4'd9 - 4'(column) - 4'(mod3(fast_since[3:0])));
    since_ok = extra != 2'd2;
    slow_since = fast_since + 5'(extra);
    slow_catch = $signed(9'(slow_edges)) - $signed(9'(slow_since));
    fast_catch = $signed(9'(fast_edges)) - $signed(9'(fast_since));
  end

  logic              reading_ok, too_far;
  logic [6:0]        slow_run, fast_run;
  logic signed [15:0] magnitude, signed_error;
  always_comb begin
    reading_ok = ~sample_restart & sample_enable & sample_done & catch_ok & levels_good & since_ok;
    slow_run = mod96(10'(slow_catch) - 10'(previous_slow));
    fast_run = mod96(10'(fast_catch) - 10'(previous_fast));
    too_far = slow_run > 7'(MaxEdges) || fast_run > 7'(MaxEdges);
    magnitude = 16'(K) * $signed(16'(slow_run)) - 16'(K - 1) * $signed(16'(fast_run));
    signed_error = sample_sign ? magnitude : -magnitude;
    valid = reading_ok & have_previous & ~too_far;
    if (!valid)
      e = 12'sd0;
    else if (signed_error > 16'sd2047)
      e = 12'sd2047;
    else if (signed_error < -16'sd2047)
      e = -12'sd2047;
    else
      e = signed_error[11:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      have_previous <= 1'b0;
      previous_slow <= '0;
      previous_fast <= '0;
      cleared_slow  <= 2'd2;
      cleared_fast  <= 2'd2;
    end else begin
      have_previous <= reading_ok & ~(have_previous & too_far);
      previous_slow <= slow_catch;
      previous_fast <= fast_catch;
      if (sample_restart) begin
        cleared_slow <= levels_ok(sample_levels_slow) ? last_phase(sample_levels_slow) : 2'd2;
        cleared_fast <= levels_ok(sample_levels_fast) ? last_phase(sample_levels_fast) : 2'd2;
      end
    end
  end

endmodule
