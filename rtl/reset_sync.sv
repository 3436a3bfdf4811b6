module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic reset_n
);
  logic first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {reset_n, first} <= 2'b00;
    else
      {reset_n, first} <= {first, 1'b1};
endmodule
