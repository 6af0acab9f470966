module varlin_control (awake,
    clk_run,
    gated_load,
    rst_n,
    code,
    gated_seg,
    seg);
 input awake;
 input clk_run;
 input gated_load;
 input rst_n;
 output [0:0] code;
 input [1:0] gated_seg;
 output [1:0] seg;

 wire load;
 wire net4;
 wire _1_;

 sg13g2_buf_1 place4 (.A(awake),
    .X(net4));
 sg13g2_and2_1 \isolation[2].gate  (.A(gated_seg[1]),
    .B(net4),
    .X(seg[1]));
 sg13g2_and2_1 \isolation[1].gate  (.A(gated_seg[0]),
    .B(awake),
    .X(seg[0]));
 sg13g2_and2_1 \isolation[0].gate  (.A(gated_load),
    .B(net4),
    .X(load));
 sg13g2_nor2_1 _0_ (.A(seg[1]),
    .B(seg[0]),
    .Y(_1_));
 sg13g2_dfrbpq_1 \code[0]$_DFF_PN0_  (.CLK(clk_run),
    .D(_1_),
    .Q(code[0]),
    .RESET_B(rst_n));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
