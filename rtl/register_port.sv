module register_port (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_req,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic       reg_ack,
  output logic [7:0] reg_rdata,
  input  logic [7:0] status,
  input  logic [4:0] coarse_code,
  input  logic [4:0] medium_code,
  input  logic [5:0] fine_integer,
  output logic [1:0] divide_select
);
  // address, data and write enable are static while the request toggles
  logic [2:0] request;
  logic       access;

  assign access = request[2] != request[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request <= '0;
      reg_ack <= 1'b0;
      reg_rdata <= '0;
      divide_select <= '0;
    end else begin
      request <= {request[1:0], reg_req};
      if (access) begin
        if (reg_we && reg_addr == 4'h4)
          divide_select <= reg_wdata[1:0];
        case (reg_addr)
          4'h0: reg_rdata <= status;
          4'h1: reg_rdata <= {3'd0, coarse_code};
          4'h2: reg_rdata <= {3'd0, medium_code};
          4'h3: reg_rdata <= {2'd0, fine_integer};
          4'h4: reg_rdata <= {6'd0, reg_we ? reg_wdata[1:0] : divide_select};
          default: reg_rdata <= '0;
        endcase
        reg_ack <= ~reg_ack;
      end
    end
endmodule
