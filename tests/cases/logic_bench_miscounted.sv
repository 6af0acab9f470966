// Stand-in bench whose count disagrees with the failures it printed.
module varlin_logic_bench;
    initial begin
        $display("FAIL at 10.0 ns: first");
        $display("FAIL at 20.0 ns: second");
        $display("failures = 3");
        $finish;
    end
endmodule
