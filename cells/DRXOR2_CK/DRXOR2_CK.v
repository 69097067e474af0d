// ----------------------------------------------------------------------
// DRXOR2_CK.v   Verilog model of the dual-rail domino XOR2
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module DRXOR2_CK (CK, A_H, A_L, B_H, B_L, Y_H, Y_L);
    input  CK;
    input  A_H;
    input  A_L;
    input  B_H;
    input  B_L;
    output Y_H;
    output Y_L;

    // Both outputs are low while CK is low or either pair is null.
    assign Y_H = CK & ((A_H & B_L) | (A_L & B_H));
    assign Y_L = CK & ((A_H & B_H) | (A_L & B_L));
endmodule
`endcelldefine
