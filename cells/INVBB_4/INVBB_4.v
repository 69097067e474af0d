// ----------------------------------------------------------------------
// INVBB_4.v   Verilog model of the 4 x inverter
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module INVBB_4 (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
