// Co-simulation wrapper of varlin_logic with one input and one output vector for ngspice d_cosim.
module varlin_control_cosim (
    input  logic [7:0]  inputs,    // clk rst_n pd c1 c5 f1 f2 f3, first is the MSB
    output logic [24:0] outputs    // in the port order of the SPICE subcircuit, first is the MSB
);

    // The generated shim sorts the top module's ports, and d_cosim takes the
    // bits of each vector from the MSB down, so the order is fixed here.
    logic       clk, rst_n, pd, c1, c5, f1, f2, f3;
    logic       sample, ladder_en, strobe_c1, strobe_c5, strobe_f, valid;
    logic [7:0] seg;
    logic [4:0] fsel;
    logic [5:0] code;

    assign {clk, rst_n, pd, c1, c5, f1, f2, f3} = inputs;

    varlin_logic control (
        .clk, .rst_n, .pd, .c1, .c5, .f1, .f2, .f3,
        .sample, .ladder_en, .strobe_c1, .strobe_c5, .strobe_f,
        .seg, .fsel, .code, .valid,
        .sleep ()
    );

    assign outputs = {sample, ladder_en, strobe_c1, strobe_c5, strobe_f,
                      seg[0], seg[1], seg[2], seg[3], seg[4], seg[5], seg[6], seg[7],
                      fsel[0], fsel[1], fsel[2], fsel[3], fsel[4],
                      code[0], code[1], code[2], code[3], code[4], code[5],
                      valid};

endmodule
