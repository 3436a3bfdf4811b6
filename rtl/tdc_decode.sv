module tdc_decode #(
  parameter int K = 12,
  parameter int FREEZE_EDGES = 5
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               done,
  input  logic               sign,
  input  logic [8:0]         catch,
  input  logic [2:0]         phase_slow,
  input  logic [2:0]         phase_fast,
  input  logic [11:0]        lap_slow,
  input  logic [11:0]        lap_fast,
  output logic signed [11:0] e,
  output logic               valid
);

  // laps a ring can run between two catches, with margin; model/tdc_code.py gives the budget
  localparam int MaxLaps = 20;
  // only the low bits of the lap counts, which settle first; the upper bits serve the trim
  localparam int LapBits = 5;
  localparam logic [1:0] FreezeBack = 2'((3 - FREEZE_EDGES % 3) % 3);

  logic        sample_enable, sample_done, sample_sign;
  logic [8:0]  sample_catch;
  logic [2:0]  sample_phase_slow, sample_phase_fast;
  logic [11:0] sample_slow, sample_fast;

  logic              have_previous;
  logic [LapBits-1:0] previous_slow, previous_fast;
  logic signed [3:0] previous_slow_offset, previous_fast_offset;

  // the conversion has ended by the falling edge, so readings are sampled there and e is
  // ready for the rising edge; the previous reading is kept on the rising edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_enable     <= 1'b0;
      sample_done       <= 1'b0;
      sample_sign       <= 1'b0;
      sample_catch      <= '0;
      sample_phase_slow <= '0;
      sample_phase_fast <= '0;
      sample_slow       <= '0;
      sample_fast       <= '0;
    end else begin
      sample_enable     <= enable;
      sample_done       <= done;
      sample_sign       <= sign;
      sample_catch      <= catch;
      sample_phase_slow <= phase_slow;
      sample_phase_fast <= phase_fast;
      sample_slow       <= lap_slow;
      sample_fast       <= lap_fast;
    end
  end

  function automatic logic [1:0] mod3(input logic [3:0] x);
    case (x)
      4'd0, 4'd3, 4'd6, 4'd9, 4'd12, 4'd15: return 2'd0;
      4'd1, 4'd4, 4'd7, 4'd10, 4'd13:       return 2'd1;
      default:                              return 2'd2;
    endcase
  endfunction

  function automatic logic one_hot3(input logic [2:0] bits);
    return (bits[0] ^ bits[1] ^ bits[2]) & ~(bits[0] & bits[1] & bits[2]);
  endfunction

  // catch latch, alone or followed by the one a row and a column on
  logic       catch_ok;
  logic [1:0] row, column;
  always_comb begin
    logic [8:0] first, pair;
    catch_ok = 1'b0;
    row = 2'd0;
    column = 2'd0;
    for (int r = 0; r < 3; r++)
      for (int m = 0; m < 3; m++) begin
        first = 9'd1 << (3*r + m);
        pair = first | 9'd1 << (3*((r + 1) % 3) + (m + 1) % 3);
        if (sample_catch == first || sample_catch == pair) begin
          catch_ok = 1'b1;
          row = 2'(r);
          column = 2'(m);
        end
      end
  end

  // last risen phase of each frozen ring
  logic [2:0] slow_lead, fast_lead;
  logic       phases_ok;
  logic [1:0] slow_phase, fast_phase;
  always_comb begin
    slow_lead = sample_phase_slow & ~{sample_phase_slow[0], sample_phase_slow[2:1]};
    fast_lead = sample_phase_fast & ~{sample_phase_fast[0], sample_phase_fast[2:1]};
    phases_ok = one_hot3(slow_lead) & one_hot3(fast_lead);
    slow_phase = {slow_lead[2], slow_lead[1]};
    fast_phase = {fast_lead[2], fast_lead[1]};
  end

  // Edges from the catch to the freeze, less FREEZE_EDGES. The slow count starts at the edge that
  // opened the catch window, so the slow ring makes as many edges as the fast ring or one more.
  logic              slow_ok;
  logic [1:0]        fast_extra, slow_extra;
  logic signed [3:0] slow_offset, fast_offset;
  always_comb begin
    fast_extra = mod3(4'(fast_phase) + 4'd3 - 4'(row) + 4'(FreezeBack));
    slow_extra = mod3(4'(slow_phase) + 4'd6 - 4'(column) - 4'(fast_extra) + 4'(FreezeBack));
    slow_ok = slow_extra != 2'd2;
    slow_offset = $signed({2'b00, slow_phase}) - $signed({2'b00, fast_extra})
                - $signed({3'b000, slow_extra[0]});
    fast_offset = $signed({2'b00, fast_phase}) - $signed({2'b00, fast_extra});
  end

  logic               reading_ok;
  logic [LapBits-1:0] laps_slow, laps_fast;
  logic signed [15:0] slow_edges, fast_edges, magnitude, signed_error;
  always_comb begin
    reading_ok = sample_enable & sample_done & catch_ok & phases_ok & slow_ok;
    laps_slow = sample_slow[LapBits-1:0] - previous_slow;
    laps_fast = sample_fast[LapBits-1:0] - previous_fast;
    slow_edges = 16'sd3 * $signed(16'(laps_slow)) + 16'(slow_offset) - 16'(previous_slow_offset);
    fast_edges = 16'sd3 * $signed(16'(laps_fast)) + 16'(fast_offset) - 16'(previous_fast_offset);
    magnitude = 16'(K) * slow_edges - 16'(K - 1) * fast_edges;
    signed_error = sample_sign ? magnitude : -magnitude;
    valid = reading_ok & have_previous
          & (laps_slow <= LapBits'(MaxLaps)) & (laps_fast <= LapBits'(MaxLaps));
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
      have_previous        <= 1'b0;
      previous_slow        <= '0;
      previous_fast        <= '0;
      previous_slow_offset <= '0;
      previous_fast_offset <= '0;
    end else begin
      have_previous        <= reading_ok;
      previous_slow        <= sample_slow[LapBits-1:0];
      previous_fast        <= sample_fast[LapBits-1:0];
      previous_slow_offset <= slow_offset;
      previous_fast_offset <= fast_offset;
    end
  end

endmodule
