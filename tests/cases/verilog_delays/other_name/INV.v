// ----------------------------------------------------------------------
// INV.v   Inverter file whose module has another name
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module INVX (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
