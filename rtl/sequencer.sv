module sequencer #(
  parameter bit PRESET_START = 1'b0,
  parameter bit PIPELINE = 1'b0,
  parameter int START_CYCLES = 100,
  parameter int ACQUIRE_CYCLES = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic conversion,
  input  logic final_target,
  input  logic lock,
  output logic dco_request,
  output logic tdc_request,
  output logic divider_rst_n,
  output logic load,
  output logic run,
  output logic capture,
  output logic walk,
  output logic acquire,
  output logic handover,
  output logic [2:0] state_code
);
  typedef enum logic [2:0] {
    OFF     = 3'd0,
    START   = 3'd1,
    RESTART = 3'd2,
    SETTLE  = 3'd3,
    CAPTURE = 3'd4,
    ACQUIRE = 3'd5,
    TRACK   = 3'd6
  } state_t;

  state_t state;
  logic [7:0] count;

  assign state_code = state;
  assign load = state == OFF || state == START || state == RESTART || state == SETTLE
             || (state == CAPTURE && !capture);
  assign run = state == ACQUIRE || state == TRACK;
  assign capture = state == CAPTURE && conversion;
  assign walk = state == ACQUIRE;
  assign acquire = state == ACQUIRE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= PRESET_START ? TRACK : OFF;
      count <= '0;
      dco_request <= PRESET_START;
      tdc_request <= PRESET_START;
      divider_rst_n <= PRESET_START;
      handover <= 1'b0;
    end else begin
      count <= count + 8'd1;
      case (state)
        OFF: begin
          state <= START;
          count <= '0;
          dco_request <= 1'b1;
        end

        // the divider runs as soon as the DCO does, so fb_clk exists for the watchdog
        START: begin
          if (count == 8'd16)
            divider_rst_n <= 1'b1;
          if (count == 8'(START_CYCLES - 1)) begin
            state <= RESTART;
            count <= '0;
            divider_rst_n <= 1'b0;
            tdc_request <= 1'b0;
          end
        end

        // The divider is released on a reference edge and the TDC half a cycle later,
        // after the divider's first edge. Conversions sampled before CAPTURE are skipped.
        RESTART:
          if (count == 8'd1) begin
            state <= SETTLE;
            count <= '0;
            divider_rst_n <= 1'b1;
            tdc_request <= 1'b1;
          end

        SETTLE:
          if (count == 8'(PIPELINE))
            state <= CAPTURE;

        CAPTURE:
          if (conversion) begin
            state <= ACQUIRE;
            count <= '0;
          end

        ACQUIRE: begin
          if (!final_target)
            count <= '0;
          else if (count == 8'(ACQUIRE_CYCLES - 1))
            state <= TRACK;
        end

        TRACK:
          if (lock)
            handover <= 1'b1;

        default:
          state <= OFF;
      endcase
    end
endmodule
