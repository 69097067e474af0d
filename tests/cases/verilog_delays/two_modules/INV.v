// ----------------------------------------------------------------------
// INV.v   Inverter model followed by a second module
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module INV (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule

module BUF (A, Y);
    input  A;
    output Y;

    buf (Y, A);
endmodule
