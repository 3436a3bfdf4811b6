`timescale 1fs/1fs

module tdc_model_cosim #(
  parameter real         STEP = 15000.0,
  parameter real         LATENCY = 2280000.0,
  parameter real         RESIDUE = 0.5,
  parameter bit          PRESET_START = 1'b0,
  parameter logic [4:0]  PRESET_COARSE = 5'd16,
  parameter logic [4:0]  PRESET_MEDIUM = 5'd16,
  parameter logic [11:0] PRESET_FINE = 12'd2048,
  parameter logic [9:0]  ALPHA = 10'd146,
  parameter logic [11:0] RHO = 12'd116,
  parameter logic [9:0]  ALPHA_ACQUIRE = 10'd260,
  parameter logic [11:0] RHO_ACQUIRE = 12'd367,
  parameter logic [11:0] MEDIUM_STEP = 12'd1067,
  parameter logic [5:0]  TRIM_SLOW = 6'd32,
  parameter logic [7:0]  TRIM_FAST = 8'd128
) (
  input  [31:0] control,
  input  [31:0] laps,
  output [31:0] fine_low,
  output [31:0] fine_high,
  output [31:0] banks,
  output [31:0] status
);
  // node p of a pll_cosim port is bit 31 - p: ref_clk, fb_clk and done are control nodes 0, 1
  // and 4, tdc_en is bank node 12, and the decoded code rides on lap nodes 0 to 11
  wire [12:0] tdc_out;
  wire [31:0] model_laps;

  tdc_model #(.STEP(STEP), .LATENCY(LATENCY), .RESIDUE(RESIDUE)) tdc (
    .in  ({control[31], control[30], banks[19]}),
    .out (tdc_out)
  );

  genvar p;
  generate
    for (p = 0; p < 32; p = p + 1) begin : lap_nodes
      if (p < 12) begin : code
        assign model_laps[31 - p] = tdc_out[p];
      end else begin : unused
        assign model_laps[31 - p] = 1'b0;
      end
    end
  endgenerate

  pll_cosim #(
    .PRESET_START  (PRESET_START),
    .TDC_DECODED   (1'b1),
    .PRESET_COARSE (PRESET_COARSE),
    .PRESET_MEDIUM (PRESET_MEDIUM),
    .PRESET_FINE   (PRESET_FINE),
    .ALPHA         (ALPHA),
    .RHO           (RHO),
    .ALPHA_ACQUIRE (ALPHA_ACQUIRE),
    .RHO_ACQUIRE   (RHO_ACQUIRE),
    .MEDIUM_STEP   (MEDIUM_STEP),
    .TRIM_SLOW     (TRIM_SLOW),
    .TRIM_FAST     (TRIM_FAST)
  ) logic_ (
    .control   ({control[31:28], tdc_out[12], control[26:0]}),
    .laps      (model_laps),
    .fine_low  (fine_low),
    .fine_high (fine_high),
    .banks     (banks),
    .status    (status)
  );
endmodule
