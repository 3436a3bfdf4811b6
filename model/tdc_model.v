`timescale 1fs/1fs

module tdc_model #(
  parameter real STEP = 15000.0,
  parameter real LATENCY = 2280000.0,
  parameter real RESIDUE = 0.5
) (
  input  [0:2]  in,
  output [0:12] out
);
  wire ref_clk = in[0];
  wire fb_clk = in[1];
  wire tdc_en = in[2];

  reg done = 0;
  reg signed [11:0] code = 0;
  assign out = {done, code};

  reg busy = 0;
  reg reference_first = 0;
  real first_time, total, residue;
  integer quantised;

  initial residue = RESIDUE;

  task open(input from_reference);
    begin
      busy = 1;
      reference_first = from_reference;
      first_time = $realtime;
      done <= 0;
    end
  endtask

  // the rings keep their phase between conversions, so the residue carries over, and the
  // conversion ends LATENCY plus the interval after the later edge
  task close;
    begin
      busy = 0;
      total = (reference_first ? 1.0 : -1.0) * ($realtime - first_time) / STEP + residue;
      quantised = $floor(total);
      residue = total - quantised;
      fork
        finish(quantised, LATENCY + $realtime - first_time);
      join_none
    end
  endtask

  task automatic finish(input integer value, input real wait_time);
    begin
      #(wait_time);
      code <= value[11:0];
      done <= 1;
    end
  endtask

  always @(posedge ref_clk)
    if (tdc_en)
      if (!busy) open(1);
      else if (!reference_first) close;

  always @(posedge fb_clk)
    if (tdc_en)
      if (!busy) open(0);
      else if (reference_first) close;

  always @(negedge tdc_en) begin
    busy = 0;
    done <= 0;
  end
endmodule
