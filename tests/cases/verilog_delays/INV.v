// ----------------------------------------------------------------------
// INV.v   Inverter model of the specify delay tests
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module INV (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
