// Small control with the same ports as varlin_logic whose valid flop has no reset.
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

    logic [3:0] cycle;

    assign sample    = 1'b0;
    assign ladder_en = 1'b0;
    assign strobe_c1 = 1'b0;
    assign strobe_c5 = 1'b0;
    assign strobe_f  = 1'b0;
    assign seg       = 8'h00;
    assign fsel      = 5'h0;
    assign sleep     = ~rst_n | pd;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cycle <= 4'd15;
        else        cycle <= cycle + 4'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     code <= 6'd0;
        else if (valid) code <= {2'b00, cycle};

    // VALID
    // Toggles high at cycle 15 and low again at the next edge, which keeps an
    // unknown start unknown.
    always_ff @(posedge clk)
        if (cycle == 4'd15 || valid) valid <= ~valid;

endmodule
