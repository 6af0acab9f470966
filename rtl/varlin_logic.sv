// VARLIN control logic: the always-on block and the sequencer as the macro joins them.
module varlin_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,         // asynchronous, active high
    input  logic       c1,
    input  logic       c5,
    input  logic       f1,
    input  logic       f2,
    input  logic       f3,
    output logic       sample,     // high = track
    output logic       ladder_en,
    output logic       strobe_c1,
    output logic       strobe_c5,
    output logic       strobe_f,
    output logic [7:0] seg,
    output logic [4:0] fsel,
    output logic [5:0] code,
    output logic       valid,
    output logic       sleep       // header gate, high = sequencer rail off
);

    // BLOCKS
    // In the macro the header varlin_power_switch sits between sleep and the
    // sequencer's supply. Here the sequencer is always powered.
    logic       clk_run, awake;
    logic       gated_sample, gated_ladder_en, gated_strobe_c1, gated_strobe_c5, gated_strobe_f;
    logic [7:0] gated_seg;
    logic [4:0] gated_fsel;
    logic       gated_valid, gated_load;

    varlin_control control (
        .clk, .rst_n, .pd, .f1, .f2, .f3,
        .gated_sample, .gated_ladder_en, .gated_strobe_c1, .gated_strobe_c5, .gated_strobe_f,
        .gated_seg, .gated_fsel, .gated_valid, .gated_load,
        .clk_run, .awake, .sleep,
        .sample, .ladder_en, .strobe_c1, .strobe_c5, .strobe_f,
        .seg, .fsel, .code, .valid
    );

    varlin_sequencer sequencer (
        .clk_run, .awake, .c1, .c5, .f1, .f2, .f3,
        .sample    (gated_sample),
        .ladder_en (gated_ladder_en),
        .strobe_c1 (gated_strobe_c1),
        .strobe_c5 (gated_strobe_c5),
        .strobe_f  (gated_strobe_f),
        .seg       (gated_seg),
        .fsel      (gated_fsel),
        .valid     (gated_valid),
        .load      (gated_load)
    );

endmodule
