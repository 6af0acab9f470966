// Conversion sequencer of the VARLIN ADC, on the switched rail vdd_seq behind the header.
module varlin_sequencer (
    input  logic       clk_run,
    input  logic       awake,      // asynchronous reset, low in reset and power-down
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
    output logic       valid,
    output logic       load        // code register enable
);

    // CYCLE COUNTER
    // Idle at 15, so that the edge after release starts cycle 0.
    logic [3:0] cycle;
    logic [3:0] next_cycle;

    assign next_cycle = cycle + 4'd1;

    always_ff @(posedge clk_run or negedge awake)
        if (!awake) cycle <= 4'd15;
        else        cycle <= next_cycle;

    // FLASH COUNT
    // A count rather than a priority encoder, so a bubble costs one LSB at most.
    logic [1:0] flash_count;
    assign flash_count = {1'b0, f1} + {1'b0, f2} + {1'b0, f3};

    // PHASE REGISTERS
    logic done;
    logic c1_cycle;

    assign load = next_cycle == 4'd0 && done;

    always_ff @(posedge clk_run or negedge awake)
        if (!awake) begin
            sample    <= 1'b0;
            c1_cycle  <= 1'b0;
            strobe_c5 <= 1'b0;
            strobe_f  <= 1'b0;
            done      <= 1'b0;
            valid     <= 1'b0;
        end else begin
            sample    <= next_cycle == 4'd0 || next_cycle == 4'd1;
            c1_cycle  <= next_cycle == 4'd2;
            strobe_c5 <= next_cycle == 4'd10;
            strobe_f  <= next_cycle == 4'd5 || next_cycle == 4'd15;
            done      <= next_cycle == 4'd15;
            valid     <= load;
        end

    // C1 STROBE
    // C1 fires at the falling edge of its cycle, half a cycle after the hold edge,
    // because the sample-and-hold's switching transient (about 1 mV for 100 ps)
    // must not be sampled. Each AND input changes at a different edge, so the
    // strobe cannot glitch, and it still ends at the edge that takes C1's result.
    logic c1_late;

    always_ff @(negedge clk_run or negedge awake)
        if (!awake) c1_late <= 1'b0;
        else        c1_late <= c1_cycle;

    assign strobe_c1 = c1_cycle & c1_late;

    // REFERENCE SELECTS
    // Comparator outputs are taken at the edge that ends their strobe cycle.
    // The coarse references get two cycles before the coarse strobe, because they
    // step by up to 0.3 V onto three sampled nodes and one cycle left 1.5 mV at slow.
    // While s4 settles for C5, fsel[4] parks the flash references on the segment ends,
    // off the sub ladder. C5 strobes in cycle 10, so that the hop onto s1 to s3 or s5 to s7
    // gets four cycles.
    // The selects and ladder_en change at four edges only (the first edge after
    // release is one of them), so their clock passes the kit's gate cell, which
    // latches the enable while clk_run is low.
    logic [2:0] segment;
    logic       select_enable;
    logic       select_clock;

    assign segment       = {fsel[1], flash_count};
    assign select_enable = next_cycle == 4'd0 || next_cycle == 4'd3 || next_cycle == 4'd6 || next_cycle == 4'd11;

`ifdef SYNTHESIS
    sg13g2_lgcp_1 select_gate (.CLK(clk_run), .GATE(select_enable), .GCLK(select_clock));
`else
    logic select_latched;

    always_latch
        if (!clk_run) select_latched = select_enable;

    assign select_clock = clk_run & select_latched;
`endif

    always_ff @(posedge select_clock or negedge awake)
        if (!awake) begin
            ladder_en <= 1'b0;
            fsel      <= 5'b00000;
            seg       <= 8'h00;
        end else begin
            ladder_en <= 1'b1;
            case (next_cycle)
                4'd0: begin
                    fsel <= 5'b00000;
                    seg  <= 8'h00;
                end
                4'd3:  fsel <= {3'b000, c1, ~c1};
                4'd6: begin
                    fsel <= 5'b10000;
                    seg  <= 8'h01 << segment;
                end
                4'd11: fsel <= {1'b0, c5, ~c5, 2'b00};
                default: ;
            endcase
        end

endmodule
