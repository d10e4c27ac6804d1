`timescale 1ns / 1ps

module mc (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       det,
    input  logic       dvs,
    input  logic       cmp,
    input  logic       wake,
    input  logic       full,
    input  logic       half,
    input  logic [5:0] ton,
    output logic [5:0] code,
    output logic [1:0] mode
);

  localparam logic [1:0] WAKE = 2'd0;
  localparam logic [1:0] PFM = 2'd1;
  localparam logic [1:0] TRANSIENT = 2'd2;
  localparam logic [1:0] TRACKING = 2'd3;

  logic [1:0] det_sync;
  logic [1:0] dvs_sync;
  logic [1:0] cmp_sync;
  logic [1:0] wake_sync;
  logic [1:0] state;

  // two-stage synchronisers on CLK32K
  // wake and cmp reset to 1, as the pulse path's latch and a rail below target
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      det_sync  <= 2'b00;
      dvs_sync  <= 2'b00;
      cmp_sync  <= 2'b11;
      wake_sync <= 2'b11;
    end else begin
      det_sync  <= {det_sync[0], det};
      dvs_sync  <= {dvs_sync[0], dvs};
      cmp_sync  <= {cmp_sync[0], cmp};
      wake_sync <= {wake_sync[0], wake};
    end
  end

  // mode sequence, for status only
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAKE;
    end else begin
      case (state)
        WAKE: begin
          if (!wake_sync[1]) state <= PFM;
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

  // the on-time follows the wake latch, DVS and the band comparisons with no clock,
  // so the code never waits for CLK32K. While DVS is high each pulse takes its code
  // from the decision it follows: the full code only below the full threshold, the
  // half code below the half threshold, and a quarter code nearest the reference.
  always_comb begin
    if (wake) code = {1'b0, ton[5:1]};
    else if (dvs && !full) code = half ? {1'b0, ton[5:1]} : {2'b00, ton[5:2]};
    else code = ton;
  end
  // the status leaves wake with the latch itself, ahead of the synchronised state
  assign mode = (state == WAKE && !wake) ? PFM : state;

endmodule
