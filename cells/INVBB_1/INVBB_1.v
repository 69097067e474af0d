// ----------------------------------------------------------------------
// INVBB_1.v   Verilog model of the 1 x inverter
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module INVBB_1 (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
