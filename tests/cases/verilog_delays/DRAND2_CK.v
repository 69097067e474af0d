// ----------------------------------------------------------------------
// DRAND2_CK.v   Dual-rail domino AND2 model of the specify delay tests
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module DRAND2_CK (CK, A_H, A_L, B_H, B_L, Y_H, Y_L);
    input  CK;
    input  A_H;
    input  A_L;
    input  B_H;
    input  B_L;
    output Y_H;
    output Y_L;

    assign Y_H = CK & A_H & B_H;
    assign Y_L = CK & (A_L | B_L);
endmodule
`endcelldefine
