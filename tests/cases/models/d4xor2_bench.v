// ----------------------------------------------------------------------
// d4xor2_bench.v   Return orders of the D4XOR2 model in Icarus
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module d4xor2_bench;
    reg  a_h;
    reg  a_l;
    reg  b_h;
    reg  b_l;
    wire y_h;
    wire y_l;

    D4XOR2 model (.A_H(a_h), .A_L(a_l), .B_H(b_h), .B_L(b_l), .Y_H(y_h), .Y_L(y_l));

    task show(input [8*32-1:0] label);
        $display("%0s %b%b", label, y_h, y_l);
    endtask

    initial begin
        {a_h, a_l, b_h, b_l} = 4'b0000;
        #1 show("start");

        // A returns to null first
        a_h = 1'b1;
        #1 b_l = 1'b1;
        #1 show("a_first.evaluated");
        a_h = 1'b0;
        #1 show("a_first.held");
        b_l = 1'b0;
        #1 show("a_first.null");

        // B returns to null first
        a_l = 1'b1;
        #1 b_l = 1'b1;
        #1 show("b_first.evaluated");
        b_l = 1'b0;
        #1 show("b_first.null");
        a_l = 1'b0;
        #1 show("b_first.both_null");

        // B arrives first
        b_h = 1'b1;
        #1 show("b_arrives.waiting");
        a_h = 1'b1;
        #1 show("b_arrives.evaluated");
        a_h = 1'b0;
        b_h = 1'b0;
        #1 show("b_arrives.null");

        // A evaluates again to the same value before B is null
        a_h = 1'b1;
        b_h = 1'b1;
        #1 a_h = 1'b0;
        #1 a_h = 1'b1;
        #1 show("same_value.evaluated");
        a_h = 1'b0;
        b_h = 1'b0;
        #1 show("same_value.null");

        // A evaluates again to the other value before B is null
        a_h = 1'b1;
        b_l = 1'b1;
        #1 a_h = 1'b0;
        #1 a_l = 1'b1;
        #1 show("other_value.evaluated");
        a_l = 1'b0;
        b_l = 1'b0;
        #1 show("other_value.null");

        // A null with B valid, just inside and just past the longest gap
        a_h = 1'b1;
        b_l = 1'b1;
        #1 a_h = 1'b0;
        #99.9 show("gap.inside");
        #0.2 show("gap.past");
        b_l = 1'b0;
        #1 show("gap.null");
        a_h = 1'b1;
        b_h = 1'b1;
        #1 show("gap.next");
        a_h = 1'b0;
        b_h = 1'b0;
        #1;

        // two parked spells of 60 ns in separate cycles
        a_l = 1'b1;
        b_l = 1'b1;
        #1 a_l = 1'b0;
        #60 b_l = 1'b0;
        #1 a_l = 1'b1;
        b_l = 1'b1;
        #1 a_l = 1'b0;
        #60 show("gap.two_cycles");
        b_l = 1'b0;
        #1;

        // both rails of a pair high
        a_h = 1'b1;
        a_l = 1'b1;
        b_l = 1'b1;
        #1 show("illegal.a");
        {a_h, a_l, b_h, b_l} = 4'b0000;
        #1 show("illegal.null");
        a_h = 1'b1;
        b_h = 1'b1;
        b_l = 1'b1;
        #1 show("illegal.b");
        {a_h, a_l, b_h, b_l} = 4'b0000;
        #1 show("illegal.b_null");
        $finish;
    end
endmodule
