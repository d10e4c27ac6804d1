`timescale 1ns / 1ps

module mc (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       det,
    input  logic       dvs,
    input  logic       cmp,
    input  logic [5:0] ton,
    output logic [5:0] code,
    output logic       ready,
    output logic [1:0] mode
);

  localparam logic [1:0] WAKE = 2'd0;
  localparam logic [1:0] PFM = 2'd1;
  localparam logic [1:0] TRANSIENT = 2'd2;
  localparam logic [1:0] TRACKING = 2'd3;

  logic [1:0] det_sync;
  logic [1:0] dvs_sync;
  logic [1:0] cmp_sync;
  logic [1:0] state;
  logic       half;

  // two-stage synchronisers on CLK32K
  // cmp resets to 1 (rail below target) so wake never ends before a decision
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      det_sync <= 2'b00;
      dvs_sync <= 2'b00;
      cmp_sync <= 2'b11;
    end else begin
      det_sync <= {det_sync[0], det};
      dvs_sync <= {dvs_sync[0], dvs};
      cmp_sync <= {cmp_sync[0], cmp};
    end
  end

  // mode sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAKE;
      ready <= 1'b0;
    end else begin
      case (state)
        WAKE: begin
          if (!cmp_sync[1]) begin
            state <= PFM;
            ready <= 1'b1;
          end
        end
        PFM: begin
          if (dvs_sync[1]) state <= TRACKING;
          else if (det_sync[1]) state <= TRANSIENT;
        end
        TRANSIENT: begin
          if (dvs_sync[1]) state <= TRACKING;
          else if (!det_sync[1] && !cmp_sync[1]) state <= PFM;
        end
        default: begin
          if (!dvs_sync[1]) state <= det_sync[1] ? TRANSIENT : PFM;
        end
      endcase
    end
  end

  // half on-time in wake and while DVS is high; the pin acts without a clock.
  // from the second clock edge after DVS rises the detector restores full pulses,
  // so a heavy load is still served while the rail tracks
  assign half = (state == WAKE) || (dvs && !(dvs_sync[1] && det));
  assign code = half ? {1'b0, ton[5:1]} : ton;
  assign mode = state;

endmodule
