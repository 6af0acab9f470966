// Stand-in bench that reports three failures.
module varlin_logic_bench;
    initial begin
        $display("FAIL at 10.0 ns: first");
        $display("FAIL at 20.0 ns: second");
        $display("FAIL at 30.0 ns: third");
        $display("failures = 3");
        $finish;
    end
endmodule
