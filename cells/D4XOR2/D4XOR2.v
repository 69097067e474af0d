// ----------------------------------------------------------------------
// D4XOR2.v   Verilog model of the dual-rail D4L XOR2
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module D4XOR2 (A_H, A_L, B_H, B_L, Y_H, Y_L);
    input  A_H;
    input  A_L;
    input  B_H;
    input  B_L;
    output Y_H;
    output Y_L;

    // Both outputs are low while either pair is null.
    assign Y_H = (A_H & B_L) | (A_L & B_H);
    assign Y_L = (A_H & B_H) | (A_L & B_L);
endmodule
`endcelldefine
