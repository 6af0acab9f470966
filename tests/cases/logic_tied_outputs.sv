// Control whose outputs are all constant, so nothing is unknown before reset.
module varlin_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       c1,
    input  logic       c5,
    input  logic       f1,
    input  logic       f2,
    input  logic       f3,
    output logic       sample,
    output logic       ladder_en,
    output logic       strobe_c1,
    output logic       strobe_c5,
    output logic       strobe_f,
    output logic [7:0] seg,
    output logic [4:0] fsel,
    output logic [5:0] code,
    output logic       valid,
    output logic       sleep
);

    assign {sample, ladder_en, strobe_c1, strobe_c5, strobe_f, seg, fsel, code, valid, sleep} = '0;

endmodule
