// Reset test of the VARLIN control around the model, from flops that start unknown.
`timescale 1ns / 1ps

module varlin_reset_test;

    localparam real PERIOD = 62.5;
    localparam int  BITS = 33;     // 26 control outputs, then the model's code and valid

    real  tsense = 25.0;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pd_low = 1'b0;
    logic pd_high = 1'b0;

    logic [5:0] code_low, code_high;
    logic       valid_low, valid_high;

    // One copy is reset with pd low and the other with pd high, both from power-up.
    varlin_model model_low  (.tsense, .clk, .rst_n, .pd (pd_low),  .code (code_low),  .valid (valid_low));
    varlin_model model_high (.tsense, .clk, .rst_n, .pd (pd_high), .code (code_high), .valid (valid_high));

    always #(PERIOD / 2) clk = ~clk;

    // OUTPUT BITS
    wire [BITS-1:0] bits_low = {
        model_low.digital.sample, model_low.digital.ladder_en, model_low.digital.strobe_c1,
        model_low.digital.strobe_c5, model_low.digital.strobe_f, model_low.digital.seg,
        model_low.digital.fsel, model_low.digital.code, model_low.digital.valid,
        model_low.digital.sleep, code_low, valid_low};
    wire [BITS-1:0] bits_high = {
        model_high.digital.sample, model_high.digital.ladder_en, model_high.digital.strobe_c1,
        model_high.digital.strobe_c5, model_high.digital.strobe_f, model_high.digital.seg,
        model_high.digital.fsel, model_high.digital.code, model_high.digital.valid,
        model_high.digital.sleep, code_high, valid_high};

    function automatic string bit_name(int index);
        string names [BITS];
        int    position = 0;
        names[position++] = "sample";
        names[position++] = "ladder_en";
        names[position++] = "strobe_c1";
        names[position++] = "strobe_c5";
        names[position++] = "strobe_f";
        for (int i = 7; i >= 0; i--) names[position++] = $sformatf("seg[%0d]", i);
        for (int i = 4; i >= 0; i--) names[position++] = $sformatf("fsel[%0d]", i);
        for (int i = 5; i >= 0; i--) names[position++] = $sformatf("code[%0d]", i);
        names[position++] = "valid";
        names[position++] = "sleep";
        for (int i = 5; i >= 0; i--) names[position++] = $sformatf("model code[%0d]", i);
        names[position++] = "model valid";
        return names[BITS - 1 - index];
    endfunction

    // UNKNOWN BITS
    // A bit counts once however often it is unknown after rst_n falls.
    logic [BITS-1:0] unknown_low = '0, unknown_high = '0;
    logic            counting = 1'b0;

    function automatic logic [BITS-1:0] unknown_of(logic [BITS-1:0] bits);
        logic [BITS-1:0] mask;
        for (int i = 0; i < BITS; i++) mask[i] = $isunknown(bits[i]);
        return mask;
    endfunction

    task automatic look();
        unknown_low  |= unknown_of(bits_low);
        unknown_high |= unknown_of(bits_high);
    endtask

    always @(posedge clk) if (counting) #1 look();
    always @(negedge clk) if (counting) #1 look();

    task automatic report(string copy, logic [BITS-1:0] mask);
        for (int i = BITS - 1; i >= 0; i--)
            if (mask[i]) $display("unknown after reset with %s: %s", copy, bit_name(i));
    endtask

    // SEQUENCE
    initial begin
        repeat (3) @(negedge clk);

        // Flops that start known would make the test prove nothing.
        if (unknown_of(bits_low) == '0 || unknown_of(bits_high) == '0) begin
            $display("ERROR: the outputs were known before reset, so the flops did not start unknown");
            $fatal(1);
        end
        $display("%0d of %0d output bits unknown before reset", $countones(unknown_of(bits_low)), BITS);

        #10 pd_high = 1'b1;
        @(negedge clk) #10 rst_n = 1'b0;
        #1 counting = 1'b1;
        look();
        repeat (4) @(negedge clk);
        #10 rst_n = 1'b1;
        repeat (40) @(negedge clk);
        #10 pd_high = 1'b0;
        repeat (40) @(negedge clk);
        look();

        report("pd low", unknown_low);
        report("pd high", unknown_high);
        $display("unknown_outputs = %0d", $countones(unknown_low) + $countones(unknown_high));
        $finish;
    end

endmodule
