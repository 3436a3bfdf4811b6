module tdc_decode #(
  parameter int K = 12
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               done,
  input  logic               sign,
  input  logic [8:0]         plane,
  input  logic [11:0]        lap_slow,
  input  logic [11:0]        lap_fast,
  output logic signed [11:0] e,
  output logic               valid
);

  localparam int MaxLaps = 63;

  logic        sample_enable, sample_done, sample_sign;
  logic [8:0]  sample_plane;
  logic [11:0] sample_slow, sample_fast;

  logic        have_previous;
  logic [11:0] previous_slow, previous_fast;
  logic [1:0]  previous_row, previous_column;

  // the conversion has ended by the falling edge, so readings are sampled there and e is
  // ready for the rising edge; the previous reading is kept on the rising edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_enable <= 1'b0;
      sample_done   <= 1'b0;
      sample_sign   <= 1'b0;
      sample_plane  <= '0;
      sample_slow   <= '0;
      sample_fast   <= '0;
    end else begin
      sample_enable <= enable;
      sample_done   <= done;
      sample_sign   <= sign;
      sample_plane  <= plane;
      sample_slow   <= lap_slow;
      sample_fast   <= lap_fast;
    end
  end

  function automatic logic one_hot3(input logic [2:0] bits);
    return (bits[0] ^ bits[1] ^ bits[2]) & ~(bits[0] & bits[1] & bits[2]);
  endfunction

  // leading column of each fast row
  logic [2:0] lead [3];
  logic [2:0] row_ok;
  always_comb begin
    for (int i = 0; i < 3; i++) begin
      for (int m = 0; m < 3; m++)
        lead[i][m] = sample_plane[3*i + m] & ~sample_plane[3*i + (m + 1) % 3];
      row_ok[i] = one_hot3(lead[i]);
    end
  end

  // catch: two consecutive rows in one slow window
  logic [2:0] shared;
  logic       plane_ok;
  logic [1:0] row, column;
  always_comb begin
    row = 2'd0;
    column = 2'd0;
    for (int i = 0; i < 3; i++)
      shared[i] = row_ok[i] & row_ok[(i + 2) % 3] & (lead[i] == lead[(i + 2) % 3]);
    plane_ok = &row_ok & one_hot3(shared);
    for (int i = 0; i < 3; i++)
      if (shared[i]) begin
        row = 2'(i);
        column = lead[i][0] ? 2'd0 : lead[i][1] ? 2'd1 : 2'd2;
      end
  end

  // edge offsets within a lap, as (column + 2) % 3 - 2 and (row + 1) % 3 - 1
  function automatic logic signed [15:0] slow_offset(input logic [1:0] c);
    return c == 2'd0 ? 16'sd0 : c == 2'd1 ? -16'sd2 : -16'sd1;
  endfunction

  function automatic logic signed [15:0] fast_offset(input logic [1:0] r);
    return r == 2'd0 ? 16'sd0 : r == 2'd1 ? 16'sd1 : -16'sd1;
  endfunction

  logic [11:0]        laps_slow, laps_fast;
  logic signed [15:0] slow_edges, fast_edges, magnitude, signed_error;
  always_comb begin
    laps_slow = sample_slow - previous_slow;
    laps_fast = sample_fast - previous_fast;
    slow_edges = 16'sd3 * $signed({4'd0, laps_slow}) + slow_offset(column) - slow_offset(previous_column);
    fast_edges = 16'sd3 * $signed({4'd0, laps_fast}) + fast_offset(row) - fast_offset(previous_row);
    magnitude = 16'(K) * slow_edges - 16'(K - 1) * fast_edges;
    signed_error = sample_sign ? magnitude : -magnitude;
    valid = sample_enable & sample_done & plane_ok & have_previous
          & (laps_slow <= 12'(MaxLaps)) & (laps_fast <= 12'(MaxLaps));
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
      have_previous   <= 1'b0;
      previous_slow   <= '0;
      previous_fast   <= '0;
      previous_row    <= '0;
      previous_column <= '0;
    end else begin
      have_previous   <= sample_enable & sample_done & plane_ok;
      previous_slow   <= sample_slow;
      previous_fast   <= sample_fast;
      previous_row    <= row;
      previous_column <= column;
    end
  end

endmodule
