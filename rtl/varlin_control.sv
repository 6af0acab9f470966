// Always-on part of the VARLIN control, beside the sequencer on its switched rail.
module varlin_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,              // asynchronous, active high
    input  logic       f1,
    input  logic       f2,
    input  logic       f3,
    input  logic       gated_sample,    // from the switched domain
    input  logic       gated_ladder_en,
    input  logic       gated_strobe_c1,
    input  logic       gated_strobe_c5,
    input  logic       gated_strobe_f,
    input  logic [7:0] gated_seg,
    input  logic [4:0] gated_fsel,
    input  logic       gated_valid,
    input  logic       gated_load,
    output logic       clk_run,
    output logic       awake,
    output logic       sleep,           // gate of the header, high = sequencer off
    output logic       sample,          // high = track
    output logic       ladder_en,
    output logic       strobe_c1,
    output logic       strobe_c5,
    output logic       strobe_f,
    output logic [7:0] seg,
    output logic [4:0] fsel,
    output logic [5:0] code,
    output logic       valid
);

    // CLOCK STOP
    // One static gate, so that no flop toggles in power-down. A runt edge when
    // pd falls is harmless because every register is still held by the synchronizer.
    // Synthesis gets the kit's AND by hand, because the NOR with an inverted input
    // that it maps otherwise toggles its inverter with clk in power-down.
    logic run_enable;

    assign run_enable = ~pd;

`ifdef SYNTHESIS
    sg13g2_and2_1 clock_stop (.A(clk), .B(run_enable), .X(clk_run));
`else
    assign clk_run = clk & run_enable;
`endif

    // RELEASE SYNCHRONIZER
    // Assertion of pd or rst_n reaches every register at once, release passes two flops.
    logic       hold_n;
    logic [1:0] sync;

    assign hold_n = rst_n & ~pd;

    always_ff @(posedge clk_run or negedge hold_n)
        if (!hold_n) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};

    assign awake = sync[1];

    // HEADER GATE
    // The header closes as soon as pd and rst_n are both released, which gives the
    // switched rail at least one clock period to come up before awake rises.
    assign sleep = ~hold_n;

    // ISOLATION
    // Every output of the switched domain falls low or floats while its rail is down
    // and passes an AND with awake, which is low whenever pd or rst_n is. With its
    // other input low the AND draws no crowbar current from a floating input.
    // Synthesis gets the kit's AND by hand, because it folds an AND whose awake
    // already sits in a register's enable and lets logic read the floating net.
    // Nothing else in this block may read a gated_* net.
    localparam int SWITCHED = 20;

    logic [SWITCHED-1:0] switched, isolated;
    logic                load;

    assign switched = {gated_sample, gated_ladder_en, gated_strobe_c1, gated_strobe_c5, gated_strobe_f,
                       gated_seg, gated_fsel, gated_valid, gated_load};

`ifdef SYNTHESIS
    for (genvar bit_index = 0; bit_index < SWITCHED; bit_index++) begin : isolation
        sg13g2_and2_1 gate (.A(switched[bit_index]), .B(awake), .X(isolated[bit_index]));
    end
`else
    assign isolated = switched & {SWITCHED{awake}};
`endif

    assign {sample, ladder_en, strobe_c1, strobe_c5, strobe_f, seg, fsel, valid, load} = isolated;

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
