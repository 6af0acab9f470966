module pair (a,
    b,
    y);
 input a;
 input b;
 output [1:0] y;

 wire \mid[0] ;

 sg13g2_nand2_1 \mid[0]$_NAND_  (.A(a),
    .B(b),
    .Y(\mid[0] ));
 sg13g2_inv_1 _2_ (.A(\mid[0] ),
    .Y(y[1]));
 sg13g2_inv_1 _3_ (.A(\mid[0] ),
    .Y(y[0]));
endmodule
