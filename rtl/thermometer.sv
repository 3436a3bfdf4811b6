module thermometer #(
  parameter int WIDTH = 6
) (
  input  logic [WIDTH-1:0]      code,
  output logic [2**WIDTH-1:0]   lines
);
  // line i is set for i <= code, so code 0 keeps one unit on and the top code sets every line
  always_comb
    for (int i = 0; i < 2**WIDTH; i++)
      lines[i] = i <= code;
endmodule
