module phase_align #(
  // 16 steps in half steps: the reference leads by about 21 steps (320 ps) at tt, where the TDC's
  // first coincidence comes after its catch is armed, and the arbiter is far from its metastable point
  parameter logic signed [12:0] TARGET = 13'sd32,
  parameter bit AT_TARGET = 1'b0
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               capture,
  input  logic               walk,
  input  logic signed [11:0] phase,
  output logic signed [8:0]  error,
  output logic               final_target
);
  // reference and error in half steps, so the walk moves half a step a cycle
  logic signed [12:0] reference;
  logic signed [13:0] difference;

  assign difference = $signed({phase, 1'b0}) - reference;
  // saturated to 9 bits by the top bits alone
  assign error = difference[13:8] == 6'b000000 || difference[13:8] == 6'b111111 ? difference[8:0]
               : difference[13] ? -9'sd255 : 9'sd255;
  assign final_target = reference == TARGET;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reference <= AT_TARGET ? TARGET : 13'sd0;
    else if (capture)
      reference <= {phase, 1'b0};
    else if (walk && reference > TARGET)
      reference <= reference - 13'sd1;
    else if (walk && reference < TARGET)
      reference <= reference + 13'sd1;
endmodule
