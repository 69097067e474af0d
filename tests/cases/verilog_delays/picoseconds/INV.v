// ----------------------------------------------------------------------
// INV.v   Inverter model in a picosecond time scale
// ----------------------------------------------------------------------

`timescale 1ps / 1ps

`celldefine
module INV (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
