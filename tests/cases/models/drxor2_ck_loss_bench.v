// ----------------------------------------------------------------------
// drxor2_ck_loss_bench.v   DRXOR2_CK model held with CK high
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module drxor2_ck_loss_bench;
    reg  ck, a_h, a_l, b_h, b_l;
    wire y_h, y_l;
    integer a, b, early, late;

    DRXOR2_CK model (.CK(ck), .A_H(a_h), .A_L(a_l), .B_H(b_h), .B_L(b_l),
                     .Y_H(y_h), .Y_L(y_l));

    // The sequence of drxor2_ck_loss.sp, sampled at two times in ps.
    initial begin
        if (!$value$plusargs("a=%d", a) || !$value$plusargs("b=%d", b)
                || !$value$plusargs("early=%d", early)
                || !$value$plusargs("late=%d", late)) begin
            $display("usage: +a=0|1 +b=0|1 +early=PS +late=PS");
            $finish;
        end
        {ck, a_h, a_l, b_h, b_l} = 5'b00000;

        #1   {a_h, a_l, b_h, b_l} = {a == 1, a == 0, b == 1, b == 0};
        #0.5 ck = 1'b1;
        #1.5 {a_h, a_l, b_h, b_l} = 4'b0000;

        #(early / 1000.0 - 3.0) $display("early %b%b", y_h, y_l);
        #((late - early) / 1000.0) $display("late %b%b", y_h, y_l);
        $finish;
    end
endmodule
