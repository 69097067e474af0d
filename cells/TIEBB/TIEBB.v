// ----------------------------------------------------------------------
// TIEBB.v   Verilog model of the tie cell
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module TIEBB (HI, LO);
    output HI;
    output LO;

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
