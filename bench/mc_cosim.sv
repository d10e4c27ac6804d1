`timescale 1ns / 1ps

// d_cosim passes one scalar a port, and delivers an input only when it changes,
// so a reset held low from time zero never reaches the flops: a start-up pulse stands in
module mc_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic det,
    input  logic dvs,
    input  logic cmp,
    input  logic wake,
    input  logic full,
    input  logic half,
    input  logic ton5,
    input  logic ton4,
    input  logic ton3,
    input  logic ton2,
    input  logic ton1,
    input  logic ton0,
    output logic code5,
    output logic code4,
    output logic code3,
    output logic code2,
    output logic code1,
    output logic code0,
    output logic mode1,
    output logic mode0
);

  logic started;

  initial begin
    started = 1'b0;
    #1 started = 1'b1;
  end

  mc core (
      .clk  (clk),
      .rst_n(rst_n & started),
      .det  (det),
      .dvs  (dvs),
      .cmp  (cmp),
      .wake (wake),
      .full (full),
      .half (half),
      .ton  ({ton5, ton4, ton3, ton2, ton1, ton0}),
      .code ({code5, code4, code3, code2, code1, code0}),
      .mode ({mode1, mode0})
  );

endmodule
