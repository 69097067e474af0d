// ----------------------------------------------------------------------
// INV.v   Inverter file without a module
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// module INV (A, Y) stands only in this comment.
