// Quick self-check of varlin_logic against an ideal model of the ladders and comparators.
`timescale 1ns / 1ps

module control_check;

    logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0;
    logic       c1 = 1'b0, c5 = 1'b0, f1 = 1'b0, f2 = 1'b0, f3 = 1'b0;
    logic       sample, ladder_en, strobe_c1, strobe_c5, strobe_f, valid;
    logic [7:0] seg;
    logic [3:0] fsel;
    logic [5:0] code;

    logic       sleep;

    varlin_logic dut (.*);

    always #31.25 clk = ~clk;

    // LADDER MODEL
    // Break taps in microvolts from the bridge equation at 0, 10 ... 80 C.
    int tap [0:8] = '{68087, 104025, 148582, 198693, 249965, 298149, 340347, 375363, 403329};
    int vin;
    int failures = 0;

    function automatic int segment_index();
        for (int k = 0; k < 8; k++)
            if (seg[k]) return k;
        return -1;
    endfunction

    function automatic int sub_tap(int i);
        int k = segment_index();
        return tap[k] + i * (tap[k + 1] - tap[k]) / 8;
    endfunction

    function automatic int reference(int i);
        case (fsel)
            4'b0001: return tap[i];
            4'b0010: return tap[4 + i];
            4'b0100: return sub_tap(i);
            4'b1000: return sub_tap(4 + i);
            default: return -1;
        endcase
    endfunction

    function automatic int expected_code(int v);
        int k = 0;
        int sub = 0;
        for (int i = 1; i < 8; i++)
            if (v > tap[i]) k = i;
        for (int i = 1; i < 8; i++)
            if (v > tap[k] + i * (tap[k + 1] - tap[k]) / 8) sub = i;
        return 8 * k + sub;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0t ns: %s", $time, message);
    endtask

    // COMPARATOR MODEL
    // Decided shortly after the strobe rises and held until the next decision.
    always @(posedge strobe_c1) #2 c1 = vin > tap[4];

    always @(posedge strobe_c5) begin
        if ($countones(seg) != 1) fail("C5 strobe without exactly one segment");
        #2 c5 = vin > sub_tap(4);
    end

    always @(posedge strobe_f) begin
        if ($countones(fsel) != 1 || (fsel[3:2] != 0 && $countones(seg) != 1))
            fail("flash strobe without a defined reference set");
        #2 {f1, f2, f3} = {vin > reference(1), vin > reference(2), vin > reference(3)};
    end

    // ONE-HOT SELECTS
    always @(negedge clk)
        if ($countones(seg) > 1 || $countones(fsel) > 1) fail("selects not one-hot");

    // POWER-DOWN ACTIVITY
    int  toggles = 0;
    logic watch = 1'b0;

    always @(dut.clk_run or dut.sequencer.cycle or sample or ladder_en or strobe_c1 or strobe_c5 or strobe_f
             or seg or fsel or code or valid)
        if (watch) toggles++;

    task automatic expect_idle(string when);
        if ({ladder_en, sample, strobe_c1, strobe_c5, strobe_f, seg, fsel, valid} !== '0)
            fail({"control not idle ", when});
    endtask

    // GATED DOMAIN OFF
    // Every register of the sequencer goes unknown, as it would with its header open,
    // and keeps that value after release until the reset acts at the first clock.
    task automatic collapse_sequencer();
        logic [5:0] held = code;

        force dut.sequencer.cycle = 'x;
        force dut.sequencer.done = 'x;
        force dut.sequencer.ladder_en = 'x;
        force dut.sequencer.sample = 'x;
        force dut.sequencer.c1_cycle = 'x;
        force dut.sequencer.c1_late = 'x;
        force dut.sequencer.strobe_c5 = 'x;
        force dut.sequencer.strobe_f = 'x;
        force dut.sequencer.valid = 'x;
        force dut.sequencer.seg = 'x;
        force dut.sequencer.fsel = 'x;
        repeat (2) @(negedge clk);
        expect_idle("with the sequencer unpowered");
        if (code !== held) fail("code not held with the sequencer unpowered");
        if (sleep !== 1'b1) fail("header on in power-down");
        release dut.sequencer.cycle;
        release dut.sequencer.done;
        release dut.sequencer.ladder_en;
        release dut.sequencer.sample;
        release dut.sequencer.c1_cycle;
        release dut.sequencer.c1_late;
        release dut.sequencer.strobe_c5;
        release dut.sequencer.strobe_f;
        release dut.sequencer.valid;
        release dut.sequencer.seg;
        release dut.sequencer.fsel;
    endtask

    // SEQUENCE TABLE
    task automatic check_cycle(int cycle);
        logic [3:0] phase = {sample, strobe_c1, strobe_c5, strobe_f};
        logic [3:0] want = {cycle <= 1, 1'b0, cycle == 11, cycle == 4 || cycle == 15};
        if (phase !== want || ladder_en !== 1'b1)
            fail($sformatf("cycle %0d drives sample, strobes %b, expected %b", cycle, phase, want));
        if (fsel !== (cycle <= 2 ? 4'b0000 : cycle <= 4 ? {2'b00, c1, ~c1} :
                      cycle <= 11 ? 4'b0100 : {c5, ~c5, 2'b00}))
            fail($sformatf("cycle %0d drives fsel %b", cycle, fsel));
        if ((cycle >= 5) != ($countones(seg) == 1))
            fail($sformatf("cycle %0d drives seg %b", cycle, seg));
    endtask

    // CONVERSION AFTER WAKE
    // pd falls while clk is low, so edge 1 is the first rising edge after release.
    task automatic convert(int input_uv, int pd_cycles);
        int want = expected_code(input_uv);
        logic [5:0] held;

        vin = input_uv;
        @(negedge clk) #5 pd = 1'b0;
        #0.5 if (sleep !== 1'b0) fail("header not on at once after pd falls");
        for (int edge_count = 1; edge_count <= 19; edge_count++) begin
            @(posedge clk) #5;
            if (edge_count == 1 && dut.awake !== 1'b0) fail("sequencer out of reset one edge after wake");
            if (edge_count < 3) expect_idle($sformatf("at edge %0d after wake", edge_count));
            if (edge_count < 19 && valid) fail($sformatf("valid at edge %0d after wake", edge_count));
            if (edge_count >= 3 && edge_count < 19) begin
                check_cycle(edge_count - 3);
                @(negedge clk) #5;
                if (strobe_c1 !== (edge_count == 5))
                    fail($sformatf("strobe_c1 %b in the second half of cycle %0d", strobe_c1, edge_count - 3));
            end
        end
        if (valid !== 1'b1) fail("no valid 19 cycles after pd falls");
        if (code !== want) fail($sformatf("vin %0d uV gave code %0d, expected %0d", input_uv, code, want));

        for (int edge_count = 1; edge_count <= 16; edge_count++) begin
            @(posedge clk) #5;
            if (edge_count < 16 && valid) fail("valid wider than one cycle or early");
        end
        if (valid !== 1'b1 || code !== want) fail("second conversion wrong or late");

        // power-down in the middle of the next conversion
        repeat (pd_cycles) @(posedge clk);
        #7 pd = 1'b1;
        held = code;
        #0.5 expect_idle("at once after pd");
        watch = 1'b1;
        repeat (20) @(negedge clk);
        watch = 1'b0;
        if (toggles != 0) fail($sformatf("%0d toggles in power-down", toggles));
        if (code !== held) fail("code not held in power-down");
        expect_idle("after 20 cycles of power-down");
        toggles = 0;
        collapse_sequencer();
        $display("vin %6d uV: code %2d, expected %2d, power-down after %0d cycles", input_uv, code, want, pd_cycles);
    endtask

    // SEQUENCE
    initial begin
        #100;
        expect_idle("in reset");
        if (code !== 6'd0) fail("code not cleared by reset");
        pd = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        expect_idle("in power-down");

        convert(50000, 1);
        convert(120000, 3);
        convert(249000, 9);
        convert(251000, 0);
        convert(320000, 12);
        convert(390000, 14);
        convert(403000, 5);
        convert(420000, 15);

        // reset during a conversion
        @(negedge clk) pd = 1'b0;
        repeat (26) @(posedge clk);
        #7 rst_n = 1'b0;
        #0.5 expect_idle("at once after rst_n");
        if (code !== 6'd0) fail("code not cleared by rst_n");

        $display("control_check failures = %0d", failures);
        $finish;
    end

endmodule
