// ----------------------------------------------------------------------
// ENDBB.v   Verilog model of the row end cap
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module ENDBB ();
endmodule
`endcelldefine
