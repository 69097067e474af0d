// ----------------------------------------------------------------------
// bench.v   Edges through the generated specify paths in Icarus
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module bench;
    reg  a;
    reg  ck;
    reg  a_h;
    reg  b_h;
    wire y;
    wire y_h;
    wire y_l;

    INV       inverter (.A(a), .Y(y));
    DRAND2_CK domino   (.CK(ck), .A_H(a_h), .A_L(1'b0), .B_H(b_h), .B_L(1'b0),
                        .Y_H(y_h), .Y_L(y_l));

    initial begin
        a   = 1'b1;
        ck  = 1'b0;
        a_h = 1'b1;
        b_h = 1'b1;
        #1 a  = 1'b0;
        #1 a  = 1'b1;
        #1 ck = 1'b1;
        #1 ck = 1'b0;
        #1 $finish;
    end

    always @(y)   $display("Y %b %.4f", y, $realtime);
    always @(y_h) $display("Y_H %b %.4f", y_h, $realtime);
endmodule
