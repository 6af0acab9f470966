// Real-number model of the VARLIN analog core, with parameters taken from block simulations.
`timescale 1ns / 1ps

module varlin_analog (
    input  real        vin,
    input  real        vref,
    input  logic       pd,
    input  logic       sample,          // high = track
    input  logic       ladder_en,
    input  logic       strobe_c1,
    input  logic       strobe_c5,
    input  logic       strobe_f,
    input  logic [7:0] seg,
    input  logic [4:0] fsel,
    output logic       c1,
    output logic       c5,
    output logic       f1,
    output logic       f2,
    output logic       f3,
    output real        supply_current  // A, from vdd and vref together
);

    import varlin_bridge::*;

    // PARAMETERS
    // Taps are fractions of vref. Offsets are the level of vhold above the
    // reference at which a comparator turns high, at two input levels. The model
    // bench sets the taps and offsets from its block simulations in every run, the
    // hold and decision figures in its nominal runs, and the two currents at
    // typical only, where the duty-cycled current is taken. The values in
    // set_nominal stand wherever the bench sets none, and in runs without a
    // parameter file.
    real break_tap [0:8];      // open break ladder
    real segment_low [0:7];    // break ladder loaded by the sub ladder, VL
    real segment_high [0:7];   // and VU
    real sub_tap [1:7];        // fraction of VU - VL
    real offset_low [0:4];     // V, c1 c5 f1 f2 f3
    real offset_high [0:4];
    real offset_low_level;
    real offset_high_level;
    real decision_ns;
    real hold_tau_ns;
    real hold_pedestal;        // V, added at the hold edge, one value for every level
    real hold_droop;           // V/us, rising positive
    real active_current;       // A, average from pd falling to the first valid code
    real powerdown_current;    // A

    localparam int C1 = 0, C5 = 1, F1 = 2, F2 = 3, F3 = 4;

    function automatic string comparator_name(input int n);
        case (n)
            C1:      return "c1";
            C5:      return "c5";
            F1:      return "f1";
            F2:      return "f2";
            default: return "f3";
        endcase
    endfunction

    task automatic set_nominal();
        for (int k = 0; k <= 8; k++) break_tap[k] = ratio(10.0 * k);
        for (int k = 0; k < 8; k++) begin
            segment_low[k]  = break_tap[k];
            segment_high[k] = break_tap[k + 1];
        end
        for (int i = 1; i <= 7; i++) sub_tap[i] = i / 8.0;
        for (int n = 0; n < 5; n++) begin
            offset_low[n]  = 0.0;
            offset_high[n] = 0.0;
        end
        offset_low_level  = 0.07;
        offset_high_level = 0.40;
        decision_ns       = 3.0;
        hold_tau_ns       = 13.0;
        hold_pedestal     = 0.0;
        hold_droop        = 0.0;
        active_current    = 39.0e-6;   // budget at 1 MS/s
        powerdown_current = 0.6e-6;    // budget in power-down
    endtask

    function automatic bit set_parameter(input string name, input real value);
        for (int k = 0; k <= 8; k++)
            if (name == $sformatf("break_tap%0d", k)) begin break_tap[k] = value; return 1; end
        for (int k = 0; k < 8; k++) begin
            if (name == $sformatf("segment%0d_low", k))  begin segment_low[k] = value; return 1; end
            if (name == $sformatf("segment%0d_high", k)) begin segment_high[k] = value; return 1; end
        end
        for (int i = 1; i <= 7; i++)
            if (name == $sformatf("sub_tap%0d", i)) begin sub_tap[i] = value; return 1; end
        for (int n = 0; n < 5; n++) begin
            if (name == {"offset_", comparator_name(n), "_low"})  begin offset_low[n] = value; return 1; end
            if (name == {"offset_", comparator_name(n), "_high"}) begin offset_high[n] = value; return 1; end
        end
        if      (name == "offset_low_level")  offset_low_level = value;
        else if (name == "offset_high_level") offset_high_level = value;
        else if (name == "decision_ns")       decision_ns = value;
        else if (name == "hold_tau_ns")       hold_tau_ns = value;
        else if (name == "hold_pedestal")     hold_pedestal = value;
        else if (name == "hold_droop")        hold_droop = value;
        else if (name == "active_current")    active_current = value;
        else if (name == "powerdown_current") powerdown_current = value;
        else return 0;
        return 1;
    endfunction

    // PARAMETER FILE
    // Lines of "name = value", with blank lines and lines starting with # skipped.
    // Anything else stops the run, so a garbled file never leaves nominal values behind.
    initial begin
        string file, line, name, first;
        real   value;
        int    handle, count;

        set_nominal();
        if ($value$plusargs("model_parameters=%s", file)) begin
            handle = $fopen(file, "r");
            if (handle == 0) $fatal(1, "varlin_analog: cannot open %s", file);
            while ($fgets(line, handle)) begin
                first = "";
                count = $sscanf(line, "%s", first);
                if (count < 1 || first.substr(0, 0) == "#") continue;
                count = $sscanf(line, "%s = %f", name, value);
                if (count != 2) $fatal(1, "varlin_analog: cannot read '%s' in %s", line, file);
                if (!set_parameter(name, value)) $fatal(1, "varlin_analog: unknown parameter %s in %s", name, file);
            end
            $fclose(handle);
        end
        supply_current = pd ? powerdown_current : active_current;
    end

    // SUPPLY CURRENT
    always @(pd) supply_current = pd ? powerdown_current : active_current;

    // SAMPLE AND HOLD
    // A single pole while tracking, then the pedestal and a linear droop.
    real track_start, track_level, hold_start, held;

    initial begin
        track_start = 0.0;
        track_level = 0.0;
        hold_start  = 0.0;
        held        = 0.0;
    end

    function automatic real tracked(input real now);
        return vin + (track_level - vin) * $exp(-(now - track_start) / hold_tau_ns);
    endfunction

    function automatic real vhold(input real now);
        if (sample === 1'b1) return tracked(now);
        return held + hold_droop * (now - hold_start) / 1000.0;
    endfunction

    always @(posedge sample) begin
        track_level = held + hold_droop * ($realtime - hold_start) / 1000.0;
        track_start = $realtime;
    end

    always @(negedge sample) begin
        held       = tracked($realtime) + hold_pedestal;
        hold_start = $realtime;
    end

    // BREAK LADDER
    // With the ground switch open the string floats up to vref. A selected
    // segment carries the sub ladder, which pulls its two ends together.
    int segment;    // selected segment, -1 none, -2 more than one

    always @(seg)
        if (seg == 8'h00)       segment = -1;
        else if ($onehot(seg))  segment = $clog2(seg);
        else                    segment = -2;

    function automatic real break_voltage(input int k);
        if (ladder_en !== 1'b1) return vref;
        if (segment >= 0 && k == segment) return vref * segment_low[segment];
        if (segment >= 0 && k == segment + 1) return vref * segment_high[segment];
        return vref * break_tap[k];
    endfunction

    // SUB LADDER
    function automatic real sub_voltage(input int i);
        real low, high;
        low  = break_voltage(segment);
        high = break_voltage(segment + 1);
        return low + sub_tap[i] * (high - low);
    endfunction

    // FLASH REFERENCE MULTIPLEXERS
    // fsel[0] picks t1..t3, fsel[1] t5..t7, fsel[2] S1..S3, fsel[3] S5..S7 and
    // fsel[4] the park of r1 and r2 on VL and r3 on VU.
    // A reference is unknown where it floats or two taps are shorted, and also with
    // the ladder off, so that a decision taken in the wrong phase shows as x.
    function automatic bit flash_known(input int n);
        if (ladder_en !== 1'b1) return 0;
        case (fsel)
            5'b00001, 5'b00010:           return 1;
            5'b00100, 5'b01000, 5'b10000: return segment >= 0;
            default:          return 0;
        endcase
    endfunction

    function automatic real flash_reference(input int n);
        case (fsel)
            5'b00001: return break_voltage(n);
            5'b00010: return break_voltage(4 + n);
            5'b00100: return sub_voltage(n);
            5'b01000: return sub_voltage(4 + n);
            5'b10000: return break_voltage(n == 3 ? segment + 1 : segment);
            default: return 0.0;
        endcase
    endfunction

    // COMPARATORS
    // Each decides at the rising strobe and shows its result one decision time
    // later. The output latch holds it until the next decision.
    function automatic real offset(input int n, input real level);
        return offset_low[n] + (offset_high[n] - offset_low[n])
               * (level - offset_low_level) / (offset_high_level - offset_low_level);
    endfunction

    function automatic logic decide(input int n, input real reference, input bit known);
        real level;
        if (!known) return 1'bx;
        level = vhold($realtime);
        return (level - reference) > offset(n, level);
    endfunction

    initial begin
        c1 = 1'b0;
        c5 = 1'b0;
        f1 = 1'b0;
        f2 = 1'b0;
        f3 = 1'b0;
    end

    always @(posedge strobe_c1)
        c1 <= #(decision_ns) decide(C1, break_voltage(4), ladder_en === 1'b1);

    always @(posedge strobe_c5)
        c5 <= #(decision_ns) decide(C5, sub_voltage(4), ladder_en === 1'b1 && segment >= 0);

    always @(posedge strobe_f) begin
        f1 <= #(decision_ns) decide(F1, flash_reference(1), flash_known(1));
        f2 <= #(decision_ns) decide(F2, flash_reference(2), flash_known(2));
        f3 <= #(decision_ns) decide(F3, flash_reference(3), flash_known(3));
    end

endmodule
