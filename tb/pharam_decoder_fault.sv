// pharam with two addresses on one row

`timescale 1ns / 1ps

module pharam_decoder_fault (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic        PD,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        remap,
    input  logic [3:0]  remap_from,
    input  logic [3:0]  remap_to
);

  logic [3:0] row;

  // send one address to the row of another
  assign row = (remap && A == remap_from) ? remap_to : A;

  pharam macro (.CLK(CLK), .CE(CE), .WE(WE), .PD(PD), .A(row), .D(D), .Q(Q));

endmodule
