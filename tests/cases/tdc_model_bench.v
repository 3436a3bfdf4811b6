`timescale 1fs/1fs
module tdc_model_bench;
  reg ref_clk = 0, fb_clk = 0, tdc_en = 1;
  wire [12:0] out;
  real interval;
  integer i, sum, low, high;

  tdc_model #(.STEP(15000.0), .RESIDUE(0.0)) dut(.in({ref_clk, fb_clk, tdc_en}), .out(out));

  task cycle(input real offset);
    begin
      if (offset >= 0) begin
        #(1000000) ref_clk = 1; #(offset) fb_clk = 1;
      end else begin
        #(1000000) fb_clk = 1; #(-offset) ref_clk = 1;
      end
      #(5000000) ref_clk = 0; fb_clk = 0;
      #(4000000 - (offset >= 0 ? offset : -offset));
    end
  endtask

  initial begin
    if (!$value$plusargs("interval=%f", interval)) $fatal(1, "no interval");
    sum = 0; low = 1 << 30; high = -(1 << 30);
    for (i = 0; i < 200; i = i + 1) begin
      cycle(interval);
      if (!out[12]) $fatal(1, "no done");
      sum = sum + $signed(out[11:0]);
      if ($signed(out[11:0]) < low) low = $signed(out[11:0]);
      if ($signed(out[11:0]) > high) high = $signed(out[11:0]);
    end
    $display("sum %0d low %0d high %0d", sum, low, high);
    $finish;
  end
endmodule
