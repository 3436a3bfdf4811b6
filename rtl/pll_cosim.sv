`timescale 1ns / 1ps

module pll_cosim #(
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
  input  logic [31:0] control,
  input  logic [31:0] laps,
  output logic [31:0] fine_low,
  output logic [31:0] fine_high,
  output logic [31:0] banks,
  output logic [31:0] status
);
  logic [31:0] control_nodes, lap_nodes;
  logic [31:0] fine_low_nodes, fine_high_nodes, bank_nodes, status_nodes;

  logic [4:0] coarse_code, medium_code;
  logic [63:0] fine;
  logic [5:0] trim_slow;
  logic [7:0] trim_fast;
  logic [1:0] divide_select;
  logic [7:0] reg_rdata;
  logic fine_dither, dco_en, tdc_en, tdc_trim, divider_rst_n, postdiv_rst_n, clock_select;
  logic mux_rst_n, ref_clear, lock, lor, reg_ack;

  // Both d_cosim shims break on ports wider than 32 bits and take the MSB first, and the
  // shim for Verilator sorts ports by width, so every port is 32 bits and node p is bit 31 - p.
  always_comb
    for (int p = 0; p < 32; p++) begin
      control_nodes[p] = control[31 - p];
      lap_nodes[p] = laps[31 - p];
      fine_low[31 - p] = fine_low_nodes[p];
      fine_high[31 - p] = fine_high_nodes[p];
      banks[31 - p] = bank_nodes[p];
      status[31 - p] = status_nodes[p];
    end

  pll_logic #(
    .PRESET_START  (PRESET_START),
    .TDC_DECODED   (TDC_DECODED),
    .PIPELINE      (PIPELINE),
    .PRESET_COARSE (PRESET_COARSE),
    .PRESET_MEDIUM (PRESET_MEDIUM),
    .PRESET_FINE   (PRESET_FINE),
    .ALPHA         (ALPHA),
    .RHO           (RHO),
    .ALPHA_ACQUIRE (ALPHA_ACQUIRE),
    .RHO_ACQUIRE   (RHO_ACQUIRE),
    .MEDIUM_STEP   (MEDIUM_STEP),
    .TRIM_SLOW     (TRIM_SLOW),
    .TRIM_FAST     (TRIM_FAST),
    .FREEZE_EDGES  (FREEZE_EDGES)
  ) logic_core (
    .ref_clk        (control_nodes[0]),
    .fb_clk         (control_nodes[1]),
    .rst_n          (control_nodes[2]),
    .standby        (control_nodes[3]),
    .mux_alive      (control_nodes[29]),
    .tdc_done       (control_nodes[4]),
    .tdc_sign       (control_nodes[5]),
    .tdc_catch      (control_nodes[14:6]),
    .reg_req        (control_nodes[15]),
    .reg_we         (control_nodes[16]),
    .reg_addr       (control_nodes[20:17]),
    .reg_wdata      (control_nodes[28:21]),
    .tdc_lap_slow   (lap_nodes[11:0]),
    .tdc_lap_fast   (lap_nodes[23:12]),
    .tdc_phase_slow (lap_nodes[26:24]),
    .tdc_phase_fast (lap_nodes[29:27]),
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

  assign fine_low_nodes = fine[31:0];
  assign fine_high_nodes = fine[63:32];
  assign bank_nodes = {divide_select, clock_select, divider_rst_n, trim_fast, trim_slow, tdc_trim,
                       tdc_en, dco_en, medium_code, coarse_code, fine_dither};

  // from node 14 on for observation only
  assign status_nodes = {logic_core.state_code, logic_core.final_target, logic_core.run,
                         logic_core.conversion, logic_core.phase, postdiv_rst_n, ref_clear,
                         mux_rst_n, reg_rdata, reg_ack, lor, lock};
endmodule
