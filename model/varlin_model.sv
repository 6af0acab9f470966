// VARLIN macro as a real-number model: the bridge, the analog core and the control's own RTL.
`timescale 1ns / 1ps

module varlin_model (
    input  real        tsense,     // thermistor temperature, C
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    output logic [5:0] code,
    output logic       valid
);

    import varlin_bridge::*;

    localparam real VREF = 0.5;

    // BRIDGE
    real vin, vref;

    // The delayed start gives a tsense that never changes its value at time 0 too.
    initial begin
        vref = VREF;
        #0 vin = VREF * ratio(tsense);
    end

    always @(tsense) vin = VREF * ratio(tsense);

    // CORE
    logic       sample, ladder_en, strobe_c1, strobe_c5, strobe_f, sleep;
    logic       c1, c5, f1, f2, f3;
    logic [7:0] seg;
    logic [4:0] fsel;
    real        supply_current;

    varlin_logic digital (
        .clk, .rst_n, .pd, .c1, .c5, .f1, .f2, .f3,
        .sample, .ladder_en, .strobe_c1, .strobe_c5, .strobe_f,
        .seg, .fsel, .code, .valid, .sleep
    );

    varlin_analog analog (
        .vin, .vref, .pd, .sample, .ladder_en, .strobe_c1, .strobe_c5, .strobe_f,
        .seg, .fsel, .c1, .c5, .f1, .f2, .f3, .supply_current
    );

endmodule
