/* two-cell netlist in the form that yosys write_verilog -noattr gives */

module pair(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output [1:0] y;
  wire [1:0] y;
  wire [1:0] mid;
  sg13g2_nand2_1 _1_ (
    .B(b),
    .Y(mid[0]),
    .A(a)
  );
  sg13g2_inv_1 _2_ (
    .Y(y[1]),
    .A(mid[0])
  );
  assign y[0] = mid[0];
endmodule
