// Always-on part of the VARLIN control around the power-gated sequencer.
module varlin_control (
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
    output logic [3:0] fsel,
    output logic [5:0] code,
    output logic       valid
);

    // CLOCK STOP
    // One static gate, so that no flop toggles in power-down. A runt edge when
    // pd falls is harmless because every register is still held by the synchronizer.
    logic clk_run;
    assign clk_run = clk & ~pd;

    // RELEASE SYNCHRONIZER
    // Assertion of pd or rst_n reaches every register at once, release passes two flops.
    logic       hold_n;
    logic [1:0] sync;
    logic       awake;

    assign hold_n = rst_n & ~pd;

    always_ff @(posedge clk_run or negedge hold_n)
        if (!hold_n) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};

    assign awake = sync[1];

    // FOOTER GATE
    // The footer closes as soon as pd falls, which gives the sequencer at least one
    // clock period to power up before the synchronizer releases its reset.
    logic power_on;
    assign power_on = ~pd;

    // SEQUENCER
    logic       gated_sample, gated_ladder_en, gated_strobe_c1, gated_strobe_c5, gated_strobe_f;
    logic [7:0] gated_seg;
    logic [3:0] gated_fsel;
    logic       gated_valid, gated_load;

    varlin_sequencer sequencer (
        .clk_run, .awake, .power_on, .c1, .c5, .f1, .f2, .f3,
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

    // ISOLATION
    // Every output of the gated domain floats in power-down and passes an AND with
    // awake, which is low whenever pd or rst_n is. With its other input low the AND
    // draws no crowbar current from a floating input.
    logic load;

    assign sample    = gated_sample & awake;
    assign ladder_en = gated_ladder_en & awake;
    assign strobe_c1 = gated_strobe_c1 & awake;
    assign strobe_c5 = gated_strobe_c5 & awake;
    assign strobe_f  = gated_strobe_f & awake;
    assign seg       = gated_seg & {8{awake}};
    assign fsel      = gated_fsel & {4{awake}};
    assign valid     = gated_valid & awake;
    assign load      = gated_load & awake;

    // CODE REGISTER
    // Loaded only behind done, so a code never outlives its conversion. It keeps its
    // value in power-down and is cleared by rst_n alone. Its enable stays low for
    // many cycles after any release, so the unsynchronized rst_n release is safe here.
    // Its data come from isolated nets only, because a flop input left floating would
    // draw crowbar current.
    logic [1:0] flash_count;
    logic [2:0] segment_held;

    assign flash_count  = {1'b0, f1} + {1'b0, f2} + {1'b0, f3};
    assign segment_held = {|seg[7:4], |{seg[7:6], seg[3:2]}, |{seg[7], seg[5], seg[3], seg[1]}};

    always_ff @(posedge clk_run or negedge rst_n)
        if (!rst_n)    code <= 6'd0;
        else if (load) code <= {segment_held, fsel[3], flash_count};

endmodule
