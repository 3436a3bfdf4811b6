module lock_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              final_target,
  input  logic              update,
  input  logic signed [8:0] error,
  output logic              lock
);
  // error in half steps, window of two steps either side
  logic       in_window;
  logic [4:0] count;
  logic [1:0] misses;

  assign in_window = error >= -9'sd4 && error <= 9'sd4;

  // a conversion that did not decode is no evidence either way, so it neither counts nor misses
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      misses <= '0;
      lock <= 1'b0;
    end else if (!run || !final_target) begin
      count <= '0;
      misses <= '0;
      lock <= 1'b0;
    end else if (!update) begin
    end else if (in_window) begin
      misses <= '0;
      if (count == 5'd31)
        lock <= 1'b1;
      else
        count <= count + 5'd1;
    end else begin
      count <= '0;
      // four readings in a row outside the window drop the flag
      if (misses == 2'd3)
        lock <= 1'b0;
      else
        misses <= misses + 2'd1;
    end
endmodule
