module fine_dither (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] fraction,
  output logic       dither
);
  logic [5:0] residue;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      residue <= '0;
      dither <= 1'b0;
    end else
      {dither, residue} <= {1'b0, residue} + {1'b0, fraction};
endmodule
