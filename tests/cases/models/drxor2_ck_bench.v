// ----------------------------------------------------------------------
// drxor2_ck_bench.v   Return orders of the DRXOR2_CK model in Icarus
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module drxor2_ck_bench;
    reg  ck;
    reg  a_h;
    reg  a_l;
    reg  b_h;
    reg  b_l;
    wire y_h;
    wire y_l;

    DRXOR2_CK model (.CK(ck), .A_H(a_h), .A_L(a_l), .B_H(b_h), .B_L(b_l),
                     .Y_H(y_h), .Y_L(y_l));

    task show(input [8*32-1:0] label);
        $display("%0s %b%b", label, y_h, y_l);
    endtask

    initial begin
        {ck, a_h, a_l, b_h, b_l} = 5'b00000;
        #1 show("start");

        // inputs valid during precharge
        a_h = 1'b1;
        b_h = 1'b1;
        #1 show("precharge.valid");
        ck = 1'b1;
        #1 show("precharge.evaluated");
        ck = 1'b0;
        #1 show("precharge.null");
        a_h = 1'b0;
        b_h = 1'b0;
        #1;

        // inputs return to null before CK falls
        ck = 1'b1;
        #1 a_h = 1'b1;
        b_l = 1'b1;
        #1 show("inputs_first.evaluated");
        a_h = 1'b0;
        #1 show("inputs_first.a_null");
        b_l = 1'b0;
        #1 show("inputs_first.held");
        ck = 1'b0;
        #1 show("inputs_first.null");

        // A evaluates again to the same value before CK falls
        ck = 1'b1;
        a_l = 1'b1;
        b_l = 1'b1;
        #1 a_l = 1'b0;
        #1 a_l = 1'b1;
        #1 show("same_value.evaluated");
        ck = 1'b0;
        #1 show("same_value.null");
        a_l = 1'b0;
        b_l = 1'b0;
        #1;

        // A evaluates again to the other value before CK falls
        ck = 1'b1;
        a_l = 1'b1;
        b_l = 1'b1;
        #1 a_l = 1'b0;
        #1 a_h = 1'b1;
        #1 show("other_value.evaluated");
        ck = 1'b0;
        #1 show("other_value.null");
        a_h = 1'b0;
        b_l = 1'b0;
        #1;

        // a pair null with CK high, just inside and just past the longest hold
        ck = 1'b1;
        a_h = 1'b1;
        b_l = 1'b1;
        #1 b_l = 1'b0;
        #99.9 show("hold.inside");
        #0.2 show("hold.past");
        ck = 1'b0;
        #1 show("hold.null");
        ck = 1'b1;
        b_h = 1'b1;
        #1 show("hold.next");
        ck = 1'b0;
        a_h = 1'b0;
        b_h = 1'b0;
        #1;

        // two parked spells of 60 ns in separate cycles
        ck = 1'b1;
        a_l = 1'b1;
        b_l = 1'b1;
        #1 a_l = 1'b0;
        #60 ck = 1'b0;
        #1 ck = 1'b1;
        a_l = 1'b1;
        #1 a_l = 1'b0;
        #60 show("hold.two_cycles");
        ck = 1'b0;
        b_l = 1'b0;
        #1;

        // both rails of a pair high
        ck = 1'b1;
        b_h = 1'b1;
        b_l = 1'b1;
        a_l = 1'b1;
        #1 show("illegal.b");
        ck = 1'b0;
        #1 show("illegal.null");
        $finish;
    end
endmodule
