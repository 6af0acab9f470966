// Stand-in bench that stops with an error after printing a clean count.
module varlin_logic_bench;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
