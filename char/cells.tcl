# ----------------------------------------------------------------------
# cells.tcl   Pins, arcs and input sequences of each characterised cell
# ----------------------------------------------------------------------

# Each arc is NAME {related PIN output PIN edge rise|fall when EXPR
# states {STATE ...}}.  A state is the list of input vectors, one
# level per input in the cell's input order, that the cell steps
# through from power-up before the related pin toggles.  An arc with
# several states is characterised in the slowest of them.

namespace eval cells {
    variable table [dict create]
}

proc cells::define {name body} {
    variable table
    dict set table $name $body
}

# ----------------------------------------------------------------------
# Static cells
# ----------------------------------------------------------------------

foreach name {INVBB_1 INVBB_4 sg13g2_inv_1} {
    cells::define $name {
        ports    {A Y}
        inputs   {A}
        outputs  {Y}
        supplies {VDD VSS VBN}
        function {Y !A}
        arcs {
            A.Y.fall {related A output Y edge fall when "" states {{0}}}
            A.Y.rise {related A output Y edge rise when "" states {{0 1}}}
        }
    }
}

# The kit's inverter has no VBN; its NMOS body is the substrate.
dict set cells::table sg13g2_inv_1 ports    {Y A}
dict set cells::table sg13g2_inv_1 supplies {VDD VSS}

cells::define TIEBB {
    ports    {HI LO}
    inputs   {}
    outputs  {HI LO}
    supplies {VDD VSS VBN}
    function {HI 1 LO 0}
    arcs {
        leakage {states {{{}}}}
    }
}

# ----------------------------------------------------------------------
# D4XOR2
# ----------------------------------------------------------------------

# Inputs A_H A_L B_H B_L.  The B rails precharge and evaluate the cell;
# A rails rise only, and the B rails rise and return to null.
cells::define D4XOR2 {
    ports    {A_H A_L B_H B_L Y_H Y_L}
    inputs   {A_H A_L B_H B_L}
    outputs  {Y_H Y_L}
    supplies {VDD VSS VBN}
    function {Y_H (A_H&B_L)|(A_L&B_H) Y_L (A_H&B_H)|(A_L&B_L)}
    arcs {
        A_H.Y_H.rise {related A_H output Y_H edge rise when B_L states {{0000 0001}}}
        A_H.Y_L.rise {related A_H output Y_L edge rise when B_H states {{0000 0010}}}
        A_L.Y_H.rise {related A_L output Y_H edge rise when B_H states {{0000 0010}}}
        A_L.Y_L.rise {related A_L output Y_L edge rise when B_L states {{0000 0001}}}
        B_H.Y_H.rise {related B_H output Y_H edge rise when A_L states {{0000 0100}}}
        B_H.Y_H.fall {related B_H output Y_H edge fall when A_L states {{0000 0100 0110}}}
        B_H.Y_L.rise {related B_H output Y_L edge rise when A_H states {{0000 1000}}}
        B_H.Y_L.fall {related B_H output Y_L edge fall when A_H states {{0000 1000 1010}}}
        B_L.Y_H.rise {related B_L output Y_H edge rise when A_H states {{0000 1000}}}
        B_L.Y_H.fall {related B_L output Y_H edge fall when A_H states {{0000 1000 1001}}}
        B_L.Y_L.rise {related B_L output Y_L edge rise when A_L states {{0000 0100}}}
        B_L.Y_L.fall {related B_L output Y_L edge fall when A_L states {{0000 0100 0101}}}
    }
}

# ----------------------------------------------------------------------
# DRXOR2_CK
# ----------------------------------------------------------------------

# Inputs CK A_H A_L B_H B_L.  CK raises and precharges both outputs in
# either valid input state; a data rail raises an output while CK is
# high, with the other pair valid before or after CK rose.
cells::define DRXOR2_CK {
    ports    {CK A_H A_L B_H B_L Y_H Y_L}
    inputs   {CK A_H A_L B_H B_L}
    outputs  {Y_H Y_L}
    supplies {VDD VSS VBN}
    function {Y_H CK&((A_H&B_L)|(A_L&B_H)) Y_L CK&((A_H&B_H)|(A_L&B_L))}
    arcs {
        CK.Y_H.rise {related CK output Y_H edge rise when (A_H&B_L)|(A_L&B_H)
                     states {{00000 01001} {00000 00110}}}
        CK.Y_H.fall {related CK output Y_H edge fall when (A_H&B_L)|(A_L&B_H)
                     states {{00000 01001 11001} {00000 00110 10110}}}
        CK.Y_L.rise {related CK output Y_L edge rise when (A_H&B_H)|(A_L&B_L)
                     states {{00000 01010} {00000 00101}}}
        CK.Y_L.fall {related CK output Y_L edge fall when (A_H&B_H)|(A_L&B_L)
                     states {{00000 01010 11010} {00000 00101 10101}}}
        A_H.Y_H.rise {related A_H output Y_H edge rise when CK&B_L
                      states {{00000 10000 10001} {00000 00001 10001}}}
        A_H.Y_L.rise {related A_H output Y_L edge rise when CK&B_H
                      states {{00000 10000 10010} {00000 00010 10010}}}
        A_L.Y_H.rise {related A_L output Y_H edge rise when CK&B_H
                      states {{00000 10000 10010} {00000 00010 10010}}}
        A_L.Y_L.rise {related A_L output Y_L edge rise when CK&B_L
                      states {{00000 10000 10001} {00000 00001 10001}}}
        B_H.Y_H.rise {related B_H output Y_H edge rise when CK&A_L
                      states {{00000 10000 10100} {00000 00100 10100}}}
        B_H.Y_L.rise {related B_H output Y_L edge rise when CK&A_H
                      states {{00000 10000 11000} {00000 01000 11000}}}
        B_L.Y_H.rise {related B_L output Y_H edge rise when CK&A_H
                      states {{00000 10000 11000} {00000 01000 11000}}}
        B_L.Y_L.rise {related B_L output Y_L edge rise when CK&A_L
                      states {{00000 10000 10100} {00000 00100 10100}}}
    }
}
