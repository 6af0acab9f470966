// Runs of the VARLIN model for its bench: listed temperatures, an input ramp, or one duty cycle.
`timescale 1ns / 1ps

module varlin_model_tb;

    import varlin_bridge::*;

    localparam real VREF = 0.5;
    localparam real CLOCK_NS = 62.5;
    localparam real RAMP_LOW = 0.06;
    localparam real RAMP_HIGH = 0.41;
    localparam int  RAMP_POINTS = 1024;
    localparam real DUTY_PERIOD_NS = 1.0e6;    // 1 kS/s

    real        tsense;
    logic       clk, rst_n, pd;
    logic [5:0] code;
    logic       valid;

    varlin_model model (.tsense, .clk, .rst_n, .pd, .code, .valid);

    // CLOCK AND RESET
    // As in the transistor benches: the first rising edge at 31.25 ns, reset released at 100 ns.
    initial begin
        clk = 1'b0;
        #(CLOCK_NS / 2);
        forever begin
            clk = 1'b1;
            #(CLOCK_NS / 2) clk = 1'b0;
            #(CLOCK_NS / 2);
        end
    end

    initial begin
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
    end

    // CONVERSIONS
    // The code at each valid belongs to the input held before it. The next input is
    // applied just after that edge, which starts the next track.
    task automatic convert(input real temperature, output logic [5:0] result);
        tsense = temperature;
        @(posedge valid);
        result = code;
        #1;
    endtask

    function automatic real temperature_of_vin(input real level);
        return temperature_of_ratio(level / VREF);
    endfunction

    // DUTY CYCLE
    // The supply current is integrated over one period, starting when pd falls.
    // pd rises again at the first valid, as the loop does.
    real charge, last_change, last_current;

    task automatic integrate_until(input real moment);
        charge       = charge + last_current * (moment - last_change) * 1.0e-9;
        last_change  = moment;
        last_current = model.supply_current;
    endtask

    initial begin
        string      mode, list;
        logic [5:0] result;
        real        temperature, level, start, wake;
        int         count, offset, used;

        pd = 1'b0;
        tsense = 25.0;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "varlin_model_tb: no +mode");

        // +temperatures=0,5,10 converts each in turn, back to back
        if (mode == "temperatures") begin
            if (!$value$plusargs("temperatures=%s", list)) $fatal(1, "varlin_model_tb: no +temperatures");
            offset = 0;
            while (offset < list.len()) begin
                count = $sscanf(list.substr(offset, list.len() - 1), "%f", temperature);
                if (count != 1) $fatal(1, "varlin_model_tb: cannot read +temperatures=%s", list);
                used = offset;
                while (used < list.len() && list[used] != ",") used++;
                offset = used + 1;
                convert(temperature, result);
                $display("conversion %0.3f %0d", temperature, result);
            end
        end else if (mode == "ramp") begin
            for (int i = 0; i < RAMP_POINTS; i++) begin
                level = RAMP_LOW + i * (RAMP_HIGH - RAMP_LOW) / (RAMP_POINTS - 1);
                convert(temperature_of_vin(level), result);
                $display("ramp %0.6f %0d", level, result);
            end
        end else if (mode == "duty") begin
            // pd falls 18.75 ns after a rising clock edge, as in the wake transient
            pd = 1'b1;
            #2050;
            start        = $realtime;
            charge       = 0.0;
            last_change  = start;
            last_current = model.supply_current;
            pd = 1'b0;
            #0.001 integrate_until($realtime);
            @(posedge valid);
            wake = $realtime - start;
            pd = 1'b1;
            #0.001 integrate_until($realtime);
            #(DUTY_PERIOD_NS - wake);
            integrate_until($realtime);
            $display("wake_ns = %0.3f", wake);
            $display("duty_current_ua = %0.6f", 1.0e6 * charge / (DUTY_PERIOD_NS * 1.0e-9));
        end else begin
            $fatal(1, "varlin_model_tb: unknown +mode=%s", mode);
        end
        $finish;
    end

endmodule
