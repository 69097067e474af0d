// ----------------------------------------------------------------------
// FILLBB.v   Verilog model of the row fill
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module FILLBB ();
endmodule
`endcelldefine
