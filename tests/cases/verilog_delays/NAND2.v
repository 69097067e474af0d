// ----------------------------------------------------------------------
// NAND2.v   NAND2 model of a cell that the Liberty case lacks
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module NAND2 (A, B, Y);
    input  A;
    input  B;
    output Y;

    nand (Y, A, B);
endmodule
`endcelldefine
