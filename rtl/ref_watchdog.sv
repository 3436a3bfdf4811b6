module ref_watchdog (
  input  logic fb_clk,
  input  logic ref_clk,
  input  logic rst_n,
  input  logic reset_n,
  output logic lor
);
  // each counter is cleared asynchronously by one level of the reference, so a
  // running reference keeps both below two fb_clk edges
  logic [1:0] while_low, while_high;
  logic clear_low_n, clear_high_n;

  assign clear_low_n = rst_n & ~ref_clk;
  assign clear_high_n = rst_n & ref_clk;
  // both counters have seen a clear by the time the synchronised reset ends
  assign lor = reset_n & (while_low[1] | while_high[1]);

  always_ff @(posedge fb_clk or negedge clear_low_n)
    if (!clear_low_n)
      while_low <= '0;
    else if (!while_low[1])
      while_low <= while_low + 2'd1;

  always_ff @(posedge fb_clk or negedge clear_high_n)
    if (!clear_high_n)
      while_high <= '0;
    else if (!while_high[1])
      while_high <= while_high + 2'd1;
endmodule
