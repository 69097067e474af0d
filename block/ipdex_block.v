// ----------------------------------------------------------------------
// ipdex_block.v   Routed test block: 8-bit dual-rail parity
// ----------------------------------------------------------------------

module ipdex_block (CK, A_H, A_L, B_H, B_L, EVEN_H, EVEN_L);
    input        CK;
    input  [7:0] A_H;
    input  [7:0] A_L;
    input  [7:0] B_H;
    input  [7:0] B_L;
    output       EVEN_H;
    output       EVEN_L;

    wire       clock_n;
    wire [1:0] clock;
    wire [7:0] p_h;
    wire [7:0] p_l;
    wire [3:0] q_h;
    wire [3:0] q_l;
    wire [1:0] r_h;
    wire [1:0] r_l;
    wire       s_h;
    wire       s_l;
    wire       t_h;
    wire       t_l;
    wire       u_h;
    wire       u_l;
    wire       u_n_h;
    wire       u_n_l;
    wire [1:0] high;
    wire [1:0] low;

    // clock tree
    INVBB_1   clock_inverter  (.A(CK),      .Y(clock_n));
    INVBB_4   clock_driver_0  (.A(clock_n), .Y(clock[0]));
    INVBB_4   clock_driver_1  (.A(clock_n), .Y(clock[1]));

    // domino stage, p = a xor b
    DRXOR2_CK domino_0 (.CK(clock[0]), .A_H(A_H[0]), .A_L(A_L[0]), .B_H(B_H[0]), .B_L(B_L[0]),
                        .Y_H(p_h[0]), .Y_L(p_l[0]));
    DRXOR2_CK domino_1 (.CK(clock[0]), .A_H(A_H[1]), .A_L(A_L[1]), .B_H(B_H[1]), .B_L(B_L[1]),
                        .Y_H(p_h[1]), .Y_L(p_l[1]));
    DRXOR2_CK domino_2 (.CK(clock[0]), .A_H(A_H[2]), .A_L(A_L[2]), .B_H(B_H[2]), .B_L(B_L[2]),
                        .Y_H(p_h[2]), .Y_L(p_l[2]));
    DRXOR2_CK domino_3 (.CK(clock[0]), .A_H(A_H[3]), .A_L(A_L[3]), .B_H(B_H[3]), .B_L(B_L[3]),
                        .Y_H(p_h[3]), .Y_L(p_l[3]));
    DRXOR2_CK domino_4 (.CK(clock[1]), .A_H(A_H[4]), .A_L(A_L[4]), .B_H(B_H[4]), .B_L(B_L[4]),
                        .Y_H(p_h[4]), .Y_L(p_l[4]));
    DRXOR2_CK domino_5 (.CK(clock[1]), .A_H(A_H[5]), .A_L(A_L[5]), .B_H(B_H[5]), .B_L(B_L[5]),
                        .Y_H(p_h[5]), .Y_L(p_l[5]));
    DRXOR2_CK domino_6 (.CK(clock[1]), .A_H(A_H[6]), .A_L(A_L[6]), .B_H(B_H[6]), .B_L(B_L[6]),
                        .Y_H(p_h[6]), .Y_L(p_l[6]));
    DRXOR2_CK domino_7 (.CK(clock[1]), .A_H(A_H[7]), .A_L(A_L[7]), .B_H(B_H[7]), .B_L(B_L[7]),
                        .Y_H(p_h[7]), .Y_L(p_l[7]));

    // D4L parity tree
    D4XOR2    tree_0_0 (.A_H(p_h[0]), .A_L(p_l[0]), .B_H(p_h[1]), .B_L(p_l[1]),
                        .Y_H(q_h[0]), .Y_L(q_l[0]));
    D4XOR2    tree_0_1 (.A_H(p_h[2]), .A_L(p_l[2]), .B_H(p_h[3]), .B_L(p_l[3]),
                        .Y_H(q_h[1]), .Y_L(q_l[1]));
    D4XOR2    tree_0_2 (.A_H(p_h[4]), .A_L(p_l[4]), .B_H(p_h[5]), .B_L(p_l[5]),
                        .Y_H(q_h[2]), .Y_L(q_l[2]));
    D4XOR2    tree_0_3 (.A_H(p_h[6]), .A_L(p_l[6]), .B_H(p_h[7]), .B_L(p_l[7]),
                        .Y_H(q_h[3]), .Y_L(q_l[3]));
    D4XOR2    tree_1_0 (.A_H(q_h[0]), .A_L(q_l[0]), .B_H(q_h[1]), .B_L(q_l[1]),
                        .Y_H(r_h[0]), .Y_L(r_l[0]));
    D4XOR2    tree_1_1 (.A_H(q_h[2]), .A_L(q_l[2]), .B_H(q_h[3]), .B_L(q_l[3]),
                        .Y_H(r_h[1]), .Y_L(r_l[1]));
    D4XOR2    tree_2 (.A_H(r_h[0]), .A_L(r_l[0]), .B_H(r_h[1]), .B_L(r_l[1]),
                      .Y_H(s_h), .Y_L(s_l));

    // Constant A operands: the first stage inverts, the second passes.
    TIEBB     tie_0 (.HI(high[0]), .LO(low[0]));
    TIEBB     tie_1 (.HI(high[1]), .LO(low[1]));
    D4XOR2    invert_stage (.A_H(high[0]), .A_L(low[0]), .B_H(s_h), .B_L(s_l),
                            .Y_H(t_h), .Y_L(t_l));
    D4XOR2    pass_stage (.A_H(low[1]), .A_L(high[1]), .B_H(t_h), .B_L(t_l),
                          .Y_H(u_h), .Y_L(u_l));

    // output drivers
    INVBB_1   output_inverter_h (.A(u_h),   .Y(u_n_h));
    INVBB_1   output_inverter_l (.A(u_l),   .Y(u_n_l));
    INVBB_4   output_driver_h   (.A(u_n_h), .Y(EVEN_H));
    INVBB_4   output_driver_l   (.A(u_n_l), .Y(EVEN_L));
endmodule
