// ----------------------------------------------------------------------
// TAPBB.v   Verilog model of the well tie
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module TAPBB ();
endmodule
`endcelldefine
