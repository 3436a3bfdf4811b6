module medium_tracker #(
  parameter logic [4:0] RESET_CODE = 5'd16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] preset,
  input  logic       run,
  input  logic [5:0] fine_integer,
  output logic [4:0] code,
  output logic       shift,
  output logic       shift_down
);
  logic [8:0] settle;
  logic [5:0] count;
  logic       high, low, side_high, same_side;
  logic       settled;

  assign high = fine_integer >= 6'd48;
  assign low = fine_integer < 6'd16;
  assign settled = settle[8];
  assign same_side = count != 6'd0 && high == side_high;

  // a high fine word means the tank wants more capacitance, so medium goes up
  always_comb begin
    shift = 1'b0;
    shift_down = 1'b0;
    if (run && settled && count == 6'd63 && same_side) begin
      if (high && code != 5'd31) begin
        shift = 1'b1;
        shift_down = 1'b1;
      end else if (low && code != 5'd0)
        shift = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= RESET_CODE;
      settle <= '0;
      count <= '0;
      side_high <= 1'b0;
    end else begin
      if (load)
        code <= preset;
      else if (shift)
        code <= shift_down ? code + 5'd1 : code - 5'd1;

      if (!run)
        settle <= '0;
      else if (!settled)
        settle <= settle + 9'd1;

      side_high <= high;
      if (!run || !(high || low) || shift)
        count <= '0;
      else if (!same_side)
        count <= 6'd1;
      else if (count != 6'd63)
        count <= count + 6'd1;
    end
endmodule
