/* netlist with a kept submodule, in the form that yosys write_verilog -noattr gives */

module pair(a, b, on, y);
  input a;
  wire a;
  input b;
  wire b;
  input on;
  wire on;
  output [1:0] y;
  wire [1:0] y;
  wire [1:0] inner_y;
  \half$pair.inner  inner (
    .ab({ b, a }),
    .on(on),
    .y(inner_y)
  );
  sg13g2_nand2_1 _1_ (
    .A(inner_y[0]),
    .B(on),
    .Y(y[0])
  );
  sg13g2_inv_1 _2_ (
    .A(inner_y[1]),
    .Y(y[1])
  );
endmodule

module \half$pair.inner (ab, on, y);
  input [1:0] ab;
  wire [1:0] ab;
  input on;
  wire on;
  output [1:0] y;
  wire [1:0] y;
  sg13g2_nand2_1 _1_ (
    .A(ab[0]),
    .B(ab[1]),
    .Y(y[1])
  );
  sg13g2_inv_1 _2_ (
    .A(ab[0]),
    .Y(y[0])
  );
endmodule
