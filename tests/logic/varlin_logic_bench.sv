// Self-checking bench of the VARLIN control RTL around the real-number model.
`timescale 1ns / 1ps

module varlin_logic_bench;

    localparam real PERIOD = 62.5;

    real        tsense = 25.0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic [5:0] code;
    logic       valid;

    varlin_model model (.tsense, .clk, .rst_n, .pd, .code, .valid);

    always #(PERIOD / 2) clk = ~clk;

    // CONTROL OUTPUTS
    wire       sample    = model.digital.sample;
    wire       ladder_en = model.digital.ladder_en;
    wire       strobe_c1 = model.digital.strobe_c1;
    wire       strobe_c5 = model.digital.strobe_c5;
    wire       strobe_f  = model.digital.strobe_f;
    wire [7:0] seg       = model.digital.seg;
    wire [4:0] fsel      = model.digital.fsel;
    wire [5:0] rtl_code  = model.digital.code;
    wire       rtl_valid = model.digital.valid;
    wire       sleep     = model.digital.sleep;

    // FAILURES
    int failures = 0;

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // String literals of unequal length in a ?: come out padded in Icarus.
    function automatic string either(logic pick, string chosen, string other);
        if (pick) return chosen;
        return other;
    endfunction

    // TAPS
    // The model's nominal break taps at 0, 10 ... 80 C from its own bridge equation,
    // with eight equal fine steps in each segment, all as fractions of vref.
    import varlin_bridge::*;

    real tap [0:8];

    initial for (int i = 0; i <= 8; i++) tap[i] = ratio(10.0 * i);

    function automatic real fine_tap(int segment, real step);
        return tap[segment] + step * (tap[segment + 1] - tap[segment]) / 8.0;
    endfunction

    function automatic int segment_of(real level);
        int segment = 0;
        for (int i = 1; i <= 7; i++)
            if (level > tap[i]) segment++;
        return segment;
    endfunction

    function automatic int code_of(real level);
        int segment = segment_of(level);
        int step = 0;
        for (int i = 1; i <= 7; i++)
            if (level > fine_tap(segment, i)) step++;
        return 8 * segment + step;
    endfunction

    // Temperature at the centre of a code, and at a fraction of an LSB from a break tap.
    function automatic real centre_of(int target);
        return temperature_of_ratio(fine_tap(target / 8, target % 8 + 0.5));
    endfunction

    function automatic real near_break(int index, real lsb);
        int segment = index < 8 ? index : 7;
        return temperature_of_ratio(tap[index] + lsb * (tap[segment + 1] - tap[segment]) / 8.0);
    endfunction

    // CONVERSION RECORD
    // Taken from tsense when the track phase ends; cleared by its valid, pd and rst_n.
    int   edges = 0;               // rising clk edges so far
    int   conversion_cycle = -1;   // -1 while no conversion runs
    logic pending = 1'b0;
    int   pending_code;
    int   record_segment;
    logic record_c1, record_c5;
    int   conversions = 0;
    logic last_valid = 1'b0;

    real  record_level;

    always @(negedge sample)
        if (pd === 1'b0 && rst_n === 1'b1) begin
            record_level = ratio(tsense);
            if (pending) fail("a conversion ended without its valid");
            pending        = 1'b1;
            pending_code   = code_of(record_level);
            record_segment = segment_of(record_level);
            record_c1      = record_level > tap[4];
            record_c5      = record_level > fine_tap(record_segment, 4);
        end

    // RELEASE
    // A pd release with clk high gives clk_run a runt edge, which the synchronizer may take.
    int   release_edge = 0;
    logic runt = 1'b0;
    logic checking = 1'b0;

    task automatic note_release(logic runt_edge);
        release_edge = edges;
        runt = runt_edge;
        #0.5 if (sleep !== 1'b0) fail("header not on at once after release");
    endtask

    always @(posedge pd or negedge rst_n) begin
        conversion_cycle = -1;
        pending = 1'b0;
        #0.5 if (checking) begin
            expect_idle("at once after pd or rst_n");
            if (sleep !== 1'b1) fail("header not off at once after pd or rst_n");
        end
    end

    // IDLE STATE
    task automatic expect_idle(string when);
        if ({ladder_en, sample, strobe_c1, strobe_c5, strobe_f, seg, fsel, rtl_valid} !== '0)
            fail($sformatf("control not idle %s: ladder_en %b sample %b strobes %b%b%b seg %b fsel %b valid %b",
                           when, ladder_en, sample, strobe_c1, strobe_c5, strobe_f, seg, fsel, rtl_valid));
    endtask

    // SEQUENCE TABLE
    // The architecture's cycle table, with the reference sets that the sampled
    // input must choose.
    task automatic check_cycle(int cycle);
        logic [3:0] phase = {sample, strobe_c1, strobe_c5, strobe_f};
        logic [3:0] want = {cycle <= 1, 1'b0, cycle == 10, cycle == 5 || cycle == 15};
        logic [4:0] want_fsel;
        logic [7:0] want_seg;

        if (cycle <= 2)       want_fsel = 5'b00000;
        else if (cycle <= 5)  want_fsel = record_c1 ? 5'b00010 : 5'b00001;
        else if (cycle <= 10) want_fsel = 5'b10000;
        else                  want_fsel = record_c5 ? 5'b01000 : 5'b00100;
        want_seg = cycle <= 5 ? 8'h00 : 8'h01 << record_segment;

        if (phase !== want || ladder_en !== 1'b1)
            fail($sformatf("cycle %0d drives sample, strobes %b and ladder_en %b, expected %b and 1",
                           cycle, phase, ladder_en, want));
        if (fsel !== want_fsel)
            fail($sformatf("cycle %0d drives fsel %b, expected %b", cycle, fsel, want_fsel));
        if (seg !== want_seg)
            fail($sformatf("cycle %0d drives seg %b, expected %b", cycle, seg, want_seg));
    endtask

    // EDGE CHECKS
    always @(posedge clk) begin
        edges++;
        #1;
        if (checking) begin
            // Icarus 13 gives $isunknown of a known concatenation wider than 32 bits as 1,
            // so the check takes the reduction XOR, which is x when any bit is x or z.
            if ((^{sample, ladder_en, strobe_c1, strobe_c5, strobe_f, seg, fsel, rtl_code, rtl_valid,
                   sleep, code, valid}) === 1'bx)
                fail("unknown control output");
            if ({code, valid} !== {rtl_code, rtl_valid})
                fail("model's code and valid differ from the control's");

            if (pd !== 1'b0 || rst_n !== 1'b1) begin
                expect_idle("in power-down or reset");
                if (sleep !== 1'b1) fail("header on in power-down or reset");
            end else if (conversion_cycle >= 0) begin
                conversion_cycle = (conversion_cycle + 1) % 16;
            end else if (sample === 1'b1) begin
                if (!(edges - release_edge == 3 || (runt && edges - release_edge == 2)))
                    fail($sformatf("track phase began %0d edges after release, expected 3%s",
                                   edges - release_edge, either(runt, " (or 2 after a runt edge)", "")));
                conversion_cycle = 0;
            end else begin
                expect_idle($sformatf("%0d edges after release", edges - release_edge));
                if (edges - release_edge == 3) fail("no track phase at the third edge after release");
            end

            if (conversion_cycle >= 0) check_cycle(conversion_cycle);

            if (valid === 1'b1) begin
                if (last_valid) fail("valid wider than one cycle");
                if (!pending) fail($sformatf("valid with code %0d and no conversion since release", code));
                else if (conversion_cycle != 0) fail($sformatf("valid in cycle %0d, expected 0", conversion_cycle));
                else if (code !== pending_code[5:0])
                    fail($sformatf("code %0d, expected %0d", code, pending_code));
                pending = 1'b0;
                conversions++;
            end else if (pending && conversion_cycle == 0) begin
                fail("no valid 14 cycles after the track phase");
                pending = 1'b0;
            end
        end
        last_valid = valid === 1'b1;
    end

    always @(negedge clk) begin
        #1;
        if (checking) begin
            if ($countones(seg) > 1 || $countones(fsel) > 1) fail("selects not one-hot");
            if (strobe_c1 !== (conversion_cycle == 2 && pd === 1'b0 && rst_n === 1'b1))
                fail($sformatf("strobe_c1 %b in the second half of cycle %0d", strobe_c1, conversion_cycle));
        end
    end

    // A code changes only with its valid, or to 0 under rst_n.
    always @(rtl_code) begin
        #0.5;
        if (checking && !(rtl_valid === 1'b1 || (rst_n === 1'b0 && rtl_code === 6'd0)))
            fail($sformatf("code changed to %0d without valid", rtl_code));
    end

    // POWER-DOWN ACTIVITY
    int   toggles = 0;
    logic watch = 1'b0;

    always @(model.digital.clk_run or model.digital.sequencer.cycle or sample or ladder_en or strobe_c1
             or strobe_c5 or strobe_f or seg or fsel or rtl_code or rtl_valid)
        if (watch) toggles++;

    // SWITCHED RAIL DOWN
    // Every register of the sequencer goes unknown, as with its header open, and keeps
    // that value after release until the reset acts.
    task automatic collapse_sequencer();
        logic [5:0] held = rtl_code;

        force model.digital.sequencer.cycle = 'x;
        force model.digital.sequencer.done = 'x;
        force model.digital.sequencer.ladder_en = 'x;
        force model.digital.sequencer.sample = 'x;
        force model.digital.sequencer.c1_cycle = 'x;
        force model.digital.sequencer.c1_late = 'x;
        force model.digital.sequencer.strobe_c5 = 'x;
        force model.digital.sequencer.strobe_f = 'x;
        force model.digital.sequencer.valid = 'x;
        force model.digital.sequencer.seg = 'x;
        force model.digital.sequencer.fsel = 'x;
        repeat (2) @(negedge clk);
        release model.digital.sequencer.cycle;
        release model.digital.sequencer.done;
        release model.digital.sequencer.ladder_en;
        release model.digital.sequencer.sample;
        release model.digital.sequencer.c1_cycle;
        release model.digital.sequencer.c1_late;
        release model.digital.sequencer.strobe_c5;
        release model.digital.sequencer.strobe_f;
        release model.digital.sequencer.valid;
        release model.digital.sequencer.seg;
        release model.digital.sequencer.fsel;
        if (rtl_code !== held) fail("code not held with the sequencer unpowered");
    endtask

    // WAITS
    task automatic wait_valid(string what, output logic found);
        found = 1'b0;
        for (int count = 0; count < 40 && !found; count++) begin
            @(posedge clk) #2;
            found = valid === 1'b1;
        end
        if (!found) fail({"no valid within 40 cycles ", what});
    endtask

    task automatic release_pd(logic high_phase);
        if (high_phase) @(posedge clk);
        else            @(negedge clk);
        #5 pd = 1'b0;
        note_release(high_phase);
    endtask

    int runt_releases = 0, runt_edges = 0;

    task automatic expect_wake(real celsius, string what);
        int   want = code_of(ratio(celsius));
        int   start = release_edge;
        logic found;

        if (runt) runt_releases++;
        wait_valid(what, found);
        if (found) begin
            if (code !== want[5:0]) fail($sformatf("first code %0d %s, expected %0d", code, what, want));
            if (runt && edges - start == 18) runt_edges++;
            if (!(edges - start == 19 || (runt && edges - start == 18)))
                fail($sformatf("first valid %0d edges %s, expected 19%s", edges - start, what,
                               either(runt, " (or 18 after a runt edge)", "")));
        end
    endtask

    // CONVERSIONS ACROSS AND BEYOND THE RANGE
    // Back to back, tsense moving 10 ns after each hold edge to the next value,
    // so a code that outlived its conversion or a leaky hold shows.
    real sweep [$];

    task automatic sweep_range();
        int start = conversions;

        foreach (sweep[i]) begin
            if (i == 0) begin
                tsense = sweep[0];
                release_pd(1'b0);
            end else begin
                @(negedge sample) #10 tsense = sweep[i];
            end
        end
        @(negedge sample);
        @(posedge valid) #2;
        if (conversions - start != sweep.size())
            fail($sformatf("%0d conversions checked in the sweep, expected %0d", conversions - start, sweep.size()));
        @(negedge clk) #5 pd = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    // INTERRUPTED CONVERSIONS
    // The conversion that pd or rst_n cuts samples another code than the one held
    // before it and the one after wake, so either leaking into a valid shows.
    task automatic interrupt(string signal, int cycle, logic late, logic high_phase, int index);
        int         held_target = (7 * index + 1) % 64;
        int         cut_target = (held_target + 21) % 64;
        int         next_target = (held_target + 42) % 64;
        string      what = $sformatf("after %s in the %s half of cycle %0d, released with clk %s", signal,
                                     either(late, "second", "first"), cycle, either(high_phase, "high", "low"));
        logic [5:0] held;
        logic       found;

        tsense = centre_of(held_target);
        wait_valid({"before ", what}, found);
        tsense = centre_of(cut_target);
        repeat (cycle) @(posedge clk);
        #(late ? PERIOD * 0.6 : 7.0);
        held = rtl_code;
        if (signal == "pd") pd = 1'b1;
        else                rst_n = 1'b0;
        #0.5 if (rtl_code !== (signal == "pd" ? held : 6'd0))
            fail($sformatf("code %0d at once %s, expected %0d", rtl_code, what, signal == "pd" ? held : 0));

        if (signal == "pd") begin
            toggles = 0;
            watch = 1'b1;
            repeat (20) @(negedge clk);
            watch = 1'b0;
            if (toggles != 0) fail($sformatf("%0d toggles in power-down %s", toggles, what));
            collapse_sequencer();
        end else begin
            repeat (3) @(negedge clk);
        end
        if (rtl_code !== (signal == "pd" ? held : 6'd0)) fail($sformatf("code not held %s", what));

        tsense = centre_of(next_target);
        if (high_phase) @(posedge clk);
        else            @(negedge clk);
        #5;
        if (signal == "pd") pd = 1'b0;
        else                rst_n = 1'b1;
        note_release(signal == "pd" && high_phase);
        expect_wake(centre_of(next_target), what);
    endtask

    // SEQUENCE
    initial begin
        #10;
        checking = 1'b1;
        rst_n = 1'b0;
        pd = 1'b1;
        #100;
        if (rtl_code !== 6'd0) fail("code not cleared by rst_n");
        @(negedge clk) #5 rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // the expected codes themselves, at every centre and beyond both ends
        for (int target = 0; target < 64; target++)
            if (code_of(ratio(centre_of(target))) != target)
                fail($sformatf("reference gives code %0d at the centre of %0d",
                               code_of(ratio(centre_of(target))), target));
        if (code_of(ratio(-1.0)) != 0 || code_of(ratio(81.0)) != 63)
            fail("reference does not give 0 below 0 C and 63 above 80 C");

        for (int target = 0; target < 64; target++) sweep.push_back(centre_of(target));
        for (int index = 0; index <= 8; index++) begin
            sweep.push_back(near_break(index, -0.3));
            sweep.push_back(near_break(index, 0.3));
        end
        sweep.push_back(-40.0);
        sweep.push_back(-1.0);
        sweep.push_back(81.0);
        sweep.push_back(125.0);
        sweep_range();

        // every code of one segment in reverse, where a register that kept an old bit would show
        sweep.delete();
        for (int target = 63; target >= 56; target--) sweep.push_back(centre_of(target));
        sweep_range();

        tsense = centre_of(1);
        release_pd(1'b0);
        expect_wake(centre_of(1), "after the first wake");

        for (int cycle = 0; cycle < 16; cycle++)
            for (int late = 0; late < 2; late++)
                for (int high_phase = 0; high_phase < 2; high_phase++)
                    interrupt("pd", cycle, late, high_phase, 4 * cycle + 2 * late + high_phase);

        for (int cycle = 0; cycle < 16; cycle++)
            for (int late = 0; late < 2; late++)
                interrupt("rst_n", cycle, late, (cycle + late) % 2, 64 + 2 * cycle + late);

        // rst_n during power-down, released before pd
        @(negedge clk) #5 pd = 1'b1;
        repeat (2) @(negedge clk);
        #5 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #5 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        if (rtl_code !== 6'd0) fail("code not cleared by rst_n in power-down");
        tsense = centre_of(45);
        release_pd(1'b1);
        expect_wake(centre_of(45), "after rst_n in power-down");

        // pd pulses shorter than a clock phase
        for (int high_phase = 0; high_phase < 2; high_phase++) begin
            tsense = centre_of(20 + high_phase);
            if (high_phase) @(posedge clk);
            else            @(negedge clk);
            #10 pd = 1'b1;
            #10 pd = 1'b0;
            note_release(high_phase);
            expect_wake(centre_of(20 + high_phase), $sformatf("after a short pd pulse with clk %s",
                                                                 either(high_phase, "high", "low")));
        end

        $display("%0d conversions checked, %0d of %0d releases with clk high took the runt edge",
                 conversions, runt_edges, runt_releases);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #5ms;
        fail("bench did not finish within 5 ms");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
